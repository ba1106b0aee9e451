* CML clock buffer
.subckt clk_buf inp inn outp outn nbias vdd vss

* load resistors
Rload_p vdd outp {1200*rspread} $ gain on the least ring swing, so the converter switches fully; output common mode 0.43 V or more
Rload_n vdd outn {1200*rspread} $ gain on the least ring swing, so the converter switches fully; output common mode 0.43 V or more

* input pair and tail
Npair_p outn inp tail vss nmos_slvt l=20n nfin=24 asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ full switching on 0.15 V a side, light load on the ring
Npair_n outp inn tail vss nmos_slvt l=20n nfin=24 asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ full switching on 0.15 V a side, light load on the ring
Ntail tail nbias vss vss nmos_lvt l=20n nfin=137 asej=137e-15 adej=137e-15 psej=137e-7 pdej=137e-7 $ 20 times the reference diode, 0.32 to 0.35 mA, 40 mV or more above Vdsat

* wire load
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_tail tail vss {cwire}

.ends clk_buf
