putfold static transitions, dc sweep with the comparators tracking, and their clocked offsets

.include $ROOT/cells/putfold.sp

.param reft=1.045

vdd vdd 0 {vdd}
vref reftsrc 0 {reft}
rref reftsrc reft 100
vin vinsrc 0 0.8
rin vinsrc vin 200
vclk clk 0 dc 0 pulse(0 {vdd} 99.95n 100p 100p 24.9n 50n)

xdut vin reft clk c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o clki vdd 0 putfold

* encoder inputs, loaded as in the converter
ain [c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o] [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dt1 dt2 dt3 dt4 dt5 dt6 dt7 du do] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the bridges would otherwise force trtol down to 1 in the clocked run
.option xtrtol=7

* offset drive at every comparator input, in uA: half is added to INP and half drawn from INN
* The sum of a comparator's two input currents is the same at every input level (each folder's two
* summing nodes, and each coarse pair's two outputs, carry a fixed total), so a drive that balances
* the inputs at 0.80 V leaves both at exactly the currents of the comparator's own crossing. An
* injection that only adds current lifted the input common mode by up to 2.5 uA and moved the latch's
* track level by 40 to 125 mV (design notes, clocked offset read off its own crossing).
vsweep sweep 0 0
* vshift moves the whole staircase by a quarter step for the one retry below
vshift stair stairgrid dc 0
* 12 steps of 0.1 uA from -0.55 to 0.55 uA about each balance. The clocked flips of 816
* comparators (48 runs over the corners, the crossed cases and mismatch samples) lay within
* -0.30 to 0.30 uA; a flip outside the staircase fails the bench.
vstair stairgrid 0 dc 0 pwl(0 -0.55 105n -0.55 106n -0.45 155n -0.45 156n -0.35 205n -0.35 206n -0.25 255n -0.25
+ 256n -0.15 305n -0.15 306n -0.05 355n -0.05 356n 0.05 405n 0.05 406n 0.15 455n 0.15
+ 456n 0.25 505n 0.25 506n 0.35 555n 0.35 556n 0.45 605n 0.45 606n 0.55)
.subckt inject inp inn sweep stair
voffset offset 0 0
bp 0 inp i = 0.5e-6 * (v(sweep) + v(stair) + v(offset))
bn inn 0 i = 0.5e-6 * (v(sweep) + v(stair) + v(offset))
.ends inject
xinjfine0 xdut.fp0 xdut.fn0 sweep stair inject
xinjfine1 xdut.fp1 xdut.fn1 sweep stair inject
xinjfine2 xdut.fp2 xdut.fn2 sweep stair inject
xinjfine3 xdut.fp3 xdut.fn3 sweep stair inject
xinjfine4 xdut.fp4 xdut.fn4 sweep stair inject
xinjfine5 xdut.fp5 xdut.fn5 sweep stair inject
xinjfine6 xdut.fp6 xdut.fn6 sweep stair inject
xinjfine7 xdut.fp7 xdut.fn7 sweep stair inject
xinjcoarse1 xdut.kp1 xdut.kn1 sweep stair inject
xinjcoarse2 xdut.kp2 xdut.kn2 sweep stair inject
xinjcoarse3 xdut.kp3 xdut.kn3 sweep stair inject
xinjcoarse4 xdut.kp4 xdut.kn4 sweep stair inject
xinjcoarse5 xdut.kp5 xdut.kn5 sweep stair inject
xinjcoarse6 xdut.kp6 xdut.kn6 sweep stair inject
xinjcoarse7 xdut.kp7 xdut.kn7 sweep stair inject
xinjunder xdut.un xdut.up sweep stair inject
xinjover xdut.ovp xdut.ovn sweep stair inject

.control
set wr_singlescale
set wr_vecnames
op

* track transfer along the input
dc vin 0.62 0.98 0.25m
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

* track balance of every comparator in drive, at mid scale
* The balance is the rising crossing of outp - outn along the drive. Far out on either side the
* drive starves the input it draws from, and the outputs fold back across each other there. The
* range comparators take two coarse pairs and need 7.1 uA at ff_hot. A comparator that
* never balances within 12 uA fails its meas, which voids the run.
alter vin dc = 0.80
dc vsweep -12 12 0.25
meas dc balfine0 when v(xdut.xfine0.outp)=v(xdut.xfine0.outn) rise=1
meas dc balfine1 when v(xdut.xfine1.outp)=v(xdut.xfine1.outn) rise=1
meas dc balfine2 when v(xdut.xfine2.outp)=v(xdut.xfine2.outn) rise=1
meas dc balfine3 when v(xdut.xfine3.outp)=v(xdut.xfine3.outn) rise=1
meas dc balfine4 when v(xdut.xfine4.outp)=v(xdut.xfine4.outn) rise=1
meas dc balfine5 when v(xdut.xfine5.outp)=v(xdut.xfine5.outn) rise=1
meas dc balfine6 when v(xdut.xfine6.outp)=v(xdut.xfine6.outn) rise=1
meas dc balfine7 when v(xdut.xfine7.outp)=v(xdut.xfine7.outn) rise=1
meas dc balcoarse1 when v(xdut.xcoarsecmp1.outp)=v(xdut.xcoarsecmp1.outn) rise=1
meas dc balcoarse2 when v(xdut.xcoarsecmp2.outp)=v(xdut.xcoarsecmp2.outn) rise=1
meas dc balcoarse3 when v(xdut.xcoarsecmp3.outp)=v(xdut.xcoarsecmp3.outn) rise=1
meas dc balcoarse4 when v(xdut.xcoarsecmp4.outp)=v(xdut.xcoarsecmp4.outn) rise=1
meas dc balcoarse5 when v(xdut.xcoarsecmp5.outp)=v(xdut.xcoarsecmp5.outn) rise=1
meas dc balcoarse6 when v(xdut.xcoarsecmp6.outp)=v(xdut.xcoarsecmp6.outn) rise=1
meas dc balcoarse7 when v(xdut.xcoarsecmp7.outp)=v(xdut.xcoarsecmp7.outn) rise=1
meas dc balunder when v(xdut.xundercmp.outp)=v(xdut.xundercmp.outn) rise=1
meas dc balover when v(xdut.xovercmp.outp)=v(xdut.xovercmp.outn) rise=1
alter vsweep dc = 0
alter @v.xinjfine0.voffset[dc] = balfine0
alter @v.xinjfine1.voffset[dc] = balfine1
alter @v.xinjfine2.voffset[dc] = balfine2
alter @v.xinjfine3.voffset[dc] = balfine3
alter @v.xinjfine4.voffset[dc] = balfine4
alter @v.xinjfine5.voffset[dc] = balfine5
alter @v.xinjfine6.voffset[dc] = balfine6
alter @v.xinjfine7.voffset[dc] = balfine7
alter @v.xinjcoarse1.voffset[dc] = balcoarse1
alter @v.xinjcoarse2.voffset[dc] = balcoarse2
alter @v.xinjcoarse3.voffset[dc] = balcoarse3
alter @v.xinjcoarse4.voffset[dc] = balcoarse4
alter @v.xinjcoarse5.voffset[dc] = balcoarse5
alter @v.xinjcoarse6.voffset[dc] = balcoarse6
alter @v.xinjcoarse7.voffset[dc] = balcoarse7
alter @v.xinjunder.voffset[dc] = balunder
alter @v.xinjover.voffset[dc] = balover

* clocked decisions on a staircase of 0.1 uA a cycle about each balance
* The steps sit half a step off the balance, so no decision is asked of a latch with exactly
* nothing at its inputs, which leaves it metastable and stops the run.
tran 1n 0.68u
* A comparator whose clocked offset lands on a step is still left metastable, and the run
* stops at that edge. It is run once more with every step a quarter step higher; the record
* carries v(stair), so the offsets are read on the steps that were really applied.
let stopped = time[length(time) - 1]
if stopped < 0.679u
  echo clocked run stopped early, run again with the staircase a quarter step higher
  alter vshift dc = 0.025
  tran 1n 0.68u
end
* a stop that the shift does not clear comes from the time step, not from one balance, so the
* last try keeps the shift and tightens reltol, which steps through the decision
let stopped = time[length(time) - 1]
if stopped < 0.679u
  echo clocked run stopped again, run once more at reltol 1e-4
  option reltol=1e-4
  tran 1n 0.68u
end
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
wrdata clocked.txt v(clk) v(stair) fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 under over
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(u) v(o)
.endc
.end
