* CML to CMOS converter
.subckt cml2cmos inp inn out vdd vss

* coupling capacitors
* Couple each buffer output in through a capacitor, so that neither the buffer's
* offset nor its common mode reaches the inverters' thresholds.
Ccouple_p inp in_p {20f*cspread} $ 0.17 V of swing at the inverter from 0.15 V at the buffer (ss_hot_rclow)
Ccouple_n inn in_n {20f*cspread} $ 0.17 V of swing at the inverter from 0.15 V at the buffer (ss_hot_rclow)

* self-biased first inverters
* The resistor holds each input on its own inverter's switching threshold, so the
* inverter's threshold offset moves its input's bias with it and barely moves the edges.
Nfirst_p amp_bar in_p vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ 10.6 mV a device, 0.25 to 0.49% of duty a sigma at ss_hot_rclow
Nfirst_n amp_bar in_p vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ 10.6 mV a device, 0.25 to 0.49% of duty a sigma at ss_hot_rclow
Rself_p amp_bar in_p {20k*rspread} $ every clock within 0.2% of its settled duty cycle 0.55 ns after a cold start at ss_hot_rclow
Nfirst_np amp_n_bar in_n vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ copy of the inp side
Nfirst_nn amp_n_bar in_n vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ copy of the inp side
Rself_n amp_n_bar in_n {20k*rspread} $ copy of the inp side

* cross-coupled latch
* Both sides switch on the same ring edge in opposite senses, so the latch pulls
* their edges together and averages what the two sides share.
Nlatch_p amp_n_bar amp_bar vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ half the first inverters, so each self-biased side keeps a single operating point
Nlatch_n amp_n_bar amp_bar vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ half the first inverters, so each self-biased side keeps a single operating point
Nlatch_np amp_bar amp_n_bar vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ half the first inverters, so each self-biased side keeps a single operating point
Nlatch_nn amp_bar amp_n_bar vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ half the first inverters, so each self-biased side keeps a single operating point

* output inverter and its twin
Nout_p out amp_bar vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ drives one sampler clock input and the phase loads
Nout_n out amp_bar vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ drives one sampler clock input and the phase loads
Ntwin_p twin amp_n_bar vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ loads amp_n_bar as out loads amp_bar
Ntwin_n twin amp_n_bar vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ loads amp_n_bar as out loads amp_bar

* wire load
Cw_in_p in_p vss {cwire}
Cw_in_n in_n vss {cwire}
Cw_amp_bar amp_bar vss {cwire}
Cw_amp_n_bar amp_n_bar vss {cwire}
Cw_out out vss {cwire}
Cw_twin twin vss {cwire}

.ends cml2cmos
