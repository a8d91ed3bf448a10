putfold stability, loop gain of the comparators' transimpedance stages in their differential and common modes

.param remainder=20u

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias pcas bias
vclk clk 0 0
vclkb clkb 0 {vdd}

* comparator with each stage's loop opened between its input node and its gain device's gate
* The loop gain is found by voltage and current injection at that point (Tian's method), so
* both sides keep their own load and no replica is needed.
.subckt probed INP INN CLK CLKB NBIAS VDD VSS
vnamep INP sensep 0
vnamen INN sensen 0
vprobep sensep gatep dc 0 ac 0
vproben sensen gaten dc 0 ac 0
iprobep 0 sensep dc 0 ac 0
iproben 0 sensen dc 0 ac 0
xstagep gatep outn sensep tail NBIAS VDD VSS transimpedance
xstagen gaten outp sensen tail NBIAS VDD VSS transimpedance
xlatch outp outn CLK CLKB q qb VDD VSS latch
.ends probed

.subckt probedcoarse INP INN CLK CLKB NBIAS VDD VSS pairs=1
vnamep INP sensep 0
vnamen INN sensen 0
vprobep sensep gatep dc 0 ac 0
vproben sensen gaten dc 0 ac 0
iprobep 0 sensep dc 0 ac 0
iproben 0 sensen dc 0 ac 0
xstagep gatep outn sensep tail NBIAS VDD VSS coarse_transimpedance pairs={pairs}
xstagen gaten outp sensen tail NBIAS VDD VSS coarse_transimpedance pairs={pairs}
xlatch outp outn CLK CLKB q qb VDD VSS coarse_latch
.ends probedcoarse

* fine comparators on the split cascodes at the equal-weight crossing
* Every summing node carries the held remainder and its own capacitance. All eight comparators
* are present so that each node sees its real split, and fine comparator 2 is probed.
isumia vdd ia {remainder}
isumian vdd ian {remainder}
isumib vdd ib {remainder}
isumibn vdd ibn {remainder}
xcapia ia 0 cap_cmim w=17u l=17u
xcapian ian 0 cap_cmim w=17u l=17u
xcapib ib 0 cap_cmim w=17u l=17u
xcapibn ibn 0 cap_cmim w=17u l=17u
xinterp ia ian ib ibn fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 pcas vdd interpolator
xfine0 fp0 fn0 clk clkb nbias vdd 0 probed
xfine1 fp1 fn1 clk clkb nbias vdd 0 probed
xfine2 fp2 fn2 clk clkb nbias vdd 0 probed
xfine3 fp3 fn3 clk clkb nbias vdd 0 probed
xfine4 fp4 fn4 clk clkb nbias vdd 0 probed
xfine5 fp5 fn5 clk clkb nbias vdd 0 probed
xfine6 fp6 fn6 clk clkb nbias vdd 0 probed
xfine7 fp7 fn7 clk clkb nbias vdd 0 probed

* wire from the interpolator to each fine comparator beside it, 20 um
xwfp2 fp2 0 cap_cmim w=1.63u l=1.63u
xwfn2 fn2 0 cap_cmim w=1.63u l=1.63u

* coarse comparator on a coarse pair held at its crossing, 50 um of wire
vpre pre 0 {vdd-0.2}
xsource pre pre kp kn nbias pbias pcas vdd 0 coarse_pair
xwkp kp 0 cap_cmim w=2.58u l=2.58u
xwkn kn 0 cap_cmim w=2.58u l=2.58u
xcoarse kp kn clk clkb nbias vdd 0 probedcoarse

* range comparator on two coarse pairs held at their crossing
xlower pre pre up un nbias pbias pcas vdd 0 coarse_pair
xupper pre pre up un nbias pbias pcas vdd 0 coarse_pair
xwup up 0 cap_cmim w=2.58u l=2.58u
xwun un 0 cap_cmim w=2.58u l=2.58u
xrange up un clk clkb nbias vdd 0 probedcoarse pairs=2

.control
* Tian's loop gain in one mode: run 1 injects voltage and run 2 current, on both sides at once,
* in phase for the common mode and in antiphase for the differential mode. Run 2 of the
* differential mode is the closed loop driven by its input current, so it also gives the
* transimpedance response: its natural frequency where the phase has fallen by 90 degrees, and
* its damping as the dc transimpedance over twice the transimpedance there.
let results = vector(24)
let slot = 0
foreach cmp xfine2 xcoarse xrange
  foreach turn 180 0
    alter @i.{$cmp}.iprobep[acmag] = 0
    alter @i.{$cmp}.iproben[acmag] = 0
    alter @v.{$cmp}.vprobep[acmag] = 1
    alter @v.{$cmp}.vproben[acmag] = 1
    alter @v.{$cmp}.vproben[acphase] = $turn
    ac dec 40 1e5 3e10
    set voltage = $curplot
    let turned = exp(j(pi * $turn / 180))
    let vone = (v({$cmp}.sensep) + v({$cmp}.sensen) * turned) / 2
    let ione = (i(v.{$cmp}.vprobep) + i(v.{$cmp}.vproben) * turned) / 2
    alter @v.{$cmp}.vprobep[acmag] = 0
    alter @v.{$cmp}.vproben[acmag] = 0
    alter @i.{$cmp}.iprobep[acmag] = 1
    alter @i.{$cmp}.iproben[acmag] = 1
    alter @i.{$cmp}.iproben[acphase] = $turn
    ac dec 40 1e5 3e10
    set current = $curplot
    let turned = exp(j(pi * $turn / 180))
    let vtwo = (v({$cmp}.sensep) + v({$cmp}.sensen) * turned) / 2
    let itwo = (i(v.{$cmp}.vprobep) + i(v.{$cmp}.vproben) * turned) / 2
    let loop = -1 / (1 - 1 / (2 * ({$voltage}.ione * vtwo - {$voltage}.vone * itwo) + {$voltage}.vone + itwo))
    let gain = db(loop)
    let phase = 180 / pi * cph(loop)
    let crossing = -180
    meas ac crossing find phase when gain = 0 fall = 1
    * the transimpedance response exists only in the differential mode; in the common mode the
    * differential output is numerical noise, so its measures are not asked for there
    if $turn = 180
      let response = (v({$cmp}.outp) - v({$cmp}.outn)) / 2
      let lag = 180 / pi * (cph(response[0]) - cph(response))
      let size = mag(response)
      let natural = 0
      let peak = 1e12
      meas ac natural when lag = 90 rise = 1
      meas ac peak find size when lag = 90 rise = 1
      let edge = size[0] / sqrt(2)
      let corner = 0
      meas ac corner when size = edge fall = 1
    end
    setplot const
    let results[slot] = 180 + {$current}.crossing
    if $turn = 180
      let results[slot + 1] = 1e-6 * {$current}.natural
      let results[slot + 2] = {$current}.size[0] / (2 * {$current}.peak)
      let results[slot + 3] = 1e-6 * {$current}.corner
    end
    let slot = slot + 4
    setplot $current
  end
  alter @i.{$cmp}.iprobep[acmag] = 0
  alter @i.{$cmp}.iproben[acmag] = 0
  alter @i.{$cmp}.iproben[acphase] = 0
  alter @v.{$cmp}.vproben[acphase] = 0
end
setplot const
let fine_dm_pm_deg = results[0]
let fine_fn_mhz = results[1]
let fine_damping = results[2]
let fine_bw_mhz = results[3]
let fine_cm_pm_deg = results[4]
let coarse_dm_pm_deg = results[8]
let coarse_fn_mhz = results[9]
let coarse_damping = results[10]
let coarse_bw_mhz = results[11]
let coarse_cm_pm_deg = results[12]
let range_dm_pm_deg = results[16]
let range_fn_mhz = results[17]
let range_damping = results[18]
let range_bw_mhz = results[19]
let range_cm_pm_deg = results[20]
let phase_margin_deg = min(min(min(results[0], results[4]), min(results[8], results[12])), min(results[16], results[20]))
echo "fine_dm_pm_deg = $&fine_dm_pm_deg"
echo "fine_cm_pm_deg = $&fine_cm_pm_deg"
echo "fine_fn_mhz = $&fine_fn_mhz"
echo "fine_damping = $&fine_damping"
echo "fine_bw_mhz = $&fine_bw_mhz"
echo "coarse_dm_pm_deg = $&coarse_dm_pm_deg"
echo "coarse_cm_pm_deg = $&coarse_cm_pm_deg"
echo "coarse_fn_mhz = $&coarse_fn_mhz"
echo "coarse_damping = $&coarse_damping"
echo "coarse_bw_mhz = $&coarse_bw_mhz"
echo "range_dm_pm_deg = $&range_dm_pm_deg"
echo "range_cm_pm_deg = $&range_cm_pm_deg"
echo "range_fn_mhz = $&range_fn_mhz"
echo "range_damping = $&range_damping"
echo "range_bw_mhz = $&range_bw_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
