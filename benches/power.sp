putfold power, 20 MS/s with a full-scale sine

.include $ROOT/cells/putfold.sp

.param reft=1.045
.param period=50n
.param start=100n

vin vinsrc 0 sin(0.80 0.151 2.34375e6 {start})

.include converter.sp

.control
save vdd vdd#branch vref#branch reftsrc
tran 1n 600n
let drawn = -(vdd#branch * v(vdd) + vref#branch * v(reftsrc))
meas tran mean_power avg drawn from=100n to=600n
let power = 1e3 * mean_power
echo "power_mw = $&power"
.endc
.end
