putfold model fit, input-referred noise of the folding chain at a fine comparator's crossing

.include $ROOT/cells/putfold.sp

.param reft=1.045

vdd vdd 0 {vdd}
vref reftsrc 0 {reft}
rref reftsrc reft 100
vin vinsrc 0 dc 0.80 ac 1
rin vinsrc vin 200
vclk clk 0 0

xdut vin reft clk c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o clki vdd 0 putfold

* mid scale, where fine comparator 0 crosses, read at its transimpedance outputs
.control
ac lin 1 1e5 1e5
let gain = abs(v(xdut.xfine0.outp) - v(xdut.xfine0.outn))
let chain_gain = gain
set chain_gain = "$&chain_gain"
noise v(xdut.xfine0.outp, xdut.xfine0.outn) vin dec 20 1e4 2e10
setplot noise2
let output_uvrms = 1e6 * onoise_total
let noise_uvrms = 1e6 * onoise_total / $chain_gain
echo "output_noise_uvrms = $&output_uvrms"
echo "chain_gain = $chain_gain"
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
