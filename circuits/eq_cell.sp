* Equaliser delay cell
.subckt eq_cell inp inn outp outn nbias pbias lvl1 lvl0 vdd vss
+ rdeg=1080 rload=525 delvt_input_p=0 delvt_input_n=0
+ delvt_tail_p=0 delvt_tail_n=0 delvt_load_p=0 delvt_load_n=0

* input pair
* Fins are counted in nfin alone, with no m, because ngspice multiplies the
* junction areas by m as well as the fins.
Ninput_p outn inp sp vss nmos_lvt l=20n nfin=160 delvtrand={delvt_input_p} asej=160e-15 adej=160e-15 psej=160e-7 pdej=160e-7 $ 3.1 to 4.4 uA a fin, gm/ID 14 to 18 for headroom
Ninput_n outp inn sn vss nmos_lvt l=20n nfin=160 delvtrand={delvt_input_n} asej=160e-15 adej=160e-15 psej=160e-7 pdej=160e-7 $ 3.1 to 4.4 uA a fin, gm/ID 14 to 18 for headroom

* split tails
Ntail_p sp ntail vss vss nmos_lvt l=20n nfin=176 delvtrand={delvt_tail_p} asej=176e-15 adej=176e-15 psej=176e-7 pdej=176e-7 $ 0.49 to 0.70 mA, 3.5 uA a fin at tt, low Vdsat
Ntail_n sn ntail vss vss nmos_lvt l=20n nfin=176 delvtrand={delvt_tail_n} asej=176e-15 adej=176e-15 psej=176e-7 pdej=176e-7 $ 0.49 to 0.70 mA, 3.5 uA a fin at tt, low Vdsat

* tail bias from nbias
* nbias runs 14 to 17 uA a fin with about 0.2 V of Vdsat, too much for a tail under
* the pair, so each cell copies it into its own low-density diode.
Nmirror_sink pmirror nbias vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ one fin, 13 to 17 uA from nbias
Nmirror_diode pmirror pmirror vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ 3.2 to 4.4 uA a fin
Nmirror_copy ntail pmirror vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ 1:1 copy
Ntail_diode ntail ntail vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ 3.2 to 4.4 uA a fin, tails 44:1
Cntail ntail vss {200f*cspread}

* loads
* rload keeps the resistor drop above vdd - vref at ss_hot_rclow, where R and
* the tails are lowest, so the PMOS loads still carry about a twentieth of the
* tail there and the replica can hold the common mode at vref.
Rload_p vdd outp {rload*rspread}
Rload_n vdd outn {rload*rspread}
Nload_p outp pbias vdd vdd pmos_lvt l=20n nfin=24 delvtrand={delvt_load_p} asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ makes up the current the resistor cannot carry at ss_hot with R at 1.2
Nload_n outn pbias vdd vdd pmos_lvt l=20n nfin=24 delvtrand={delvt_load_n} asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ makes up the current the resistor cannot carry at ss_hot with R at 1.2

* output pole
* Roll the outputs off just enough that level 0 stays flat or falling at
* 8 GHz, because the tail and pair capacitance on the sources adds a zero of
* its own.
Cpole_p outp vss {3f*cspread}
Cpole_n outn vss {3f*cspread}

* degeneration
Rdeg sp sn {rdeg*rspread}
Cdeg0_p sp xp0 {75f*cspread}
Cdeg0_n sn xn0 {75f*cspread}
Cdeg1_p sp xp1 {150f*cspread}
Cdeg1_n sn xn1 {150f*cspread}
Nsw0_p xp0 lvl0 vss vss nmos_lvt l=20n nfin=12 asej=12e-15 adej=12e-15 psej=12e-7 pdej=12e-7 $ Ron sets the high-frequency degeneration
Nsw0_n xn0 lvl0 vss vss nmos_lvt l=20n nfin=12 asej=12e-15 adej=12e-15 psej=12e-7 pdej=12e-7 $ Ron sets the high-frequency degeneration
Nsw1_p xp1 lvl1 vss vss nmos_lvt l=20n nfin=24 asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ twice the lvl0 switch, same time constant
Nsw1_n xn1 lvl1 vss vss nmos_lvt l=20n nfin=24 asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ twice the lvl0 switch, same time constant

* wire load
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_ntail ntail vss {cwire}
Cw_pmirror pmirror vss {cwire}
Cw_xp0 xp0 vss {cwire}
Cw_xn0 xn0 vss {cwire}
Cw_xp1 xp1 vss {cwire}
Cw_xn1 xn1 vss {cwire}
.ends eq_cell
