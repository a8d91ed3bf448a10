putfold preamplifier and folding pair, tanh scale at the input

.param tap=0.80

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias pcas bias

vin vinsrc 0 {tap}
rin vinsrc vin 200
vtap tap 0 {tap}

xpre vin tap op on nbias vdd 0 preamp
xidle tap tap idlep idlen nbias vdd 0 preamp

* summing nodes held at their working level, the other 25 pairs balanced
vsuma ia 0 {vdd-0.36}
vsuman ian 0 {vdd-0.36}
vsumb ib 0 {vdd-0.36}
vsumbn ibn 0 {vdd-0.36}
xfold idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen op on idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen ia ian ib ibn nbias pbias vdd 0 fold_core

.control
dc vin 0.60 1.00 0.5m
let pair = i(vsuma) - i(vsuman)
let slope = abs(deriv(pair))
let swing = (vecmax(pair) - vecmin(pair)) / 2
let tanh_scale_mv = 1e3 * swing / vecmax(slope)
echo "tanh_scale_mv = $&tanh_scale_mv"
.endc
.end
