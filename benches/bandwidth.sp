putfold folding-current bandwidth, VIN through 200 ohm to a fine comparator input

.include $ROOT/cells/putfold.sp

.param reft=1.045

vdd vdd 0 {vdd}
vref reftsrc 0 {reft}
rref reftsrc reft 100
vin vinsrc 0 dc 0.80 ac 1
rin vinsrc vin 200
vclk clk 0 0

xdut vin reft clk c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o clki vdd 0 putfold

* ac probes for the stage poles, off until used
iprobevin 0 vin dc 0 ac 0
iprobeout 0 xdut.op13 dc 0 ac 0
iprobesum 0 xdut.ia dc 0 ac 0
iprobecmp 0 xdut.fp0 dc 0 ac 0

ain [c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o] [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dt1 dt2 dt3 dt4 dt5 dt6 dt7 du do] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2}

.control
* mid scale, where fine comparator 0 crosses, read at its transimpedance outputs, which the latch decides on
ac dec 40 1e5 1e10
let middle = db(v(xdut.xfine0.outp) - v(xdut.xfine0.outn))
let target = middle[0] - 3
meas ac mid_bw_hz when middle = $&target fall=1
set middle_hz = "$&mid_bw_hz"

* bottom of the range, where fine comparator 1 crosses in fold 0
alter vin dc = 0.645
ac dec 40 1e5 1e10
let low = db(v(xdut.xfine1.outp) - v(xdut.xfine1.outn))
let target = low[0] - 3
meas ac low_bw_hz when low = $&target fall=1
set low_hz = "$&low_bw_hz"

let fold_bw_mhz = 1e-6 * $middle_hz
if $low_hz lt $middle_hz
  let fold_bw_mhz = 1e-6 * $low_hz
end
echo "fold_bw_mhz = $&fold_bw_mhz"

* stage poles at mid scale, each node's own resistance and capacitance from its admittance at 10 MHz
alter vin dc = 0.80
alter vin ac = 0
alter iprobevin ac = 1
ac lin 1 1e7 1e7
let y = 1 / v(vin)
let vin_cap_ff = 1e15 * imag(y) / (2 * pi * 1e7)
let vin_pole_mhz = 1e-6 * real(y) / (2 * pi * 1e-15 * vin_cap_ff)
echo "vin_pole_mhz = $&vin_pole_mhz"
echo "vin_cap_ff = $&vin_cap_ff"

alter iprobevin ac = 0
alter iprobeout ac = 1
ac lin 1 1e7 1e7
let y = 1 / v(xdut.op13)
let preamp_cap_ff = 1e15 * imag(y) / (2 * pi * 1e7)
let preamp_pole_mhz = 1e-6 * real(y) / (2 * pi * 1e-15 * preamp_cap_ff)
echo "preamp_pole_mhz = $&preamp_pole_mhz"
echo "preamp_cap_ff = $&preamp_cap_ff"

alter iprobeout ac = 0
alter iprobesum ac = 1
ac lin 1 1e7 1e7
let y = 1 / v(xdut.ia)
let sum_cap_ff = 1e15 * imag(y) / (2 * pi * 1e7)
let sum_pole_mhz = 1e-6 * real(y) / (2 * pi * 1e-15 * sum_cap_ff)
echo "sum_pole_mhz = $&sum_pole_mhz"
echo "sum_cap_ff = $&sum_cap_ff"

alter iprobesum ac = 0
alter iprobecmp ac = 1
ac lin 1 1e7 1e7
let y = 1 / v(xdut.fp0)
let cmp_cap_ff = 1e15 * imag(y) / (2 * pi * 1e7)
let cmp_pole_mhz = 1e-6 * real(y) / (2 * pi * 1e-15 * cmp_cap_ff)
echo "cmp_pole_mhz = $&cmp_pole_mhz"
echo "cmp_cap_ff = $&cmp_cap_ff"
.endc
.end
