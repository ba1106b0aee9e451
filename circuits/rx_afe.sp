* RX16 analog front end

.subckt rx_afe padp padn iref cal
+ lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 eqos5 eqos4 eqos3 eqos2 eqos1 eqos0
+ band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 trim6_4 trim6_3 trim6_2 trim6_1 trim6_0 trim7_4 trim7_3 trim7_2 trim7_1 trim7_0
+ clk2g q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vdd vddd vss

* Termination, bias and equaliser
xbias iref nclk nbias pbias vcm vdd vss bias
xeq padp padn eqp eqn vcm cal nbias pbias lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ eqos5 eqos4 eqos3 eqos2 eqos1 eqos0 vdd vss eq_chain

* Samplers, data on even phases and edges on odd
xs0 eqp eqn clk0 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 d0 db0 vdd vss sampler
xs1 eqp eqn clk1 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 d1 db1 vdd vss sampler
xs2 eqp eqn clk2 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 d2 db2 vdd vss sampler
xs3 eqp eqn clk3 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 d3 db3 vdd vss sampler
xs4 eqp eqn clk4 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 d4 db4 vdd vss sampler
xs5 eqp eqn clk5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 d5 db5 vdd vss sampler
xs6 eqp eqn clk6 trim6_4 trim6_3 trim6_2 trim6_1 trim6_0 d6 db6 vdd vss sampler
xs7 eqp eqn clk7 trim7_4 trim7_3 trim7_2 trim7_1 trim7_0 d7 db7 vdd vss sampler

* Clock generation and division
* The clock path's tails take the clock reference diode, nclk, as their bias.
* Division and demultiplexing sit on their own supply, vddd, which the lane brings up
* after the operating point because the dynamic flops have no DC solution.
xclk nclk band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 clk7 clk6 clk5 clk4 clk3 clk2 clk1 clk0 vdd vss clockgen
xdiv clk0 clk4 clk2g clk2gb vddd vss div2

* Re-timing and demultiplexing
xdmx d7 d6 d5 d4 d3 d2 d1 d0 clk7 clk6 clk5 clk4 clk3 clk2 clk1 clk0 clk2g q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vddd vss demux2

.ends rx_afe
