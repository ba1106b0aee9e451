* Termination and four equaliser cells
.subckt eq_chain padp padn outp outn vcm cal nbias pbias lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ eqos5 eqos4 eqos3 eqos2 eqos1 eqos0 vdd vss

* termination
xterm padp padn eq0p eq0n vcm cal vdd vss term

* delay cells, cell 0 first after the termination
xeq0 eq0p eq0n eq1p eq1n nbias pbias lvl1 lvl0 vdd vss eq_cell
xeq1 eq1p eq1n eq2p eq2n nbias pbias lvl3 lvl2 vdd vss eq_cell
xeq2 eq2p eq2n eq3p eq3n nbias pbias lvl5 lvl4 vdd vss eq_cell
xeq3 eq3p eq3n outp outn nbias pbias lvl7 lvl6 vdd vss eq_cell

* lane offset DAC on the sampler inputs
xos outp outn nbias eqos5 eqos4 eqos3 eqos2 eqos1 eqos0 vdd vss eq_offset

* wire load
Cw_eq0p eq0p vss {cwire}
Cw_eq0n eq0n vss {cwire}
Cw_eq1p eq1p vss {cwire}
Cw_eq1n eq1n vss {cwire}
Cw_eq2p eq2p vss {cwire}
Cw_eq2n eq2n vss {cwire}
Cw_eq3p eq3p vss {cwire}
Cw_eq3n eq3n vss {cwire}
.ends eq_chain
