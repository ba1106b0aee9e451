* Linear stand-ins for the stage gain deck, written for tests/test_dco.py
* The stage gain is exactly 2.5, and 5 with band4 set.
.subckt dco_stage inp inn outp outn nbias band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss
Rload_p vdd outp 1k
Rload_n vdd outn 1k
Bpair_p outn vss i = 1.25m * (v(inp) - v(inn)) * (1 + v(band4, vss) / 0.7)
Bpair_n outp vss i = 1.25m * (v(inn) - v(inp)) * (1 + v(band4, vss) / 0.7)
Rbias nbias vss 10k
.ends dco_stage
.subckt clk_buf inp inn outp outn nbias vdd vss
Cgate_p inp vss 1f
Cgate_n inn vss 1f
Rload_p vdd outp 600
Rload_n vdd outn 600
.ends clk_buf
.subckt bias iref nclk nbias pbias vcm vdd vss
Rref iref vss 10k
Rclk nclk vss 10k
Rnbias nbias vss 10k
Rpbias pbias vss 10k
Rvcm vcm vss 10k
.ends bias
