* One-section channel side whose Lsk1_0 is 10 percent above Rsk1_0 at its pole
.subckt channel_side in out
Rdc0 in a0_0 0.253632
Lx0 a0_0 a0_1 1.29665e-10
Rsk0_0 a0_1 j1 0.0150656
Lsk0_0 a0_1 j1 2.39776e-10
Cx1 j1 0 1.03732e-13
Rdi1_0 j1 d1_0 82970.6
Cdi1_0 d1_0 0 1.91821e-13
Rdc1 j1 a1_0 0.253632
Lx1 a1_0 a1_1 1.29665e-10
Rsk1_0 a1_1 line 0.0150656
Lsk1_0 a1_1 line 2.63754e-10
Tdelay line 0 out 0 z0=50 td=1.95236e-09 rel=10
.ends channel_side
