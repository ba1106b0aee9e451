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

* Load clkb with the same gates as clk so that phases 0 and 4 stay evenly spaced.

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
