* Re-timing 1:2 demultiplexer
.subckt demux2 d7 d6 d5 d4 d3 d2 d1 d0 clk7 clk6 clk5 clk4 clk3 clk2 clk1 clk0 clk2g
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* TSPC flip-flop, rising edge
* Its nodes float while it holds, so the operating point is solved with the
* block's supply at zero and the supply ramps up afterwards.
.subckt flop d clk q vdd vss
Nin_pd sin d vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ series pull-up pair, settles within 60 ps setup
Nin_pc x clk sin vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ series pull-up pair, settles within 60 ps setup
Nin_nd x d vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ single pull-down, one fin matches two series PMOS
Nev_pc y clk vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ precharge only, a whole low phase to do it
Nev_nx y x sev vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ y must fall before qb sags, so twice the qb pull-down
Nev_nc sev clk vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ y must fall before qb sags, so twice the qb pull-down
Nst_py qb y vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ drives one inverter only
Nst_nc qb clk sst vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ weak on purpose, limits the dip on qb while y falls
Nst_ny sst y vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ weak on purpose, limits the dip on qb while y falls
Nout_p q qb vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ one flop input or 1 fF of logic, about 10 ps
Nout_n q qb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ one flop input or 1 fF of logic, about 10 ps
Cw_sin sin vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_sev sev vss {cwire}
Cw_qb qb vss {cwire}
Cw_sst sst vss {cwire}
.ends flop

* Clock gate, an AND of a phase and a steering level
.subckt gate clk en gclk vdd vss
Nnand_pc gclkb clk vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ sets the falling edge of gclk, which is not timed
Nnand_pe gclkb en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ sets the falling edge of gclk, which is not timed
Nnand_nc gclkb clk snand vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ late input next to the output, sets the launch delay
Nnand_ne snand en vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ stacked pull-down, matches the clock side
Ndrv_p gclk gclkb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ four flop clocks, about 1.6 fF
Ndrv_n gclk gclkb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ four flop clocks, about 1.6 fF
Cw_gclkb gclkb vss {cwire}
Cw_snand snand vss {cwire}
.ends gate

* Inverter for the steering complements
.subckt inverter a y vdd vss
Ninv_p y a vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ drives two gate inputs
Ninv_n y a vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ drives two gate inputs
.ends inverter

* Re-time samplers 0-3 on phase 7 and samplers 4-7 on phase 3
xr0 d0 clk7 r0 vdd vss flop
xr1 d1 clk7 r1 vdd vss flop
xr2 d2 clk7 r2 vdd vss flop
xr3 d3 clk7 r3 vdd vss flop
xr4 d4 clk3 r4 vdd vss flop
xr5 d5 clk3 r5 vdd vss flop
xr6 d6 clk3 r6 vdd vss flop
xr7 d7 clk3 r7 vdd vss flop

* Steering levels
* Sample clk2g on phase 5, midway between its edges, so that the steering
* survives clk2g moving by more than 60 ps either way.
xsel5 clk2g clk5 sel5 vdd vss flop
xsel1 sel5 clk1 sel1 vdd vss flop
xsel5b sel5 sel5b vdd vss inverter
xsel1b sel1 sel1b vdd vss inverter

* Gate phases 2 and 6 on alternate cycles
* Each steering level changes only while its phase is low, so the gated clocks
* carry no glitch.
xga_early clk2 sel5b ga_early vdd vss gate
xga_late clk2 sel5 ga_late vdd vss gate
xgb_early clk6 sel1b gb_early vdd vss gate
xgb_late clk6 sel1 gb_late vdd vss gate

* Split each group over two cycles
* Phases 2 and 6 put the last launch before clk2g and the first after it about
* 60 ps either side of the clk2g edge.
xe0 r0 ga_early e0 vdd vss flop
xe1 r1 ga_early e1 vdd vss flop
xe2 r2 ga_early e2 vdd vss flop
xe3 r3 ga_early e3 vdd vss flop
xe4 r4 gb_early e4 vdd vss flop
xe5 r5 gb_early e5 vdd vss flop
xe6 r6 gb_early e6 vdd vss flop
xe7 r7 gb_early e7 vdd vss flop
xl0 r0 ga_late l0 vdd vss flop
xl1 r1 ga_late l1 vdd vss flop
xl2 r2 ga_late l2 vdd vss flop
xl3 r3 ga_late l3 vdd vss flop
xl4 r4 gb_late l4 vdd vss flop
xl5 r5 gb_late l5 vdd vss flop
xl6 r6 gb_late l6 vdd vss flop
xl7 r7 gb_late l7 vdd vss flop

* Capture all sixteen on clk2g
xq0 e0 clk2g q0 vdd vss flop
xq1 e1 clk2g q1 vdd vss flop
xq2 e2 clk2g q2 vdd vss flop
xq3 e3 clk2g q3 vdd vss flop
xq4 e4 clk2g q4 vdd vss flop
xq5 e5 clk2g q5 vdd vss flop
xq6 e6 clk2g q6 vdd vss flop
xq7 e7 clk2g q7 vdd vss flop
xq8 l0 clk2g q8 vdd vss flop
xq9 l1 clk2g q9 vdd vss flop
xq10 l2 clk2g q10 vdd vss flop
xq11 l3 clk2g q11 vdd vss flop
xq12 l4 clk2g q12 vdd vss flop
xq13 l5 clk2g q13 vdd vss flop
xq14 l6 clk2g q14 vdd vss flop
xq15 l7 clk2g q15 vdd vss flop

* Phase loads
* Phases 3 and 7 each clock four flops, 12 PMOS and 12 NMOS gate fins. The
* other phases carry dummies up to the same, and div2 loads phases 0 and 4.
Ndummy1_p vdd clk1 vdd vdd pmos_lvt l=20n nfin=9 asej=9e-15 adej=9e-15 psej=9e-7 pdej=9e-7 $ one flop of 3 PMOS fins on the phase
Ndummy1_n vss clk1 vss vss nmos_lvt l=20n nfin=9 asej=9e-15 adej=9e-15 psej=9e-7 pdej=9e-7 $ one flop of 3 NMOS fins on the phase
Ndummy5_p vdd clk5 vdd vdd pmos_lvt l=20n nfin=9 asej=9e-15 adej=9e-15 psej=9e-7 pdej=9e-7 $ one flop of 3 PMOS fins on the phase
Ndummy5_n vss clk5 vss vss nmos_lvt l=20n nfin=9 asej=9e-15 adej=9e-15 psej=9e-7 pdej=9e-7 $ one flop of 3 NMOS fins on the phase
Ndummy2_p vdd clk2 vdd vdd pmos_lvt l=20n nfin=10 asej=10e-15 adej=10e-15 psej=10e-7 pdej=10e-7 $ two gates of 1 PMOS fin on the phase
Ndummy2_n vss clk2 vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ two gates of 2 NMOS fins on the phase
Ndummy6_p vdd clk6 vdd vdd pmos_lvt l=20n nfin=10 asej=10e-15 adej=10e-15 psej=10e-7 pdej=10e-7 $ two gates of 1 PMOS fin on the phase
Ndummy6_n vss clk6 vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ two gates of 2 NMOS fins on the phase

* wire load
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_r7 r7 vss {cwire}
Cw_sel5 sel5 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel5b sel5b vss {cwire}
Cw_sel1b sel1b vss {cwire}
Cw_ga_early ga_early vss {cwire}
Cw_ga_late ga_late vss {cwire}
Cw_gb_early gb_early vss {cwire}
Cw_gb_late gb_late vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_e4 e4 vss {cwire}
Cw_e5 e5 vss {cwire}
Cw_e6 e6 vss {cwire}
Cw_e7 e7 vss {cwire}
Cw_l0 l0 vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l2 l2 vss {cwire}
Cw_l3 l3 vss {cwire}
Cw_l4 l4 vss {cwire}
Cw_l5 l5 vss {cwire}
Cw_l6 l6 vss {cwire}
Cw_l7 l7 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_q6 q6 vss {cwire}
Cw_q7 q7 vss {cwire}
Cw_q8 q8 vss {cwire}
Cw_q9 q9 vss {cwire}
Cw_q10 q10 vss {cwire}
Cw_q11 q11 vss {cwire}
Cw_q12 q12 vss {cwire}
Cw_q13 q13 vss {cwire}
Cw_q14 q14 vss {cwire}
Cw_q15 q15 vss {cwire}

.ends demux2
