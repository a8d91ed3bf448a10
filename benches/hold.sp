putfold hold, comparator outputs through the track phase, 32 conversions over the first folds

.include $ROOT/cells/putfold.sp

.param reft=1.045
.param period=50n
.param start=100n
.param conversions=32
.param vfirst=0.6375
.param vlast=0.7025

* the ramp passes vfirst at the first sampling edge after reset and is already moving before it,
* because the converter samples a few ns ahead of its clock edge
.param slope={(vlast-vfirst)/((conversions-1)*period)}
vin vinsrc 0 pwl(0 {vfirst-(start-period)*slope} {start-period+(conversions-1)*period} {vlast} {start+(conversions+2)*period} {vlast})

.include converter.sp

* At the default reltol of 1e-3, Newton can settle the comparators' output latches into
* their other state on a long step while the latch nodes swing at the start of track.
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save vinsrc clk clki rst d0 d1 d2 d3 d4 d5 xdut.tap5 xdut.tap21 c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o
tran 1n 1.8u
wrdata ramp.txt v(vinsrc) v(clk) v(clki) v(rst) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xdut.tap5) v(xdut.tap21)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(u) v(o)
.endc
.end
