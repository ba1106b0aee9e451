* CML to CMOS converter
.subckt cml2cmos inp inn out vdd vss

* amplifier following inp
Npair_p mirror inp tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ 71 to 180 uA each, 115 uA at tt, full switching on the buffer swing
Npair_n amp inn tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ 71 to 180 uA each, 115 uA at tt, full switching on the buffer swing
Nmirror_in mirror mirror vdd vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ mirror pole well above 4 GHz
Nmirror_out amp mirror vdd vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ mirror pole well above 4 GHz

* amplifier following inn
Npair_np mirror_n inn tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ copy of the inp amplifier
Npair_nn amp_n inp tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ copy of the inp amplifier
Nmirror_nin mirror_n mirror_n vdd vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ copy of the inp amplifier
Nmirror_nout amp_n mirror_n vdd vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ copy of the inp amplifier

* shared resistor tail
* The block has no bias port, so the tail current is set by a resistor and
* follows the corner, 0.29 to 0.72 mA for both amplifiers and 0.46 mA at tt.
Rtail tail vss {200*rspread}

* first inverters
* Both amplifiers swing about the same midpoint, so an inverter threshold away
* from it moves the two sides' edges in opposite senses, and the latch below
* averages them to a 50% duty cycle.
Nfirst_p amp_bar amp vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ equal pull-up and pull-down, the latch sets the duty cycle
Nfirst_n amp_bar amp vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ equal pull-up and pull-down, the latch sets the duty cycle
Nfirst_np amp_n_bar amp_n vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ copy of the inp side
Nfirst_nn amp_n_bar amp_n vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ copy of the inp side

* cross-coupled latch
Nlatch_p amp_n_bar amp_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ half the first inverters, pulls the edges together without holding a state
Nlatch_n amp_n_bar amp_bar vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ half the first inverters, pulls the edges together without holding a state
Nlatch_np amp_bar amp_n_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ half the first inverters, pulls the edges together without holding a state
Nlatch_nn amp_bar amp_n_bar vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ half the first inverters, pulls the edges together without holding a state

* output inverter and its twin
Nout_p out amp_bar vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ drives one sampler clock input and the phase loads
Nout_n out amp_bar vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ drives one sampler clock input and the phase loads
Ntwin_p twin amp_n_bar vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ loads amp_n_bar as out loads amp_bar
Ntwin_n twin amp_n_bar vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ loads amp_n_bar as out loads amp_bar

* wire load
Cw_mirror mirror vss {cwire}
Cw_amp amp vss {cwire}
Cw_mirror_n mirror_n vss {cwire}
Cw_amp_n amp_n vss {cwire}
Cw_tail tail vss {cwire}
Cw_amp_bar amp_bar vss {cwire}
Cw_amp_n_bar amp_n_bar vss {cwire}
Cw_out out vss {cwire}
Cw_twin twin vss {cwire}

.ends cml2cmos
