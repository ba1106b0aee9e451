* Equaliser bias and replica
.subckt bias iref nclk nbias pbias vcm vdd vss

* reference input
* Every mirror of the chain is degenerated, so its ratio is set by its
* resistors, and runs at a low density on stacked fins. The SLVT cascode on
* the input holds its drain where the copy's cascode holds the copy's, about
* 0.2 V, so the ratio does not move with vdd.
* The input's 168 fins run at a quarter of the density of 42, which lowers
* its gate enough for 0.13 V across Rin with iref no higher at ss_cold than
* on 42 fins and 0.1 V. Keep iref at least 0.26 V below vdd there, because
* the reference source needs that headroom.
* The cascodes keep 42 and 622 fins. Nup_cas's gate-drain capacitance
* carries each supply step from pup onto iref, and at 2488 fins it moved the
* ring's phase 6.5 ns after a step at ss_hot by 1.4 ps more.
Nin_cas iref iref nin_top vss nmos_slvt l=20n nfin=42 asej=42e-15 adej=42e-15 psej=42e-7 pdej=42e-7 $ iref 0.31 to 0.41 V
Nin_diode nin_top iref nin_mid vss nmos_lvt l=20n nfin=168 asej=168e-15 adej=168e-15 psej=168e-7 pdej=168e-7 $ two in series, 0.12 uA a fin
Nin_diode_low nin_mid iref sin vss nmos_lvt l=20n nfin=168 asej=168e-15 adej=168e-15 psej=168e-7 pdej=168e-7 $ sigma 1.6 mV, 0.9% with Rin
Rin sin vss {6.6k*rspread} $ 0.13 V at 20 uA

* copy up
Nup_cas pup iref nup_top vss nmos_slvt l=20n nfin=622 asej=622e-15 adej=622e-15 psej=622e-7 pdej=622e-7
Nup_copy nup_top iref nup_mid vss nmos_lvt l=20n nfin=2488 asej=2488e-15 adej=2488e-15 psej=2488e-7 pdej=2488e-7 $ two in series, 14.8 times the input at its density
Nup_copy_low nup_mid iref sup vss nmos_lvt l=20n nfin=2488 asej=2488e-15 adej=2488e-15 psej=2488e-7 pdej=2488e-7 $ sigma 0.4 mV, 0.3% with Rup
Rup sup vss {444*rspread} $ Rin over 14.86, 0.29 mA

* PMOS mirror
* Cpup carries every supply step onto the mirror's gates. Without it the
* copy's gate lagged a 10 mV step of vdd by about 0.1 ns, and the current
* pulse moved the ring by 0.9 ps.
Rp_diode vdd sp_diode {170*rspread}
Np_diode pup pup sp_diode_1 vdd pmos_slvt l=20n nfin=600 asej=600e-15 adej=600e-15 psej=600e-7 pdej=600e-7 $ three in series, 0.5 uA a fin
Np_diode_1 sp_diode_1 pup sp_diode_2 vdd pmos_slvt l=20n nfin=600 asej=600e-15 adej=600e-15 psej=600e-7 pdej=600e-7
Np_diode_2 sp_diode_2 pup sp_diode vdd pmos_slvt l=20n nfin=600 asej=600e-15 adej=600e-15 psej=600e-7 pdej=600e-7 $ sigma 0.7 mV, 0.8% with Rp_diode
Rp_copy vdd sp_copy {170*rspread}
Np_copy pcopy pup sp_copy_1 vdd pmos_slvt l=20n nfin=600 asej=600e-15 adej=600e-15 psej=600e-7 pdej=600e-7 $ 1:1 copy
Np_copy_1 sp_copy_1 pup sp_copy_2 vdd pmos_slvt l=20n nfin=600 asej=600e-15 adej=600e-15 psej=600e-7 pdej=600e-7
Np_copy_2 sp_copy_2 pup sp_copy vdd pmos_slvt l=20n nfin=600 asej=600e-15 adej=600e-15 psej=600e-7 pdej=600e-7 $ sigma 0.7 mV, 0.8% with Rp_copy
Np_cas nclk pcas pcopy vdd pmos_slvt l=20n nfin=600 asej=600e-15 adej=600e-15 psej=600e-7 pdej=600e-7 $ 0.1 V or more across it at ss_cold
Cpup pup vdd {6p*cspread}

* cascode bias
* The RVT diode sits about 0.2 V deeper than the SLVT cascode at the same
* current, which leaves the copy 0.15 to 0.2 V.
Np_bias pcas pcas vdd vdd pmos_rvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=5e-7 pdej=5e-7 $ 4 uA a fin
Nbias_sink pcas iref sbias_mid vss nmos_lvt l=20n nfin=168 asej=168e-15 adej=168e-15 psej=168e-7 pdej=168e-7 $ two in series, a 1:1 copy of the input
Nbias_sink_low sbias_mid iref sbias vss nmos_lvt l=20n nfin=168 asej=168e-15 adej=168e-15 psej=168e-7 pdej=168e-7
Rbias sbias vss {6.6k*rspread} $ as Rin

* clock reference diode
* The clock path's tails mirror this diode, so no copy that follows vdd sets
* the ring's current. It runs at the density of the 7-fin diode that fed the
* tails from 20 uA.
Nclk_diode nclk nclk vss vss nmos_lvt l=20n nfin=100 asej=100e-15 adej=100e-15 psej=100e-7 pdej=100e-7 $ 2.55 to 2.70 uA a fin, sigma 3 mV, 4.6% on every tail
Cclk nclk vss {2p*cspread}

* supply compensation
* The ring's own current path speeds it up with vdd at the slow corners. Two
* currents that rise with vdd are taken from the clock reference diode, so the
* tails fall with vdd and cancel part of it. The resistor's share keeps the
* tails' current at every corner as the 7-fin diode set it. The pair compares
* 0.45 vdd with nclk and adds the same slope at ss_hot and ss_hot_rclow, where
* a resistor's would grow as R falls.
* The steal mirror runs on 56 fins a side over 2.5 kOhm each, so a threshold
* offset moves nclk far less than on the old 14-fin pair. Rsteal and
* Rsteal_diode together set the steal's current and slope, so change them as
* a pair. Keep the degeneration near 2.5 kOhm: with 5 kOhm the lane's first
* DCO run at tt, band 31 fine 255 from the cold start, found no operating
* point.
Rsteal vdd nsteal {20.3k*rspread} $ 15 to 27 uA
Nsteal_diode nsteal nsteal ssteal_diode vss nmos_lvt l=20n nfin=56 asej=56e-15 adej=56e-15 psej=56e-7 pdej=56e-7 $ 0.37 uA a fin, sigma 4 mV, 0.3% of nclk
Nsteal nclk nsteal ssteal vss nmos_lvt l=20n nfin=56 asej=56e-15 adej=56e-15 psej=56e-7 pdej=56e-7 $ 1:1 copy, 0.23 V or more across it
Rsteal_diode ssteal_diode vss {2.5k*rspread} $ about 0.05 V
Rsteal_copy ssteal vss {2.5k*rspread} $ as Rsteal_diode
* Csteal puts a step of vdd on the steal at once. The pulse takes off nclk the
* charge that the tails' gate-drain capacitance puts on it, and more, because
* the ring itself runs ahead for a few nanoseconds after a step at ss_hot and
* ss_cold. The steal's degeneration passes less of the pulse, so Csteal is
* 400 fF.
Csteal vdd nsteal {400f*cspread}
Rsense_top vdd vsense {220k*rspread}
Rsense_bottom vsense vss {180k*rspread}
Nsense_steal nclk vsense stail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ 5 to 13 uA, most slope at the slow corners
Nsense_dump vdd nclk stail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7
Nsense_tail stail nclk vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ 21 uA at the clock density

* buffered nbias copy
Nref_sink pref nclk vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ 15.8 to 16.3 uA into pref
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
Cw_nin_top nin_top vss {cwire}
Cw_nin_mid nin_mid vss {cwire}
Cw_sin sin vss {cwire}
Cw_nup_top nup_top vss {cwire}
Cw_nup_mid nup_mid vss {cwire}
Cw_sup sup vss {cwire}
Cw_pup pup vss {cwire}
Cw_sp_diode_1 sp_diode_1 vss {cwire}
Cw_sp_diode_2 sp_diode_2 vss {cwire}
Cw_sp_diode sp_diode vss {cwire}
Cw_pcopy pcopy vss {cwire}
Cw_sp_copy_1 sp_copy_1 vss {cwire}
Cw_sp_copy_2 sp_copy_2 vss {cwire}
Cw_sp_copy sp_copy vss {cwire}
Cw_pcas pcas vss {cwire}
Cw_sbias_mid sbias_mid vss {cwire}
Cw_sbias sbias vss {cwire}
Cw_nclk nclk vss {cwire}
Cw_nsteal nsteal vss {cwire}
Cw_ssteal_diode ssteal_diode vss {cwire}
Cw_ssteal ssteal vss {cwire}
Cw_vsense vsense vss {cwire}
Cw_stail stail vss {cwire}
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
