* TSPC divide-by-two
.subckt div2 clk clkb out outb vdd vss

* input stage, transparent while clk is low
Nin_pd sin state vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ series pull-up pair, rises within the 110 ps low phase
Nin_pc x clk sin vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ series pull-up pair, rises within the 110 ps low phase
Nin_nd x state vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ single pull-down, one fin matches two series PMOS

* precharged evaluate stage
Nev_pc y clk vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ precharge only, a whole low phase to do it
Nev_nx y x sev vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ fast discharge of y sets the divider delay
Nev_nc sev clk vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ fast discharge of y sets the divider delay

* state stage, drives clk high to the new state
Nst_py state y vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ drives the feedback and the output inverter
Nst_nc state clk sst vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ series pull-down, kept equal to the pull-up
Nst_ny sst y vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ series pull-down, kept equal to the pull-up

* output drivers
Nob_p outb state vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ drives the clk2g inverter, fan-out about 3
Nob_n outb state vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ drives the clk2g inverter, fan-out about 3
Nout_p out outb vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ clk2g load near 8 fF, edge under 20 ps
Nout_n out outb vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=6e-7 pdej=6e-7 $ clk2g load near 8 fF, edge under 20 ps

* clock loads
* Every phase carries 12 PMOS and 12 NMOS gate fins, the load of four demux
* flops, so clk gets dummies beside its TSPC gates and clkb only dummies.
Ndummy_clk_p vdd clk vdd vdd pmos_lvt l=20n nfin=9 asej=9e-15 adej=9e-15 psej=9e-7 pdej=9e-7 $ 12 less the 3 PMOS fins on clk
Ndummy_clk_n vss clk vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ 12 less the 4 NMOS fins on clk
Ndummy_clkb_p vdd clkb vdd vdd pmos_lvt l=20n nfin=12 asej=12e-15 adej=12e-15 psej=12e-7 pdej=12e-7 $ matches clk
Ndummy_clkb_n vss clkb vss vss nmos_lvt l=20n nfin=12 asej=12e-15 adej=12e-15 psej=12e-7 pdej=12e-7 $ matches clk

* wire load
Cw_sin sin vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_sev sev vss {cwire}
Cw_state state vss {cwire}
Cw_sst sst vss {cwire}
Cw_outb outb vss {cwire}
Cw_out out vss {cwire}

.ends div2
