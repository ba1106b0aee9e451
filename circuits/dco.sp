* Four-stage DCO ring
.subckt dco o0p o0n o1p o1n o2p o2n o3p o3n nbias band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* Cross the last stage into the first to close the ring with one inversion.
xstage0 o3n o3p o0p o0n nbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dco_stage
xstage1 o0p o0n o1p o1n nbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dco_stage
xstage2 o1p o1n o2p o2n nbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dco_stage
xstage3 o2p o2n o3p o3n nbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dco_stage

.ends dco
