putfold stability, loop gain of the four summing-node boosters, each loop broken at its booster's input

.include $ROOT/cells/bias.sp
.include $ROOT/cells/fold_core.sp
.include $ROOT/cells/booster.sp
.include $ROOT/cells/interpolator.sp
.include $ROOT/cells/transimpedance.sp
.include $ROOT/cells/latch.sp
.include $ROOT/cells/clock_driver.sp
.include $ROOT/cells/comparator.sp

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias pcas bias

* core with its inputs balanced, as at a crossing
vcm cm 0 {vdd-0.24}
xfold cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ ia ian ib ibn nbias pcas level vdd 0 fold_core

* boosters, each fed from its summing node through a loop break
* The input gate, a few femtofarads, is left off the node side; the node keeps every other load.
xboosta ina level ga nbias pcas vdd 0 booster
xboostan inan level gan nbias pcas vdd 0 booster
xboostb inb level gb nbias pcas vdd 0 booster
xboostbn inbn level gbn nbias pcas vdd 0 booster

* split and the fine comparators it drives, clock held in track
xinterp ia ian ib ibn fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ga gan gb gbn vdd interpolator
vclk clk 0 0
xclock clk clki clkbi vdd 0 clock_driver
xfine0 fp0 fn0 clki clkbi c0 cb0 nbias vdd 0 comparator
xfine1 fp1 fn1 clki clkbi c1 cb1 nbias vdd 0 comparator
xfine2 fp2 fn2 clki clkbi c2 cb2 nbias vdd 0 comparator
xfine3 fp3 fn3 clki clkbi c3 cb3 nbias vdd 0 comparator
xfine4 fp4 fn4 clki clkbi c4 cb4 nbias vdd 0 comparator
xfine5 fp5 fn5 clki clkbi c5 cb5 nbias vdd 0 comparator
xfine6 fp6 fn6 clki clkbi c6 cb6 nbias vdd 0 comparator
xfine7 fp7 fn7 clki clkbi c7 cb7 nbias vdd 0 comparator
xwfp0 fp0 0 cap_cmim w=3.65u l=3.65u
xwfn0 fn0 0 cap_cmim w=3.65u l=3.65u
xwfp1 fp1 0 cap_cmim w=3.65u l=3.65u
xwfn1 fn1 0 cap_cmim w=3.65u l=3.65u
xwfp2 fp2 0 cap_cmim w=3.65u l=3.65u
xwfn2 fn2 0 cap_cmim w=3.65u l=3.65u
xwfp3 fp3 0 cap_cmim w=3.65u l=3.65u
xwfn3 fn3 0 cap_cmim w=3.65u l=3.65u
xwfp4 fp4 0 cap_cmim w=3.65u l=3.65u
xwfn4 fn4 0 cap_cmim w=3.65u l=3.65u
xwfp5 fp5 0 cap_cmim w=3.65u l=3.65u
xwfn5 fn5 0 cap_cmim w=3.65u l=3.65u
xwfp6 fp6 0 cap_cmim w=3.65u l=3.65u
xwfn6 fn6 0 cap_cmim w=3.65u l=3.65u
xwfp7 fp7 0 cap_cmim w=3.65u l=3.65u
xwfn7 fn7 0 cap_cmim w=3.65u l=3.65u

* loop breaks, closed at dc by the inductors
lbreaka ia ina 1
lbreakan ian inan 1
lbreakb ib inb 1
lbreakbn ibn inbn 1
cbiga ina aca 1
cbigan inan acan 1
cbigb inb acb 1
cbigbn inbn acbn 1
vaca aca 0 dc 0 ac 0
vacan acan 0 dc 0 ac 0
vacb acb 0 dc 0 ac 0
vacbn acbn 0 dc 0 ac 0

.control
op
set lowest = 360
foreach node a an b bn
  alter vac$node acmag = 1
  ac dec 50 1e5 2e10
  let gain = db(-v(i$node)/v(in$node))
  let phase = 180/pi*cph(-v(i$node)/v(in$node))
  meas ac crossing_hz when gain=0 fall=1
  meas ac crossing_phase find phase when gain=0 fall=1
  let margin = 180 + crossing_phase
  let crossing_mhz = 1e-6 * crossing_hz
  echo "phase_margin_{$node}_deg = $&margin"
  echo "crossing_{$node}_mhz = $&crossing_mhz"
  if margin lt $lowest
    set lowest = "$&margin"
  end
  alter vac$node acmag = 0
end
let phase_margin_deg = $lowest
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
