* Line termination and AC coupling
.subckt term padp padn outp outn vcm cal vdd vss

* termination to vtt
Rterm_p padp vtt {50*rspread}
Rterm_n padn vtt {50*rspread}

* vtt divider and decoupling
Rvtt_top vdd vtt {14k*rspread}
Rvtt_bottom vtt vss {14k*rspread}
Cvtt vtt vss {2p*cspread}

* series coupling
Ccouple_p padp outp {1p*cspread}
Ccouple_n padn outn {1p*cspread}

* bias to vcm
Rbias_p outp vcm {50k*rspread}
Rbias_n outn vcm {50k*rspread}

* calibration short
* The PMOS carries the short because at a 0.47 V common mode the NMOS has
* under 0.2 V of gate drive at 0.665 V. The on-resistance is 20 ohm
* differential at ss_hot and 11 ohm at ff_cold.
Ncal_n outp cal outn vss nmos_lvt l=20n nfin=64 asej=64e-15 adej=64e-15 psej=64e-7 pdej=64e-7 $ helps near ff_cold, little drive at 0.47 V
Ncal_p outp cal_b outn vdd pmos_slvt l=20n nfin=640 asej=640e-15 adej=640e-15 psej=640e-7 pdej=640e-7 $ on-resistance, 0.47 V of gate drive
Ninv_n cal_b cal vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ cal is static, so a small driver will do
Ninv_p cal_b cal vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ cal is static, so a small driver will do

* wire load
Cw_vtt vtt vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_cal_b cal_b vss {cwire}
.ends term
