* StrongARM sampler with trim
.subckt sampler inp inn clk trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
+ delvt_tail=0 delvt_input_p=0 delvt_input_n=0
+ delvt_cross_np=0 delvt_cross_nn=0 delvt_cross_pp=0 delvt_cross_pn=0
+ delvt_reset_xp=0 delvt_reset_xn=0 delvt_reset_ap=0 delvt_reset_an=0
+ delvt_finger_p4=0 delvt_finger_p3=0 delvt_finger_p2=0 delvt_finger_p1=0 delvt_finger_p0=0
+ delvt_switch_p4=0 delvt_switch_p3=0 delvt_switch_p2=0 delvt_switch_p1=0 delvt_switch_p0=0
+ delvt_finger_n4=0 delvt_finger_n3=0 delvt_finger_n2=0 delvt_finger_n1=0 delvt_finger_n0=0
+ delvt_switch_n4=0 delvt_switch_n3=0 delvt_switch_n2=0 delvt_switch_n1=0 delvt_switch_n0=0
+ delvt_invert_p4=0 delvt_invert_p3=0 delvt_invert_p2=0 delvt_invert_p1=0 delvt_invert_p0=0
+ delvt_invert_n4=0 delvt_invert_n3=0 delvt_invert_n2=0 delvt_invert_n1=0 delvt_invert_n0=0
+ delvt_buffer_p4=0 delvt_buffer_p3=0 delvt_buffer_p2=0 delvt_buffer_p1=0 delvt_buffer_p0=0
+ delvt_buffer_n4=0 delvt_buffer_n3=0 delvt_buffer_n2=0 delvt_buffer_n1=0 delvt_buffer_n0=0
+ delvt_nand_pa=0 delvt_nand_pb=0 delvt_nand_na=0 delvt_nand_nb=0
+ delvt_nand_pc=0 delvt_nand_pd=0 delvt_nand_nc=0 delvt_nand_nd=0

* clocked tail and input pair
Ntail tail clk vss vss nmos_lvt l=20n nfin=32 delvtrand={delvt_tail} asej=32e-15 adej=32e-15 psej=32e-7 pdej=32e-7 $ triode switch, low drop at 0.45 V common mode
Ninput_p xp inp tail vss nmos_lvt l=20n nfin=24 delvtrand={delvt_input_p} asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ 6.1 mV sigma, and a trim step near 3 mV against the 31 trim fins
Ninput_n xn inn tail vss nmos_lvt l=20n nfin=24 delvtrand={delvt_input_n} asej=24e-15 adej=24e-15 psej=24e-7 pdej=24e-7 $ 6.1 mV sigma, and a trim step near 3 mV against the 31 trim fins

* regenerative pair
Ncross_np ap an xp vss nmos_lvt l=20n nfin=8 delvtrand={delvt_cross_np} asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ regeneration speed, offset divided by the pair gain
Ncross_nn an ap xn vss nmos_lvt l=20n nfin=8 delvtrand={delvt_cross_nn} asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ regeneration speed, offset divided by the pair gain
Ncross_pp ap an vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_cross_pp} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ restores the losing side only, kept small
Ncross_pn an ap vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_cross_pn} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ restores the losing side only, kept small

* precharge while clk is low
Nreset_xp xp clk vdd vdd pmos_lvt l=20n nfin=8 delvtrand={delvt_reset_xp} asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ recharges the pair drains and, through the pair, the tail in the low phase
Nreset_xn xn clk vdd vdd pmos_lvt l=20n nfin=8 delvtrand={delvt_reset_xn} asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ recharges the pair drains and, through the pair, the tail in the low phase
Nreset_ap ap clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={delvt_reset_ap} asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ settles in the low phase
Nreset_an an clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={delvt_reset_an} asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ settles in the low phase

* trim DAC
* trim[4:0] is a two's complement code from -16 to +15. Every bit owns a finger
* on each side and only one of the two conducts, so inp has 2*code+1 more fins
* than inn and a positive code acts as a positive input voltage (inp - inn).
* The conducting total stays at 31 fins, which keeps the steps even.
* Weights are set by nfin alone, because m also multiplies the junction areas
* and made the wide branches weaker than their fin count.
Nfinger_p4 xp inp source_p4 vss nmos_lvt l=20n nfin=16 delvtrand={delvt_finger_p4} asej=16e-15 adej=16e-15 psej=16e-7 pdej=16e-7 $ sign weight
Nswitch_p4 source_p4 trim4_bar tail vss nmos_lvt l=20n nfin=16 delvtrand={delvt_switch_p4} asej=16e-15 adej=16e-15 psej=16e-7 pdej=16e-7 $ as many fins as its finger, so every weight degenerates alike
Nfinger_n4 xn inn source_n4 vss nmos_lvt l=20n nfin=16 delvtrand={delvt_finger_n4} asej=16e-15 adej=16e-15 psej=16e-7 pdej=16e-7 $ sign weight
Nswitch_n4 source_n4 trim4_buf tail vss nmos_lvt l=20n nfin=16 delvtrand={delvt_switch_n4} asej=16e-15 adej=16e-15 psej=16e-7 pdej=16e-7 $ as many fins as its finger
Nfinger_p3 xp inp source_p3 vss nmos_lvt l=20n nfin=8 delvtrand={delvt_finger_p3} asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ weight 8
Nswitch_p3 source_p3 trim3_buf tail vss nmos_lvt l=20n nfin=8 delvtrand={delvt_switch_p3} asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ as many fins as its finger
Nfinger_n3 xn inn source_n3 vss nmos_lvt l=20n nfin=8 delvtrand={delvt_finger_n3} asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ weight 8
Nswitch_n3 source_n3 trim3_bar tail vss nmos_lvt l=20n nfin=8 delvtrand={delvt_switch_n3} asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7 $ as many fins as its finger
Nfinger_p2 xp inp source_p2 vss nmos_lvt l=20n nfin=4 delvtrand={delvt_finger_p2} asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ weight 4
Nswitch_p2 source_p2 trim2_buf tail vss nmos_lvt l=20n nfin=4 delvtrand={delvt_switch_p2} asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ as many fins as its finger
Nfinger_n2 xn inn source_n2 vss nmos_lvt l=20n nfin=4 delvtrand={delvt_finger_n2} asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ weight 4
Nswitch_n2 source_n2 trim2_bar tail vss nmos_lvt l=20n nfin=4 delvtrand={delvt_switch_n2} asej=4e-15 adej=4e-15 psej=4e-7 pdej=4e-7 $ as many fins as its finger
Nfinger_p1 xp inp source_p1 vss nmos_lvt l=20n nfin=2 delvtrand={delvt_finger_p1} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ weight 2
Nswitch_p1 source_p1 trim1_buf tail vss nmos_lvt l=20n nfin=2 delvtrand={delvt_switch_p1} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ as many fins as its finger
Nfinger_n1 xn inn source_n1 vss nmos_lvt l=20n nfin=2 delvtrand={delvt_finger_n1} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ weight 2
Nswitch_n1 source_n1 trim1_bar tail vss nmos_lvt l=20n nfin=2 delvtrand={delvt_switch_n1} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ as many fins as its finger
Nfinger_p0 xp inp source_p0 vss nmos_lvt l=20n nfin=1 delvtrand={delvt_finger_p0} asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ weight 1, half a code step
Nswitch_p0 source_p0 trim0_buf tail vss nmos_lvt l=20n nfin=1 delvtrand={delvt_switch_p0} asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ as many fins as its finger
Nfinger_n0 xn inn source_n0 vss nmos_lvt l=20n nfin=1 delvtrand={delvt_finger_n0} asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ weight 1, half a code step
Nswitch_n0 source_n0 trim0_bar tail vss nmos_lvt l=20n nfin=1 delvtrand={delvt_switch_n0} asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ as many fins as its finger

* trim drivers
* Drive every switch gate from a local inverter of the same size, so the gate
* bounce on the clock edge is the same on both sides.
Ninvert_p4 trim4_bar trim4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_invert_p4} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ holds a switch gate through the tail edge
Ninvert_n4 trim4_bar trim4 vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_invert_n4} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ holds a switch gate through the tail edge
Nbuffer_p4 trim4_buf trim4_bar vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_buffer_p4} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ matches the inverter
Nbuffer_n4 trim4_buf trim4_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_buffer_n4} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ matches the inverter
Ninvert_p3 trim3_bar trim3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_invert_p3} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ holds a switch gate through the tail edge
Ninvert_n3 trim3_bar trim3 vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_invert_n3} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ holds a switch gate through the tail edge
Nbuffer_p3 trim3_buf trim3_bar vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_buffer_p3} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ matches the inverter
Nbuffer_n3 trim3_buf trim3_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_buffer_n3} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ matches the inverter
Ninvert_p2 trim2_bar trim2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_invert_p2} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ holds a switch gate through the tail edge
Ninvert_n2 trim2_bar trim2 vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_invert_n2} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ holds a switch gate through the tail edge
Nbuffer_p2 trim2_buf trim2_bar vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_buffer_p2} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ matches the inverter
Nbuffer_n2 trim2_buf trim2_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_buffer_n2} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ matches the inverter
Ninvert_p1 trim1_bar trim1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_invert_p1} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ holds a switch gate through the tail edge
Ninvert_n1 trim1_bar trim1 vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_invert_n1} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ holds a switch gate through the tail edge
Nbuffer_p1 trim1_buf trim1_bar vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_buffer_p1} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ matches the inverter
Nbuffer_n1 trim1_buf trim1_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_buffer_n1} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ matches the inverter
Ninvert_p0 trim0_bar trim0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_invert_p0} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ holds a switch gate through the tail edge
Ninvert_n0 trim0_bar trim0 vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_invert_n0} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ holds a switch gate through the tail edge
Nbuffer_p0 trim0_buf trim0_bar vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_buffer_p0} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ matches the inverter
Nbuffer_n0 trim0_buf trim0_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_buffer_n0} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ matches the inverter

* NAND set-reset latch
Nnand_pa outp ap vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_nand_pa} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ sets outp fast, the delay the model uses
Nnand_pb outp outn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={delvt_nand_pb} asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ holds only
Nnand_na outp ap mid_p vss nmos_lvt l=20n nfin=2 delvtrand={delvt_nand_na} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ stacked pull-down, drive against the pa side
Nnand_nb mid_p outn vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_nand_nb} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ stacked pull-down, drive against the pa side
Nnand_pc outn an vdd vdd pmos_lvt l=20n nfin=2 delvtrand={delvt_nand_pc} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ sets outn fast, the delay the model uses
Nnand_pd outn outp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={delvt_nand_pd} asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7 $ holds only
Nnand_nc outn an mid_n vss nmos_lvt l=20n nfin=2 delvtrand={delvt_nand_nc} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ stacked pull-down, drive against the pc side
Nnand_nd mid_n outp vss vss nmos_lvt l=20n nfin=2 delvtrand={delvt_nand_nd} asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7 $ stacked pull-down, drive against the pc side

* wire load
Cw_tail tail vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_source_p4 source_p4 vss {cwire}
Cw_source_n4 source_n4 vss {cwire}
Cw_source_p3 source_p3 vss {cwire}
Cw_source_n3 source_n3 vss {cwire}
Cw_source_p2 source_p2 vss {cwire}
Cw_source_n2 source_n2 vss {cwire}
Cw_source_p1 source_p1 vss {cwire}
Cw_source_n1 source_n1 vss {cwire}
Cw_source_p0 source_p0 vss {cwire}
Cw_source_n0 source_n0 vss {cwire}
Cw_trim4_bar trim4_bar vss {cwire}
Cw_trim3_bar trim3_bar vss {cwire}
Cw_trim2_bar trim2_bar vss {cwire}
Cw_trim1_bar trim1_bar vss {cwire}
Cw_trim0_bar trim0_bar vss {cwire}
Cw_trim4_buf trim4_buf vss {cwire}
Cw_trim3_buf trim3_buf vss {cwire}
Cw_trim2_buf trim2_buf vss {cwire}
Cw_trim1_buf trim1_buf vss {cwire}
Cw_trim0_buf trim0_buf vss {cwire}
Cw_mid_p mid_p vss {cwire}
Cw_mid_n mid_n vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends sampler
