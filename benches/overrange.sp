putfold overrange, 64 conversions of a ramp from 0.5 to 1.1 V

.include $ROOT/cells/putfold.sp

.param reft=1.045
.param period=50n
.param start=100n
.param conversions=64
.param vfirst=0.5
.param vlast=1.1

* the ramp passes vfirst at the first sampling edge after reset and is already moving before it,
* because the converter samples a few ns ahead of its clock edge
.param slope={(vlast-vfirst)/((conversions-1)*period)}
vin vinsrc 0 pwl(0 {vfirst-(start-period)*slope} {start-period+(conversions-1)*period} {vlast} {start+(conversions+2)*period} {vlast})

.include converter.sp

.control
set wr_singlescale
set wr_vecnames
save vinsrc clk rst d0 d1 d2 d3 d4 d5 xdut.tap5 xdut.tap21
* step ceiling as in the sndr bench
tran 1n 3.4u 0 2n
wrdata ramp.txt v(vinsrc) v(clk) v(rst) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xdut.tap5) v(xdut.tap21)
.endc
.end
