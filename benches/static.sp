putfold static transitions, dc sweep with the comparators tracking

.include $ROOT/cells/putfold.sp

.param reft=1.045

vdd vdd 0 {vdd}
vref reftsrc 0 {reft}
rref reftsrc reft 100
vin vinsrc 0 0.8
rin vinsrc vin 200
vclk clk 0 0

xdut vin reft clk c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o clki vdd 0 putfold

* encoder inputs, loaded as in the converter
ain [c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o] [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dt1 dt2 dt3 dt4 dt5 dt6 dt7 du do] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2}

.control
set wr_singlescale
set wr_vecnames
op
dc vin 0.62 0.98 0.25m
* track outputs of every comparator, positive when its Q would be high
let fine0 = v(xdut.xfine0.outp) - v(xdut.xfine0.outn)
let fine1 = v(xdut.xfine1.outp) - v(xdut.xfine1.outn)
let fine2 = v(xdut.xfine2.outp) - v(xdut.xfine2.outn)
let fine3 = v(xdut.xfine3.outp) - v(xdut.xfine3.outn)
let fine4 = v(xdut.xfine4.outp) - v(xdut.xfine4.outn)
let fine5 = v(xdut.xfine5.outp) - v(xdut.xfine5.outn)
let fine6 = v(xdut.xfine6.outp) - v(xdut.xfine6.outn)
let fine7 = v(xdut.xfine7.outp) - v(xdut.xfine7.outn)
let coarse1 = v(xdut.xcoarsecmp1.outp) - v(xdut.xcoarsecmp1.outn)
let coarse2 = v(xdut.xcoarsecmp2.outp) - v(xdut.xcoarsecmp2.outn)
let coarse3 = v(xdut.xcoarsecmp3.outp) - v(xdut.xcoarsecmp3.outn)
let coarse4 = v(xdut.xcoarsecmp4.outp) - v(xdut.xcoarsecmp4.outn)
let coarse5 = v(xdut.xcoarsecmp5.outp) - v(xdut.xcoarsecmp5.outn)
let coarse6 = v(xdut.xcoarsecmp6.outp) - v(xdut.xcoarsecmp6.outn)
let coarse7 = v(xdut.xcoarsecmp7.outp) - v(xdut.xcoarsecmp7.outn)
let under = v(xdut.xundercmp.outp) - v(xdut.xundercmp.outn)
let over = v(xdut.xovercmp.outp) - v(xdut.xovercmp.outn)
let bottom = v(xdut.tap5)
let top = v(xdut.tap21)
wrdata static.txt fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 under over bottom top
.endc
.end
