* Behavioural stand-ins for lane bring-up

* Termination with ideal bias
.subckt term padp padn outp outn vcm cal vdd vss
Rtp padp vtt 50
Rtn padn vtt 50
Vtt vtt vss 0.35
Ccp padp outp 1p
Ccn padn outn 1p
Rbp outp vcm 50k
Rbn outn vcm 50k
.ends term

* Ideal biases
.subckt bias iref nbias pbias vcm vdd vss
Vnb nbias vss 0.49
Vpb pbias vss 0.2
Vcm vcm vss 0.475
Rref iref vss 10k
.ends bias

* Linear peaking cell with a fixed lead network
* The level inputs are ignored: bring-up only needs one boost that opens the eye.
.subckt eq_cell inp inn outp outn nbias pbias lvl1 lvl0 vdd vss rdeg=0
Ein din vss inp inn 1
R1 din z 680
C1 din z 93.6f
R2 z vss 1k
Egain g vss z vss 1.34
Rpole g p 1k
Cpole p vss 8f
Bop outp vss V = 0.475 + 0.15*tanh(v(p)/0.3)
Bon outn vss V = 0.475 - 0.15*tanh(v(p)/0.3)
.ends eq_cell

* Ideal comparator and latch
.subckt sampler inp inn clk trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
Bcmp cmp vss V = 0.7*u(v(inp) - v(inn))
Aadc [cmp clk] [dcmp dclk] adcmod
Aff dcmp dclk null null dq dqb dffmod
Adac [dq dqb] [outp outn] dacmod
.model adcmod adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
.model dffmod d_dff(clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dacmod dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)
.ends sampler

* Phase-integrating oscillator with eight rail-to-rail phases
* The phase node is in cycles, so one farad integrates the frequency in hertz.
.subckt clockgen nbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ clk7 clk6 clk5 clk4 clk3 clk2 clk1 clk0 vdd vss
Bband bc vss V = 16*(0.5+0.5*tanh((v(band4)-0.35)/0.02)) + 8*(0.5+0.5*tanh((v(band3)-0.35)/0.02)) + 4*(0.5+0.5*tanh((v(band2)-0.35)/0.02)) + 2*(0.5+0.5*tanh((v(band1)-0.35)/0.02)) + (0.5+0.5*tanh((v(band0)-0.35)/0.02))
Bfine fc vss V = 128*(0.5+0.5*tanh((v(fine7)-0.35)/0.02)) + 64*(0.5+0.5*tanh((v(fine6)-0.35)/0.02)) + 32*(0.5+0.5*tanh((v(fine5)-0.35)/0.02)) + 16*(0.5+0.5*tanh((v(fine4)-0.35)/0.02))
+ + 8*(0.5+0.5*tanh((v(fine3)-0.35)/0.02)) + 4*(0.5+0.5*tanh((v(fine2)-0.35)/0.02)) + 2*(0.5+0.5*tanh((v(fine1)-0.35)/0.02)) + (0.5+0.5*tanh((v(fine0)-0.35)/0.02))
Bfreq vss phase I = 4e9*pow(1.03, v(bc)-16)*(1 + 250e-6*(v(fc)-128))
Cphase phase vss 1
Rphase phase vss 1e15
Bc0 clk0 vss V = 0.35 + 0.35*tanh(30*sin(2*pi*(v(phase) - 0/8)))
Bc1 clk1 vss V = 0.35 + 0.35*tanh(30*sin(2*pi*(v(phase) - 1/8)))
Bc2 clk2 vss V = 0.35 + 0.35*tanh(30*sin(2*pi*(v(phase) - 2/8)))
Bc3 clk3 vss V = 0.35 + 0.35*tanh(30*sin(2*pi*(v(phase) - 3/8)))
Bc4 clk4 vss V = 0.35 + 0.35*tanh(30*sin(2*pi*(v(phase) - 4/8)))
Bc5 clk5 vss V = 0.35 + 0.35*tanh(30*sin(2*pi*(v(phase) - 5/8)))
Bc6 clk6 vss V = 0.35 + 0.35*tanh(30*sin(2*pi*(v(phase) - 6/8)))
Bc7 clk7 vss V = 0.35 + 0.35*tanh(30*sin(2*pi*(v(phase) - 7/8)))
.ends clockgen

* Toggle flip-flop
.subckt div2 clk clkb out outb vdd vss
Aadc [clk] [dclk] adcmod
Aff dqb dclk null null dq dqb dffmod
Adac [dq dqb] [out outb] dacmod
.model adcmod adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
.model dffmod d_dff(clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dacmod dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)
.ends div2

* Re-timing ranks on phases 7 and 3, a 1:2 split, and one rank on clk2g
.subckt demux2 d7 d6 d5 d4 d3 d2 d1 d0 clk7 clk6 clk5 clk4 clk3 clk2 clk1 clk0 clk2g
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
Aadc [d7 d6 d5 d4 d3 d2 d1 d0 clk7 clk5 clk3 clk2g] [e7 e6 e5 e4 e3 e2 e1 e0 c7 c5 c3 c2g] adcmod
* Capture on phase 5 while clk2g is high, after both groups of the pair are re-timed
Acap [c5 c2g] cap andmod
.model andmod d_and(rise_delay=1p fall_delay=1p)
Aa0 e0 c7 null null a0 null dffmod
Aa1 e1 c7 null null a1 null dffmod
Aa2 e2 c7 null null a2 null dffmod
Aa3 e3 c7 null null a3 null dffmod
Ab4 e4 c3 null null b4 null dffmod
Ab5 e5 c3 null null b5 null dffmod
Ab6 e6 c3 null null b6 null dffmod
Ab7 e7 c3 null null b7 null dffmod
Aaa0 a0 c7 null null aa0 null dffmod
Aaa1 a1 c7 null null aa1 null dffmod
Aaa2 a2 c7 null null aa2 null dffmod
Aaa3 a3 c7 null null aa3 null dffmod
Abb4 b4 c3 null null bb4 null dffmod
Abb5 b5 c3 null null bb5 null dffmod
Abb6 b6 c3 null null bb6 null dffmod
Abb7 b7 c3 null null bb7 null dffmod
Aq0 aa0 cap null null r0 null dffmod
Aq1 aa1 cap null null r1 null dffmod
Aq2 aa2 cap null null r2 null dffmod
Aq3 aa3 cap null null r3 null dffmod
Aq4 bb4 cap null null r4 null dffmod
Aq5 bb5 cap null null r5 null dffmod
Aq6 bb6 cap null null r6 null dffmod
Aq7 bb7 cap null null r7 null dffmod
Aq8 a0 cap null null r8 null dffmod
Aq9 a1 cap null null r9 null dffmod
Aq10 a2 cap null null r10 null dffmod
Aq11 a3 cap null null r11 null dffmod
Aq12 b4 cap null null r12 null dffmod
Aq13 b5 cap null null r13 null dffmod
Aq14 b6 cap null null r14 null dffmod
Aq15 b7 cap null null r15 null dffmod
Adac [r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] dacmod
.model adcmod adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
.model dffmod d_dff(clk_delay=15p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dacmod dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)
.ends demux2
