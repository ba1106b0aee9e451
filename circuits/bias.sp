* Equaliser bias and replica
.subckt bias iref nbias pbias vcm vdd vss

* reference diode
* The clock path's tails mirror this diode straight from the reference, so no
* copy that follows vdd sets the ring's current. The line carries no
* decoupling, because its 20 uA would take nanoseconds to settle it; the
* ripple of the four stages and eight buffers cancels on it.
Nref_diode iref iref vss vss nmos_lvt l=20n nfin=7 asej=7e-15 adej=7e-15 psej=7e-7 pdej=7e-7 $ 18.1 to 18.9 uA, 2.6 uA a fin, the density of the ring's tails

* supply compensation
* The ring's own current path speeds it up with vdd at the slow corners. A
* current that rises with vdd is taken from the reference diode, so the tails
* fall by about 170 ppm a millivolt and cancel part of it.
Rsteal vdd nsteal {300k*rspread} $ 3.3 uA/V of slope, 1.1 to 1.9 uA
Nsteal_diode nsteal nsteal vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ same density as the copy
Nsteal iref nsteal vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ 1:1 copy out of the reference diode

* buffered nbias copy
Nref_sink pref iref vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ 15.8 to 16.3 uA into pref
Nref_pdiode pref pref vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ 4.0 uA a fin
Nref_pcopy nbias pref vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ 1:1 copy
Nbias_diode nbias nbias vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ one fin, 13.6 to 16.8 uA
Cnbias nbias vss {1p*cspread}

* low-density tail bias, as in every eq_cell
Nmirror_sink pmirror nbias vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ one fin, 13.0 to 16.6 uA from nbias
Nmirror_diode pmirror pmirror vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ 3.3 to 4.2 uA a fin
Nmirror_copy ntail pmirror vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ 1:1 copy
Ntail_diode ntail ntail vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ 3.2 to 4.4 uA a fin
Cntail ntail vss {200f*cspread}

* reference divider
* Mixing vdd with nbias keeps the reference between 0.459 and 0.477 V at every
* corner, because nbias rises at the slow corners where vdd falls.
Rref_top vdd vref {110k*rspread}
Rref_mix nbias vref {154k*rspread}
Rref_bottom vref vss {236k*rspread}
Cref vref vss {500f*cspread}

* eq input common mode
Rvcm_top vdd vcm {110k*rspread}
Rvcm_mix nbias vcm {154k*rspread}
Rvcm_bottom vcm vss {236k*rspread}
Cvcm vcm vss {2p*cspread}

* replica half cell at one eighth
* The replica input sits at its own output, as every later cell input sits at
* the previous cell's output common mode. Its tail hangs on the same mirror
* chain from nbias as a cell's tail, so the two carry one current to within 1%.
Nrep_tail rtail ntail vss vss nmos_lvt l=20n nfin=22 asej=22e-15 adej=22e-15 psej=22e-7 pdej=22e-7 $ one eighth of the eq tail
Nrep_input rep rep rtail vss nmos_lvt l=20n nfin=20 asej=20e-15 adej=20e-15 psej=20e-7 pdej=20e-7 $ one eighth of the eq input device
Rrep_load vdd rep {4.2k*rspread} $ eight times rload
Nrep_load rep pbias vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=3e-7 pdej=3e-7 $ one eighth of the eq load, 3 to 24 uA

* error amplifier
* pbias rises when the replica output rises, which weakens the PMOS loads and
* pulls the replica back to vref. The second stage lets pbias swing close to
* either rail, which the loads need between ss_hot with R at 1.2 (0.20 V) and
* ss_hot_rclow (0.41 V).
Nota_tail otail ntail vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ 23 to 33 uA
Nota_ref omirror vref otail vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ gm/ID near 15
Nota_rep oout rep otail vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ gm/ID near 15
Nota_pdiode omirror omirror vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ mirror load
Nota_pout oout omirror vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ mirror load

* output stage
* Ndrive runs at the current density of the mirror diode, so oout rests at
* omirror and the first stage has no systematic offset at any corner.
Ndrive pbias oout vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ twice the mirror diode
Ndrive_load pbias ntail vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ as Nota_tail, 25 to 36 uA
Cmiller pbias oout {500f*cspread}
Cpbias pbias vdd {200f*cspread}

* wire load
Cw_iref iref vss {cwire}
Cw_nsteal nsteal vss {cwire}
Cw_pref pref vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pmirror pmirror vss {cwire}
Cw_ntail ntail vss {cwire}
Cw_vref vref vss {cwire}
Cw_vcm vcm vss {cwire}
Cw_rtail rtail vss {cwire}
Cw_rep rep vss {cwire}
Cw_otail otail vss {cwire}
Cw_omirror omirror vss {cwire}
Cw_oout oout vss {cwire}
Cw_pbias pbias vss {cwire}
.ends bias
