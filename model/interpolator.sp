putfold model fit, interpolator weights into tracking comparators

.include $ROOT/cells/comparator.sp

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias pcas bias
vclk clk 0 0
xclock clk clki clkbi vdd 0 clock_driver

* each summing node carries the held remainder, less its share of the drawn differential current (uA)
vdrivea drivea 0 0
vdriveb driveb 0 0
bia 0 ia i = {remainder} - 0.5e-6 * v(drivea)
bian 0 ian i = {remainder} + 0.5e-6 * v(drivea)
bib 0 ib i = {remainder} - 0.5e-6 * v(driveb)
bibn 0 ibn i = {remainder} + 0.5e-6 * v(driveb)

xinterp ia ian ib ibn op0 op1 op2 op3 op4 op5 op6 op7 on0 on1 on2 on3 on4 on5 on6 on7 pcas vdd interpolator

* comparator inputs through zero-volt probes
vp0 op0 fp0 0
vn0 on0 fn0 0
xcmp0 fp0 fn0 clki clkbi q0 qb0 nbias vdd 0 comparator
vp1 op1 fp1 0
vn1 on1 fn1 0
xcmp1 fp1 fn1 clki clkbi q1 qb1 nbias vdd 0 comparator
vp2 op2 fp2 0
vn2 on2 fn2 0
xcmp2 fp2 fn2 clki clkbi q2 qb2 nbias vdd 0 comparator
vp3 op3 fp3 0
vn3 on3 fn3 0
xcmp3 fp3 fn3 clki clkbi q3 qb3 nbias vdd 0 comparator
vp4 op4 fp4 0
vn4 on4 fn4 0
xcmp4 fp4 fn4 clki clkbi q4 qb4 nbias vdd 0 comparator
vp5 op5 fp5 0
vn5 on5 fn5 0
xcmp5 fp5 fn5 clki clkbi q5 qb5 nbias vdd 0 comparator
vp6 op6 fp6 0
vn6 on6 fn6 0
xcmp6 fp6 fn6 clki clkbi q6 qb6 nbias vdd 0 comparator
vp7 op7 fp7 0
vn7 on7 fn7 0
xcmp7 fp7 fn7 clki clkbi q7 qb7 nbias vdd 0 comparator

.control
set wr_singlescale
set wr_vecnames
dc vdrivea -2 2 0.25
wrdata interpolator_a.txt i(vp0) i(vn0) i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3) i(vp4) i(vn4) i(vp5) i(vn5) i(vp6) i(vn6) i(vp7) i(vn7)
dc vdriveb -2 2 0.25
wrdata interpolator_b.txt i(vp0) i(vn0) i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3) i(vp4) i(vn4) i(vp5) i(vn5) i(vp6) i(vn6) i(vp7) i(vn7)
.endc
.end
