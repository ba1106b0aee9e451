* DCO ring stage
.subckt dco_stage inp inn outp outn nbias band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* load resistors
Rload_p vdd outp {200*rspread}
Rload_n vdd outn {200*rspread}

* input pair and tail
* nbias is the bias block's reference diode, so the tails copy it with no
* mirror between that follows vdd.
Npair_p outn inp tail vss nmos_slvt l=20n nfin=160 asej=160e-15 adej=160e-15 psej=160e-7 pdej=160e-7 $ 4.7 to 5.1 uA a fin, gm/ID 11 to 16
Npair_n outp inn tail vss nmos_slvt l=20n nfin=160 asej=160e-15 adej=160e-15 psej=160e-7 pdej=160e-7 $ 4.7 to 5.1 uA a fin, gm/ID 11 to 16
Ntail tail nbias vss vss nmos_lvt l=20n nfin=618 asej=618e-15 adej=618e-15 psej=618e-7 pdej=618e-7 $ 88 times the reference diode, 1.51 to 1.62 mA, 73 mV above Vdsat at ss_hot

* cross-coupled pair
* Its negative conductance lifts the gain at ss_hot_rclow, where the loads are
* 160 ohm, from 1.4 to 1.8. It stays below the load conductance at every
* corner, so the stage does not latch.
Ncross_p outp outn ctail vss nmos_slvt l=20n nfin=32 asej=32e-15 adej=32e-15 psej=32e-7 pdej=32e-7 $ 4.0 to 4.2 uA a fin
Ncross_n outn outp ctail vss nmos_slvt l=20n nfin=32 asej=32e-15 adej=32e-15 psej=32e-7 pdej=32e-7 $ 4.0 to 4.2 uA a fin
Ncross_tail ctail nbias vss vss nmos_lvt l=20n nfin=103 asej=103e-15 adej=103e-15 psej=103e-7 pdej=103e-7 $ 15 times the reference diode, 0.25 to 0.27 mA

* fixed load
* Kept small because the cross-coupled pair's capacitance and negative
* conductance slow the ring, so the top code clears 4.04 GHz at ss_hot.
Cfixed_p outp vss {40f*cspread}
Cfixed_n outn vss {40f*cspread}

* band capacitors
* A set bit turns its switch off and removes the capacitor, so a higher code runs faster.
* Every off plate is held low by a resistor, so no plate floats and the off
* PMOS never conducts on the swing. Each resistor scales inversely with its
* switch's fins, so the 1.05 uA that 128 off fins leak at ss_hot drops the same
* 0.06 V on every plate. A larger drop would follow the leakage and so the
* supply, and move the ring over the tens of nanoseconds the plate takes.
* The switches are SLVT because an on switch's resistance moves less with vdd
* at its larger overdrive, and the ring at low bands slows with vdd through it.
Cband4_p outp plate_band4_p {121.6f*cspread}
Nband4_p plate_band4_p band4 vdd vdd pmos_slvt l=20n nfin=128 asej=128e-15 adej=128e-15 psej=128e-7 pdej=128e-7 $ on-resistance against its capacitor, 0.16 rad at 4 GHz at tt and 0.27 at ss_hot
Rhold_band4_p plate_band4_p vss {50k*rspread} $ 20 uS of loss against the 5 mS load when off
Cband3_p outp plate_band3_p {60.8f*cspread}
Nband3_p plate_band3_p band3 vdd vdd pmos_slvt l=20n nfin=64 asej=64e-15 adej=64e-15 psej=64e-7 pdej=64e-7 $ on-resistance against its capacitor, 0.16 rad at 4 GHz at tt and 0.27 at ss_hot
Rhold_band3_p plate_band3_p vss {100k*rspread} $ 10 uS of loss against the 5 mS load when off
Cband2_p outp plate_band2_p {30.4f*cspread}
Nband2_p plate_band2_p band2 vdd vdd pmos_slvt l=20n nfin=32 asej=32e-15 adej=32e-15 psej=32e-7 pdej=32e-7 $ on-resistance against its capacitor, 0.16 rad at 4 GHz at tt and 0.27 at ss_hot
Rhold_band2_p plate_band2_p vss {200k*rspread} $ 5 uS of loss against the 5 mS load when off
Cband1_p outp plate_band1_p {15.2f*cspread}
Nband1_p plate_band1_p band1 vdd vdd pmos_slvt l=20n nfin=16 asej=16e-15 adej=16e-15 psej=16e-7 pdej=16e-7 $ on-resistance against its capacitor, 0.16 rad at 4 GHz at tt and 0.27 at ss_hot
Rhold_band1_p plate_band1_p vss {400k*rspread} $ 2.5 uS of loss against the 5 mS load when off
Cband0_p outp plate_band0_p {7.6f*cspread}
Nband0_p plate_band0_p band0 vdd vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ on-resistance against its capacitor, 0.16 rad at 4 GHz at tt and 0.27 at ss_hot
Rhold_band0_p plate_band0_p vss {800k*rspread} $ 1.3 uS of loss against the 5 mS load when off
Cband4_n outn plate_band4_n {121.6f*cspread}
Nband4_n plate_band4_n band4 vdd vdd pmos_slvt l=20n nfin=128 asej=128e-15 adej=128e-15 psej=128e-7 pdej=128e-7 $ on-resistance against its capacitor, 0.16 rad at 4 GHz at tt and 0.27 at ss_hot
Rhold_band4_n plate_band4_n vss {50k*rspread} $ 20 uS of loss against the 5 mS load when off
Cband3_n outn plate_band3_n {60.8f*cspread}
Nband3_n plate_band3_n band3 vdd vdd pmos_slvt l=20n nfin=64 asej=64e-15 adej=64e-15 psej=64e-7 pdej=64e-7 $ on-resistance against its capacitor, 0.16 rad at 4 GHz at tt and 0.27 at ss_hot
Rhold_band3_n plate_band3_n vss {100k*rspread} $ 10 uS of loss against the 5 mS load when off
Cband2_n outn plate_band2_n {30.4f*cspread}
Nband2_n plate_band2_n band2 vdd vdd pmos_slvt l=20n nfin=32 asej=32e-15 adej=32e-15 psej=32e-7 pdej=32e-7 $ on-resistance against its capacitor, 0.16 rad at 4 GHz at tt and 0.27 at ss_hot
Rhold_band2_n plate_band2_n vss {200k*rspread} $ 5 uS of loss against the 5 mS load when off
Cband1_n outn plate_band1_n {15.2f*cspread}
Nband1_n plate_band1_n band1 vdd vdd pmos_slvt l=20n nfin=16 asej=16e-15 adej=16e-15 psej=16e-7 pdej=16e-7 $ on-resistance against its capacitor, 0.16 rad at 4 GHz at tt and 0.27 at ss_hot
Rhold_band1_n plate_band1_n vss {400k*rspread} $ 2.5 uS of loss against the 5 mS load when off
Cband0_n outn plate_band0_n {7.6f*cspread}
Nband0_n plate_band0_n band0 vdd vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ on-resistance against its capacitor, 0.16 rad at 4 GHz at tt and 0.27 at ss_hot
Rhold_band0_n plate_band0_n vss {800k*rspread} $ 1.3 uS of loss against the 5 mS load when off

* fine control drivers
* Each bit drives its set and clear plates through two stages of equal delay, so that both
* plates change within 3 ps of each other at every corner. The single inverter on the clear
* side that they replace lagged the set side by up to 60 ps at ss_hot, and in that time both
* plates of a bit were off or both were on, which moved the ring's phase at every carry.
* The set side inverts twice. The clear side passes a pass gate, whose delay stands in for
* the first inverter's, and inverts once.
Nfirst7_p fine7_bar fine7 vdd vdd pmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=5e-7 pdej=5e-7 $ sets the set side's delay to the pass gate's
Nfirst7_n fine7_bar fine7 vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ sets the set side's delay to the pass gate's
Npass7_p fine7 vss fine7_pass vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ always on, matches the first inverter's delay
Npass7_n fine7 vdd fine7_pass vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ always on, matches the first inverter's delay
Nset7_p fine7_set fine7_bar vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ fanout 9 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nset7_n fine7_set fine7_bar vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ fanout 9 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nclear7_p fine7_clear fine7_pass vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as the set driver, on the clear plates
Nclear7_n fine7_clear fine7_pass vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as the set driver, on the clear plates
Nfirst6_p fine6_bar fine6 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ sets the set side's delay to the pass gate's
Nfirst6_n fine6_bar fine6 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ sets the set side's delay to the pass gate's
Npass6_p fine6 vss fine6_pass vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ always on, matches the first inverter's delay
Npass6_n fine6 vdd fine6_pass vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Nset6_p fine6_set fine6_bar vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ fanout 9 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nset6_n fine6_set fine6_bar vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ fanout 9 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nclear6_p fine6_clear fine6_pass vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ same as the set driver, on the clear plates
Nclear6_n fine6_clear fine6_pass vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ same as the set driver, on the clear plates
Nfirst5_p fine5_bar fine5 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ sets the set side's delay to the pass gate's
Nfirst5_n fine5_bar fine5 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ sets the set side's delay to the pass gate's
Npass5_p fine5 vss fine5_pass vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Npass5_n fine5 vdd fine5_pass vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Nset5_p fine5_set fine5_bar vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nset5_n fine5_set fine5_bar vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nclear5_p fine5_clear fine5_pass vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ same as the set driver, on the clear plates
Nclear5_n fine5_clear fine5_pass vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ same as the set driver, on the clear plates
Nfirst4_p fine4_bar fine4 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ sets the set side's delay to the pass gate's
Nfirst4_n fine4_bar fine4 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ sets the set side's delay to the pass gate's
Npass4_p fine4 vss fine4_pass vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Npass4_n fine4 vdd fine4_pass vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Nset4_p fine4_set fine4_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nset4_n fine4_set fine4_bar vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nclear4_p fine4_clear fine4_pass vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same as the set driver, on the clear plates
Nclear4_n fine4_clear fine4_pass vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same as the set driver, on the clear plates
Nfirst3_p fine3_bar fine3 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ sets the set side's delay to the pass gate's
Nfirst3_n fine3_bar fine3 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ sets the set side's delay to the pass gate's
Npass3_p fine3 vss fine3_pass vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Npass3_n fine3 vdd fine3_pass vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Nset3_p fine3_set fine3_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nset3_n fine3_set fine3_bar vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nclear3_p fine3_clear fine3_pass vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same as the set driver, on the clear plates
Nclear3_n fine3_clear fine3_pass vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same as the set driver, on the clear plates
Nfirst2_p fine2_bar fine2 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ sets the set side's delay to the pass gate's
Nfirst2_n fine2_bar fine2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ sets the set side's delay to the pass gate's
Npass2_p fine2 vss fine2_pass vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Npass2_n fine2 vdd fine2_pass vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Nset2_p fine2_set fine2_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nset2_n fine2_set fine2_bar vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nclear2_p fine2_clear fine2_pass vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same as the set driver, on the clear plates
Nclear2_n fine2_clear fine2_pass vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same as the set driver, on the clear plates
Nfirst1_p fine1_bar fine1 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ sets the set side's delay to the pass gate's
Nfirst1_n fine1_bar fine1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ sets the set side's delay to the pass gate's
Npass1_p fine1 vss fine1_pass vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Npass1_n fine1 vdd fine1_pass vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Nset1_p fine1_set fine1_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nset1_n fine1_set fine1_bar vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nclear1_p fine1_clear fine1_pass vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same as the set driver, on the clear plates
Nclear1_n fine1_clear fine1_pass vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same as the set driver, on the clear plates
Nfirst0_p fine0_bar fine0 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ sets the set side's delay to the pass gate's
Nfirst0_n fine0_bar fine0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ sets the set side's delay to the pass gate's
Npass0_p fine0 vss fine0_pass vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Npass0_n fine0 vdd fine0_pass vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ always on, matches the first inverter's delay
Nset0_p fine0_set fine0_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nset0_n fine0_set fine0_bar vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fanout 7 on the switches and pull-ups of its two plates, PMOS as NMOS so the gates cross mid-rail
Nclear0_p fine0_clear fine0_pass vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same as the set driver, on the clear plates
Nclear0_n fine0_clear fine0_pass vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same as the set driver, on the clear plates

* fine capacitor pairs
* Each bit swaps two capacitors that differ by its weight, so the wire load and
* switch capacitance of the two plates cancel and a fine step stays near one LSB.
* The clear capacitors of fine5 to fine7 sit a fraction below the binary weight
* because their wider switches load the plates relatively less.
* Every off plate is pulled to vdd through a PMOS on its switch's gate and a
* resistor, so the off NMOS never conducts on the swing and an on plate draws
* no current. A plate that has just turned off starts at 0 V, and a weak hold
* would leave its NMOS conducting for tens of nanoseconds, so the ring would
* step the wrong way after every code change. Each resistor makes 0.4 ns with
* its capacitor, so every bit settles alike and an off plate stays a high
* impedance at 4 GHz (wRC of 7 to 16 over the corners). The off plates of one
* output add at most 184 uS of loss, 3.7% of the load's conductance.
Cfine7_clear_p outp plate_fine7_clear_p {32.38f*cspread}
Nfine7_clear_p plate_fine7_clear_p fine7_clear vss vss nmos_lvt l=20n nfin=48 asej=48e-15 adej=48e-15 psej=48e-7 pdej=48e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine7_clear_p pull_fine7_clear_p fine7_clear vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine7_clear_p pull_fine7_clear_p plate_fine7_clear_p {12.4k*rspread} $ 0.4 ns on its plate, 81 uS of loss against the 5 mS load when off
Cfine7_set_p outp plate_fine7_set_p {24f*cspread}
Nfine7_set_p plate_fine7_set_p fine7_set vss vss nmos_lvt l=20n nfin=48 asej=48e-15 adej=48e-15 psej=48e-7 pdej=48e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine7_set_p pull_fine7_set_p fine7_set vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine7_set_p pull_fine7_set_p plate_fine7_set_p {16.7k*rspread} $ 0.4 ns on its plate, 60 uS of loss against the 5 mS load when off
Cfine6_clear_p outp plate_fine6_clear_p {16.2f*cspread}
Nfine6_clear_p plate_fine6_clear_p fine6_clear vss vss nmos_lvt l=20n nfin=24 asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine6_clear_p pull_fine6_clear_p fine6_clear vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine6_clear_p pull_fine6_clear_p plate_fine6_clear_p {24.7k*rspread} $ 0.4 ns on its plate, 40 uS of loss against the 5 mS load when off
Cfine6_set_p outp plate_fine6_set_p {12f*cspread}
Nfine6_set_p plate_fine6_set_p fine6_set vss vss nmos_lvt l=20n nfin=24 asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine6_set_p pull_fine6_set_p fine6_set vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine6_set_p pull_fine6_set_p plate_fine6_set_p {33.3k*rspread} $ 0.4 ns on its plate, 30 uS of loss against the 5 mS load when off
Cfine5_clear_p outp plate_fine5_clear_p {8.106f*cspread}
Nfine5_clear_p plate_fine5_clear_p fine5_clear vss vss nmos_lvt l=20n nfin=12 asej=12e-15 adej=12e-15 psej=12e-7 pdej=12e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine5_clear_p pull_fine5_clear_p fine5_clear vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine5_clear_p pull_fine5_clear_p plate_fine5_clear_p {49.3k*rspread} $ 0.4 ns on its plate, 20 uS of loss against the 5 mS load when off
Cfine5_set_p outp plate_fine5_set_p {6f*cspread}
Nfine5_set_p plate_fine5_set_p fine5_set vss vss nmos_lvt l=20n nfin=12 asej=12e-15 adej=12e-15 psej=12e-7 pdej=12e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine5_set_p pull_fine5_set_p fine5_set vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine5_set_p pull_fine5_set_p plate_fine5_set_p {66.7k*rspread} $ 0.4 ns on its plate, 15 uS of loss against the 5 mS load when off
Cfine4_clear_p outp plate_fine4_clear_p {4.056f*cspread}
Nfine4_clear_p plate_fine4_clear_p fine4_clear vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine4_clear_p pull_fine4_clear_p fine4_clear vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine4_clear_p pull_fine4_clear_p plate_fine4_clear_p {98.6k*rspread} $ 0.4 ns on its plate, 10 uS of loss against the 5 mS load when off
Cfine4_set_p outp plate_fine4_set_p {3f*cspread}
Nfine4_set_p plate_fine4_set_p fine4_set vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine4_set_p pull_fine4_set_p fine4_set vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine4_set_p pull_fine4_set_p plate_fine4_set_p {133k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine3_clear_p outp plate_fine3_clear_p {3.528f*cspread}
Nfine3_clear_p plate_fine3_clear_p fine3_clear vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine3_clear_p pull_fine3_clear_p fine3_clear vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine3_clear_p pull_fine3_clear_p plate_fine3_clear_p {113k*rspread} $ 0.4 ns on its plate, 9 uS of loss against the 5 mS load when off
Cfine3_set_p outp plate_fine3_set_p {3f*cspread}
Nfine3_set_p plate_fine3_set_p fine3_set vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine3_set_p pull_fine3_set_p fine3_set vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine3_set_p pull_fine3_set_p plate_fine3_set_p {133k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine2_clear_p outp plate_fine2_clear_p {3.264f*cspread}
Nfine2_clear_p plate_fine2_clear_p fine2_clear vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine2_clear_p pull_fine2_clear_p fine2_clear vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine2_clear_p pull_fine2_clear_p plate_fine2_clear_p {123k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine2_set_p outp plate_fine2_set_p {3f*cspread}
Nfine2_set_p plate_fine2_set_p fine2_set vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine2_set_p pull_fine2_set_p fine2_set vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine2_set_p pull_fine2_set_p plate_fine2_set_p {133k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine1_clear_p outp plate_fine1_clear_p {3.132f*cspread}
Nfine1_clear_p plate_fine1_clear_p fine1_clear vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine1_clear_p pull_fine1_clear_p fine1_clear vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine1_clear_p pull_fine1_clear_p plate_fine1_clear_p {128k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine1_set_p outp plate_fine1_set_p {3f*cspread}
Nfine1_set_p plate_fine1_set_p fine1_set vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine1_set_p pull_fine1_set_p fine1_set vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine1_set_p pull_fine1_set_p plate_fine1_set_p {133k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine0_clear_p outp plate_fine0_clear_p {3.066f*cspread}
Nfine0_clear_p plate_fine0_clear_p fine0_clear vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine0_clear_p pull_fine0_clear_p fine0_clear vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine0_clear_p pull_fine0_clear_p plate_fine0_clear_p {130k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine0_set_p outp plate_fine0_set_p {3f*cspread}
Nfine0_set_p plate_fine0_set_p fine0_set vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine0_set_p pull_fine0_set_p fine0_set vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine0_set_p pull_fine0_set_p plate_fine0_set_p {133k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine7_clear_n outn plate_fine7_clear_n {32.38f*cspread}
Nfine7_clear_n plate_fine7_clear_n fine7_clear vss vss nmos_lvt l=20n nfin=48 asej=48e-15 adej=48e-15 psej=48e-7 pdej=48e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine7_clear_n pull_fine7_clear_n fine7_clear vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine7_clear_n pull_fine7_clear_n plate_fine7_clear_n {12.4k*rspread} $ 0.4 ns on its plate, 81 uS of loss against the 5 mS load when off
Cfine7_set_n outn plate_fine7_set_n {24f*cspread}
Nfine7_set_n plate_fine7_set_n fine7_set vss vss nmos_lvt l=20n nfin=48 asej=48e-15 adej=48e-15 psej=48e-7 pdej=48e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine7_set_n pull_fine7_set_n fine7_set vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine7_set_n pull_fine7_set_n plate_fine7_set_n {16.7k*rspread} $ 0.4 ns on its plate, 60 uS of loss against the 5 mS load when off
Cfine6_clear_n outn plate_fine6_clear_n {16.2f*cspread}
Nfine6_clear_n plate_fine6_clear_n fine6_clear vss vss nmos_lvt l=20n nfin=24 asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine6_clear_n pull_fine6_clear_n fine6_clear vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine6_clear_n pull_fine6_clear_n plate_fine6_clear_n {24.7k*rspread} $ 0.4 ns on its plate, 40 uS of loss against the 5 mS load when off
Cfine6_set_n outn plate_fine6_set_n {12f*cspread}
Nfine6_set_n plate_fine6_set_n fine6_set vss vss nmos_lvt l=20n nfin=24 asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine6_set_n pull_fine6_set_n fine6_set vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine6_set_n pull_fine6_set_n plate_fine6_set_n {33.3k*rspread} $ 0.4 ns on its plate, 30 uS of loss against the 5 mS load when off
Cfine5_clear_n outn plate_fine5_clear_n {8.106f*cspread}
Nfine5_clear_n plate_fine5_clear_n fine5_clear vss vss nmos_lvt l=20n nfin=12 asej=12e-15 adej=12e-15 psej=12e-7 pdej=12e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine5_clear_n pull_fine5_clear_n fine5_clear vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine5_clear_n pull_fine5_clear_n plate_fine5_clear_n {49.3k*rspread} $ 0.4 ns on its plate, 20 uS of loss against the 5 mS load when off
Cfine5_set_n outn plate_fine5_set_n {6f*cspread}
Nfine5_set_n plate_fine5_set_n fine5_set vss vss nmos_lvt l=20n nfin=12 asej=12e-15 adej=12e-15 psej=12e-7 pdej=12e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine5_set_n pull_fine5_set_n fine5_set vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine5_set_n pull_fine5_set_n plate_fine5_set_n {66.7k*rspread} $ 0.4 ns on its plate, 15 uS of loss against the 5 mS load when off
Cfine4_clear_n outn plate_fine4_clear_n {4.056f*cspread}
Nfine4_clear_n plate_fine4_clear_n fine4_clear vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine4_clear_n pull_fine4_clear_n fine4_clear vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine4_clear_n pull_fine4_clear_n plate_fine4_clear_n {98.6k*rspread} $ 0.4 ns on its plate, 10 uS of loss against the 5 mS load when off
Cfine4_set_n outn plate_fine4_set_n {3f*cspread}
Nfine4_set_n plate_fine4_set_n fine4_set vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine4_set_n pull_fine4_set_n fine4_set vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine4_set_n pull_fine4_set_n plate_fine4_set_n {133k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine3_clear_n outn plate_fine3_clear_n {3.528f*cspread}
Nfine3_clear_n plate_fine3_clear_n fine3_clear vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine3_clear_n pull_fine3_clear_n fine3_clear vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine3_clear_n pull_fine3_clear_n plate_fine3_clear_n {113k*rspread} $ 0.4 ns on its plate, 9 uS of loss against the 5 mS load when off
Cfine3_set_n outn plate_fine3_set_n {3f*cspread}
Nfine3_set_n plate_fine3_set_n fine3_set vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine3_set_n pull_fine3_set_n fine3_set vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine3_set_n pull_fine3_set_n plate_fine3_set_n {133k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine2_clear_n outn plate_fine2_clear_n {3.264f*cspread}
Nfine2_clear_n plate_fine2_clear_n fine2_clear vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine2_clear_n pull_fine2_clear_n fine2_clear vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine2_clear_n pull_fine2_clear_n plate_fine2_clear_n {123k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine2_set_n outn plate_fine2_set_n {3f*cspread}
Nfine2_set_n plate_fine2_set_n fine2_set vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine2_set_n pull_fine2_set_n fine2_set vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine2_set_n pull_fine2_set_n plate_fine2_set_n {133k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine1_clear_n outn plate_fine1_clear_n {3.132f*cspread}
Nfine1_clear_n plate_fine1_clear_n fine1_clear vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine1_clear_n pull_fine1_clear_n fine1_clear vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine1_clear_n pull_fine1_clear_n plate_fine1_clear_n {128k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine1_set_n outn plate_fine1_set_n {3f*cspread}
Nfine1_set_n plate_fine1_set_n fine1_set vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine1_set_n pull_fine1_set_n fine1_set vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine1_set_n pull_fine1_set_n plate_fine1_set_n {133k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine0_clear_n outn plate_fine0_clear_n {3.066f*cspread}
Nfine0_clear_n plate_fine0_clear_n fine0_clear vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine0_clear_n pull_fine0_clear_n fine0_clear vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine0_clear_n pull_fine0_clear_n plate_fine0_clear_n {130k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off
Cfine0_set_n outn plate_fine0_set_n {3f*cspread}
Nfine0_set_n plate_fine0_set_n fine0_set vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ same as its partner, 0.07 rad at 4 GHz
Npull_fine0_set_n pull_fine0_set_n fine0_set vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ fins follow the plate, about a tenth of its resistor
Rpull_fine0_set_n pull_fine0_set_n plate_fine0_set_n {133k*rspread} $ 0.4 ns on its plate, 8 uS of loss against the 5 mS load when off

* wire load
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_tail tail vss {cwire}
Cw_ctail ctail vss {cwire}
Cw_fine7_bar fine7_bar vss {cwire}
Cw_fine6_bar fine6_bar vss {cwire}
Cw_fine5_bar fine5_bar vss {cwire}
Cw_fine4_bar fine4_bar vss {cwire}
Cw_fine3_bar fine3_bar vss {cwire}
Cw_fine2_bar fine2_bar vss {cwire}
Cw_fine1_bar fine1_bar vss {cwire}
Cw_fine0_bar fine0_bar vss {cwire}
Cw_fine7_set fine7_set vss {cwire}
Cw_fine7_clear fine7_clear vss {cwire}
Cw_fine7_pass fine7_pass vss {cwire}
Cw_fine6_set fine6_set vss {cwire}
Cw_fine6_clear fine6_clear vss {cwire}
Cw_fine6_pass fine6_pass vss {cwire}
Cw_fine5_set fine5_set vss {cwire}
Cw_fine5_clear fine5_clear vss {cwire}
Cw_fine5_pass fine5_pass vss {cwire}
Cw_fine4_set fine4_set vss {cwire}
Cw_fine4_clear fine4_clear vss {cwire}
Cw_fine4_pass fine4_pass vss {cwire}
Cw_fine3_set fine3_set vss {cwire}
Cw_fine3_clear fine3_clear vss {cwire}
Cw_fine3_pass fine3_pass vss {cwire}
Cw_fine2_set fine2_set vss {cwire}
Cw_fine2_clear fine2_clear vss {cwire}
Cw_fine2_pass fine2_pass vss {cwire}
Cw_fine1_set fine1_set vss {cwire}
Cw_fine1_clear fine1_clear vss {cwire}
Cw_fine1_pass fine1_pass vss {cwire}
Cw_fine0_set fine0_set vss {cwire}
Cw_fine0_clear fine0_clear vss {cwire}
Cw_fine0_pass fine0_pass vss {cwire}
Cw_plate_band4_p plate_band4_p vss {cwire}
Cw_plate_band3_p plate_band3_p vss {cwire}
Cw_plate_band2_p plate_band2_p vss {cwire}
Cw_plate_band1_p plate_band1_p vss {cwire}
Cw_plate_band0_p plate_band0_p vss {cwire}
Cw_plate_fine7_clear_p plate_fine7_clear_p vss {cwire}
Cw_plate_fine7_set_p plate_fine7_set_p vss {cwire}
Cw_plate_fine6_clear_p plate_fine6_clear_p vss {cwire}
Cw_plate_fine6_set_p plate_fine6_set_p vss {cwire}
Cw_plate_fine5_clear_p plate_fine5_clear_p vss {cwire}
Cw_plate_fine5_set_p plate_fine5_set_p vss {cwire}
Cw_plate_fine4_clear_p plate_fine4_clear_p vss {cwire}
Cw_plate_fine4_set_p plate_fine4_set_p vss {cwire}
Cw_plate_fine3_clear_p plate_fine3_clear_p vss {cwire}
Cw_plate_fine3_set_p plate_fine3_set_p vss {cwire}
Cw_plate_fine2_clear_p plate_fine2_clear_p vss {cwire}
Cw_plate_fine2_set_p plate_fine2_set_p vss {cwire}
Cw_plate_fine1_clear_p plate_fine1_clear_p vss {cwire}
Cw_plate_fine1_set_p plate_fine1_set_p vss {cwire}
Cw_plate_fine0_clear_p plate_fine0_clear_p vss {cwire}
Cw_plate_fine0_set_p plate_fine0_set_p vss {cwire}
Cw_plate_band4_n plate_band4_n vss {cwire}
Cw_plate_band3_n plate_band3_n vss {cwire}
Cw_plate_band2_n plate_band2_n vss {cwire}
Cw_plate_band1_n plate_band1_n vss {cwire}
Cw_plate_band0_n plate_band0_n vss {cwire}
Cw_plate_fine7_clear_n plate_fine7_clear_n vss {cwire}
Cw_plate_fine7_set_n plate_fine7_set_n vss {cwire}
Cw_plate_fine6_clear_n plate_fine6_clear_n vss {cwire}
Cw_plate_fine6_set_n plate_fine6_set_n vss {cwire}
Cw_plate_fine5_clear_n plate_fine5_clear_n vss {cwire}
Cw_plate_fine5_set_n plate_fine5_set_n vss {cwire}
Cw_plate_fine4_clear_n plate_fine4_clear_n vss {cwire}
Cw_plate_fine4_set_n plate_fine4_set_n vss {cwire}
Cw_plate_fine3_clear_n plate_fine3_clear_n vss {cwire}
Cw_plate_fine3_set_n plate_fine3_set_n vss {cwire}
Cw_plate_fine2_clear_n plate_fine2_clear_n vss {cwire}
Cw_plate_fine2_set_n plate_fine2_set_n vss {cwire}
Cw_plate_fine1_clear_n plate_fine1_clear_n vss {cwire}
Cw_plate_fine1_set_n plate_fine1_set_n vss {cwire}
Cw_plate_fine0_clear_n plate_fine0_clear_n vss {cwire}
Cw_plate_fine0_set_n plate_fine0_set_n vss {cwire}
Cw_pull_fine7_clear_p pull_fine7_clear_p vss {cwire}
Cw_pull_fine7_set_p pull_fine7_set_p vss {cwire}
Cw_pull_fine6_clear_p pull_fine6_clear_p vss {cwire}
Cw_pull_fine6_set_p pull_fine6_set_p vss {cwire}
Cw_pull_fine5_clear_p pull_fine5_clear_p vss {cwire}
Cw_pull_fine5_set_p pull_fine5_set_p vss {cwire}
Cw_pull_fine4_clear_p pull_fine4_clear_p vss {cwire}
Cw_pull_fine4_set_p pull_fine4_set_p vss {cwire}
Cw_pull_fine3_clear_p pull_fine3_clear_p vss {cwire}
Cw_pull_fine3_set_p pull_fine3_set_p vss {cwire}
Cw_pull_fine2_clear_p pull_fine2_clear_p vss {cwire}
Cw_pull_fine2_set_p pull_fine2_set_p vss {cwire}
Cw_pull_fine1_clear_p pull_fine1_clear_p vss {cwire}
Cw_pull_fine1_set_p pull_fine1_set_p vss {cwire}
Cw_pull_fine0_clear_p pull_fine0_clear_p vss {cwire}
Cw_pull_fine0_set_p pull_fine0_set_p vss {cwire}
Cw_pull_fine7_clear_n pull_fine7_clear_n vss {cwire}
Cw_pull_fine7_set_n pull_fine7_set_n vss {cwire}
Cw_pull_fine6_clear_n pull_fine6_clear_n vss {cwire}
Cw_pull_fine6_set_n pull_fine6_set_n vss {cwire}
Cw_pull_fine5_clear_n pull_fine5_clear_n vss {cwire}
Cw_pull_fine5_set_n pull_fine5_set_n vss {cwire}
Cw_pull_fine4_clear_n pull_fine4_clear_n vss {cwire}
Cw_pull_fine4_set_n pull_fine4_set_n vss {cwire}
Cw_pull_fine3_clear_n pull_fine3_clear_n vss {cwire}
Cw_pull_fine3_set_n pull_fine3_set_n vss {cwire}
Cw_pull_fine2_clear_n pull_fine2_clear_n vss {cwire}
Cw_pull_fine2_set_n pull_fine2_set_n vss {cwire}
Cw_pull_fine1_clear_n pull_fine1_clear_n vss {cwire}
Cw_pull_fine1_set_n pull_fine1_set_n vss {cwire}
Cw_pull_fine0_clear_n pull_fine0_clear_n vss {cwire}
Cw_pull_fine0_set_n pull_fine0_set_n vss {cwire}

.ends dco_stage
