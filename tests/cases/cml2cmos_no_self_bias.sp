* CML to CMOS converter with coupling capacitors and no self-bias resistor on inn
.subckt cml2cmos inp inn out vdd vss
Ccouple_p inp in_p {20f*cspread}
Ccouple_n inn in_n {20f*cspread}
Nfirst_p amp_bar in_p vdd vdd pmos_lvt l=20n nfin=8
Nfirst_n amp_bar in_p vss vss nmos_lvt l=20n nfin=8
Rself_p amp_bar in_p {20k*rspread}
Nfirst_np amp_n_bar in_n vdd vdd pmos_lvt l=20n nfin=8
Nfirst_nn amp_n_bar in_n vss vss nmos_lvt l=20n nfin=8
Nout_p out amp_bar vdd vdd pmos_lvt l=20n nfin=4
Nout_n out amp_bar vss vss nmos_lvt l=20n nfin=4
.ends cml2cmos
