* CML to CMOS converter with its inputs on amplifier gates
.subckt cml2cmos inp inn out vdd vss
Npair_p mirror inp tail vss nmos_slvt l=20n nfin=8
Npair_n amp inn tail vss nmos_slvt l=20n nfin=8
Nmirror_in mirror mirror vdd vdd pmos_slvt l=20n nfin=8
Nmirror_out amp mirror vdd vdd pmos_slvt l=20n nfin=8
Rtail tail vss {200*rspread}
Nfirst_p out amp vdd vdd pmos_lvt l=20n nfin=2
Nfirst_n out amp vss vss nmos_lvt l=20n nfin=2
.ends cml2cmos
