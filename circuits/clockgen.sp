* Eight-phase clock generator
.subckt clockgen nbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ clk7 clk6 clk5 clk4 clk3 clk2 clk1 clk0 vdd vss

* ring
xdco o0p o0n o1p o1n o2p o2n o3p o3n nbias band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dco

* Take phases 4 to 7 from the same ring pairs with the inputs swapped.
xbuf0 o0p o0n buf0p buf0n nbias vdd vss clk_buf
xbuf1 o1p o1n buf1p buf1n nbias vdd vss clk_buf
xbuf2 o2p o2n buf2p buf2n nbias vdd vss clk_buf
xbuf3 o3p o3n buf3p buf3n nbias vdd vss clk_buf
xbuf4 o0n o0p buf4p buf4n nbias vdd vss clk_buf
xbuf5 o1n o1p buf5p buf5n nbias vdd vss clk_buf
xbuf6 o2n o2p buf6p buf6n nbias vdd vss clk_buf
xbuf7 o3n o3p buf7p buf7n nbias vdd vss clk_buf

* converters
xconv0 buf0p buf0n clk0 vdd vss cml2cmos
xconv1 buf1p buf1n clk1 vdd vss cml2cmos
xconv2 buf2p buf2n clk2 vdd vss cml2cmos
xconv3 buf3p buf3n clk3 vdd vss cml2cmos
xconv4 buf4p buf4n clk4 vdd vss cml2cmos
xconv5 buf5p buf5n clk5 vdd vss cml2cmos
xconv6 buf6p buf6n clk6 vdd vss cml2cmos
xconv7 buf7p buf7n clk7 vdd vss cml2cmos

.ends clockgen
