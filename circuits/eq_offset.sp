* Lane offset DAC
.subckt eq_offset outp outn nbias eqos5 eqos4 eqos3 eqos2 eqos1 eqos0 vdd vss
+ delvt_half=0 delvt_unit0=0 delvt_unit1=0 delvt_unit2=0 delvt_unit3=0 delvt_unit4=0

* Sign and magnitude
* eqos[5:0] is two's complement. Each magnitude bit conducts when it differs
* from the sign bit, which gives the one's complement magnitude, and an always-on
* half unit follows the sign, so the output is (code + 1/2) steps at every code
* and the two ends reach +-31.5 steps. A positive code pulls current from outn,
* which raises outp - outn. Idle bits draw nothing, so the common mode at the
* sampler inputs falls with the size of the code, by about 12 mV at a code of 8
* and 50 mV at either end at tt.

* bias from nbias
* nbias runs 14 to 17 uA a fin with about 0.2 V of Vdsat. The sources copy it into
* their own low-density diode, as the eq tails do. The copy ratio sets a step of
* 2.3 mV at ss_hot_rclow, where the load is lowest, so the ends still span
* 71 mV there, and keeps the largest step at 3.5 mV at tt.
Nmirror_sink pmirror nbias vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ one fin, 13 to 17 uA from nbias
Nmirror_diode pmirror pmirror vdd vdd pmos_lvt l=20n nfin=7 asej=7e-15 adej=7e-15 psej=7e-7 pdej=7e-7 $ 1.9 to 2.4 uA a fin
Nmirror_copy nunit pmirror vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ 8:7 copy, 15 to 21 uA, which sets the step
Nunit_diode nunit nunit vss vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=5e-7 pdej=5e-7 $ 3.1 to 4.1 uA a fin, so one source fin is half a step
Cnunit nunit vss {200f*cspread}

* sign inverter
Nsign_p sign_bar eqos5 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ gate drive for six steering switches
Nsign_n sign_bar eqos5 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ gate drive for six steering switches

* half unit
Nhalf half nunit vss vss nmos_lvt l=20n nfin=1 delvtrand={delvt_half} asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ half a step, centres code 0
Nhalf_n outn sign_bar half vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ positive side
Nhalf_p outp eqos5 half vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ negative side

* magnitude bits
* Each bit has a source, a bit switch and a sign switch in series on either
* side. The sources are binary in fins at one density, so the weights follow
* the fin count. The switches are SLVT at about 18 uA a fin, where the two in
* series leave the source in saturation. LVT switches at 30 uA a fin starved
* the three upper bits, so code 4 gave the level of code 3.
* The sources do not match to a step. At 30 mV/sqrt(fins) and gm/ID near 15
* the top carry has one to two steps of sigma, and the sampler trims take the
* residual that a non-monotonic step leaves after the eqos search.
Nunit4 source4 nunit vss vss nmos_lvt l=20n nfin=32 delvtrand={delvt_unit4} asej=32e-15 adej=32e-15 psej=32e-7 pdej=32e-7 $ weight 16, 16 steps
Nbit4_n mid4_n eqos4 source4 vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ on for a one, positive codes
Nsign4_n outn sign_bar mid4_n vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ on for a positive code
Nbit4_p mid4_p eqos4_bar source4 vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ on for a zero, negative codes
Nsign4_p outp eqos5 mid4_p vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ on for a negative code
Ninvert4_p eqos4_bar eqos4 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ static gate drive
Ninvert4_n eqos4_bar eqos4 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ static gate drive

Nunit3 source3 nunit vss vss nmos_lvt l=20n nfin=16 delvtrand={delvt_unit3} asej=16e-15 adej=16e-15 psej=16e-7 pdej=16e-7 $ weight 8
Nbit3_n mid3_n eqos3 source3 vss nmos_slvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ on for a one
Nsign3_n outn sign_bar mid3_n vss nmos_slvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ on for a positive code
Nbit3_p mid3_p eqos3_bar source3 vss nmos_slvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ on for a zero
Nsign3_p outp eqos5 mid3_p vss nmos_slvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ on for a negative code
Ninvert3_p eqos3_bar eqos3 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ static gate drive
Ninvert3_n eqos3_bar eqos3 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ static gate drive

Nunit2 source2 nunit vss vss nmos_lvt l=20n nfin=8 delvtrand={delvt_unit2} asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ weight 4
Nbit2_n mid2_n eqos2 source2 vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ on for a one
Nsign2_n outn sign_bar mid2_n vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ on for a positive code
Nbit2_p mid2_p eqos2_bar source2 vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ on for a zero
Nsign2_p outp eqos5 mid2_p vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ on for a negative code
Ninvert2_p eqos2_bar eqos2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ static gate drive
Ninvert2_n eqos2_bar eqos2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ static gate drive

Nunit1 source1 nunit vss vss nmos_lvt l=20n nfin=4 delvtrand={delvt_unit1} asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ weight 2
Nbit1_n mid1_n eqos1 source1 vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ on for a one
Nsign1_n outn sign_bar mid1_n vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ on for a positive code
Nbit1_p mid1_p eqos1_bar source1 vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ on for a zero
Nsign1_p outp eqos5 mid1_p vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ on for a negative code
Ninvert1_p eqos1_bar eqos1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ static gate drive
Ninvert1_n eqos1_bar eqos1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ static gate drive

Nunit0 source0 nunit vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_unit0} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ weight 1, one step
Nbit0_n mid0_n eqos0 source0 vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ on for a one
Nsign0_n outn sign_bar mid0_n vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ on for a positive code
Nbit0_p mid0_p eqos0_bar source0 vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ on for a zero
Nsign0_p outp eqos5 mid0_p vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ on for a negative code
Ninvert0_p eqos0_bar eqos0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ static gate drive
Ninvert0_n eqos0_bar eqos0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ static gate drive

* wire load
Cw_pmirror pmirror vss {cwire}
Cw_nunit nunit vss {cwire}
Cw_sign_bar sign_bar vss {cwire}
Cw_half half vss {cwire}
Cw_source4 source4 vss {cwire}
Cw_source3 source3 vss {cwire}
Cw_source2 source2 vss {cwire}
Cw_source1 source1 vss {cwire}
Cw_source0 source0 vss {cwire}
Cw_mid4_n mid4_n vss {cwire}
Cw_mid4_p mid4_p vss {cwire}
Cw_mid3_n mid3_n vss {cwire}
Cw_mid3_p mid3_p vss {cwire}
Cw_mid2_n mid2_n vss {cwire}
Cw_mid2_p mid2_p vss {cwire}
Cw_mid1_n mid1_n vss {cwire}
Cw_mid1_p mid1_p vss {cwire}
Cw_mid0_n mid0_n vss {cwire}
Cw_mid0_p mid0_p vss {cwire}
Cw_eqos4_bar eqos4_bar vss {cwire}
Cw_eqos3_bar eqos3_bar vss {cwire}
Cw_eqos2_bar eqos2_bar vss {cwire}
Cw_eqos1_bar eqos1_bar vss {cwire}
Cw_eqos0_bar eqos0_bar vss {cwire}
.ends eq_offset
