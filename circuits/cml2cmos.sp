* CML to CMOS converter
.subckt cml2cmos inp inn out vdd vss

* input pair with mirror load
Npair_p mirror inp tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ about 0.12 mA a side, full switching on the buffer swing
Npair_n amp inn tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ about 0.12 mA a side, full switching on the buffer swing
Nmirror_in mirror mirror vdd vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ mirror pole well above 4 GHz
Nmirror_out amp mirror vdd vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ mirror pole well above 4 GHz

* resistor tail
* The block has no bias port, so the tail current is set by a resistor and
* follows the corner, about 0.24 mA at tt.
Rtail tail vss {400*rspread}

* output inverters
Nfirst_p amp_bar amp vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ weak pull-up lowers the threshold to the amplifier midpoint, sets the duty cycle
Nfirst_n amp_bar amp vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ strong pull-down lowers the threshold to the amplifier midpoint, sets the duty cycle
Nout_p out amp_bar vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ drives one sampler clock input
Nout_n out amp_bar vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ drives one sampler clock input

* wire load
Cw_mirror mirror vss {cwire}
Cw_amp amp vss {cwire}
Cw_tail tail vss {cwire}
Cw_amp_bar amp_bar vss {cwire}
Cw_out out vss {cwire}

.ends cml2cmos
