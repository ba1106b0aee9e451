* Two-level cells for the per-instance copies of the clock mismatch bench
.subckt leaf in out nbias vdd vss
Npair out in tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 $ input
Ntail tail nbias vss vss nmos_lvt l=20n nfin=25 delvtrand=0.5 asej=25e-15
+ adej=25e-15
Rload vdd out 1k
.ends leaf
.subckt chain in out nbias vdd vss
Nspare mid nbias vss vss nmos_lvt l=20n nfin=2 m=3
xfirst in mid nbias vdd vss leaf
xsecond mid out nbias vdd vss leaf
.ends chain
