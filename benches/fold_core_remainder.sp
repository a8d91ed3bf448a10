putfold fold_core held remainder and summing-node capacitance, inputs balanced

* bias is simulated from its schematic and is not drawn with the core
.include $ROOT/cells/bias.sp

* the preamplifier outputs rest near vdd - 0.24 V: 0.11 V on the common load and 0.13 V on each side
.param vcm={vdd-0.24}

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias pcas bias
vcm cm 0 {vcm}

xdut cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ ia ian ib ibn nbias vdd 0 fold_core

* summing nodes held where the interpolator's cascodes keep them, at the bias's level
elevel level 0 xbias.sumlevel 0 1
via ia level dc 0 ac 0
vian ian level dc 0 ac 0
vib ib level dc 0 ac 0
vibn ibn level dc 0 ac 0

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

* node capacitance from each source's admittance at 10 MHz, the largest of the four
set largest = 0
foreach node via vian vib vibn
  alter $node ac = 1
  ac lin 1 1e7 1e7
  let cap = -1e15 * imag(i($node)) / (2 * pi * 1e7)
  if cap gt $largest
    set largest = "$&cap"
  end
  alter $node ac = 0
end
echo "sum_cap_ff = $largest"
.endc

.end
