putfold fold_core held remainder and summing-node capacitance, inputs balanced

* bias and interpolator are simulated from their schematics and are not drawn with the core
.include $ROOT/cells/bias.sp
.include $ROOT/cells/interpolator.sp

* the preamplifier outputs rest near vdd - 0.24 V: 0.11 V on the common load and 0.13 V on each side
.param vcm={vdd-0.24}

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias pcas bias
vcm cm 0 {vcm}

xdut cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ ia ian ib ibn nbias pcas level vdd 0 fold_core

* summing nodes, each through a sense source, on the interpolator
via ia sa dc 0
vian ian san dc 0
vib ib sb dc 0
vibn ibn sbn dc 0
xsplit sa san sb sbn f0 f1 f2 f3 f4 f5 f6 f7 f0 f1 f2 f3 f4 f5 f6 f7 pcas vdd interpolator

* comparator inputs held at their track level
vfine f0 0 0.35
rf1 f1 f0 1
rf2 f2 f0 1
rf3 f3 f0 1
rf4 f4 f0 1
rf5 f5 f0 1
rf6 f6 f0 1
rf7 f7 f0 1

* ac probes, off until used
iprobea 0 ia dc 0 ac 0
iprobean 0 ian dc 0 ac 0
iprobeb 0 ib dc 0 ac 0
iprobebn 0 ibn dc 0 ac 0

.control
op
let held_ia = i(via)
let held_ian = i(vian)
let held_ib = i(vib)
let held_ibn = i(vibn)
let remainder_ua = 1e6 * held_ia
if held_ian lt held_ia
  let remainder_ua = 1e6 * held_ian
end
if held_ib*1e6 lt remainder_ua
  let remainder_ua = 1e6 * held_ib
end
if held_ibn*1e6 lt remainder_ua
  let remainder_ua = 1e6 * held_ibn
end
echo "remainder_ua = $&remainder_ua"
let level_v = v(level)
let node_v = v(ia)
echo "level_v = $&level_v"
echo "sum_level_v = $&node_v"

* the capacitance on each node's core side : the probe current less what
* the interpolator takes, at 10 MHz
set smallest = 1e6
set largest = 0
foreach node a an b bn
  alter iprobe$node ac = 1
  ac lin 1 1e7 1e7
  let cap = 1e15 * imag((1 - i(vi$node)) / v(i$node)) / (2 * pi * 1e7)
  echo "sum_cap_{$node}_ff = $&cap"
  if cap gt $largest
    set largest = "$&cap"
  end
  if cap lt $smallest
    set smallest = "$&cap"
  end
  alter iprobe$node ac = 0
end
let sum_cap_ff = $largest
let sum_cap_spread_ff = $largest - $smallest
echo "sum_cap_ff = $&sum_cap_ff"
echo "sum_cap_spread_ff = $&sum_cap_spread_ff"
.endc

.end
