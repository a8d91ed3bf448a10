putfold preamplifier and folding pair, tanh scale and switching range at the input

.param tap=0.80

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias pcas bias

* input and ladder taps, 20 mV apart with the pair under test on the 0.80 V tap
vin vinsrc 0 {tap}
rin vinsrc vin 200
vtap0 tap0 0 {tap-0.26}
vtap1 tap1 0 {tap-0.24}
vtap2 tap2 0 {tap-0.22}
vtap3 tap3 0 {tap-0.20}
vtap4 tap4 0 {tap-0.18}
vtap5 tap5 0 {tap-0.16}
vtap6 tap6 0 {tap-0.14}
vtap7 tap7 0 {tap-0.12}
vtap8 tap8 0 {tap-0.10}
vtap9 tap9 0 {tap-0.08}
vtap10 tap10 0 {tap-0.06}
vtap11 tap11 0 {tap-0.04}
vtap12 tap12 0 {tap-0.02}
vtap13 tap13 0 {tap+0.00}
vtap14 tap14 0 {tap+0.02}
vtap15 tap15 0 {tap+0.04}
vtap16 tap16 0 {tap+0.06}
vtap17 tap17 0 {tap+0.08}
vtap18 tap18 0 {tap+0.10}
vtap19 tap19 0 {tap+0.12}
vtap20 tap20 0 {tap+0.14}
vtap21 tap21 0 {tap+0.16}
vtap22 tap22 0 {tap+0.18}
vtap23 tap23 0 {tap+0.20}
vtap24 tap24 0 {tap+0.22}
vtap25 tap25 0 {tap+0.24}

* all 26 preamplifiers, so the averaging network sees real neighbours
xpre0 vin tap0 op0 on0 nbias vdd 0 preamp
xpre1 vin tap1 op1 on1 nbias vdd 0 preamp
xpre2 vin tap2 op2 on2 nbias vdd 0 preamp
xpre3 vin tap3 op3 on3 nbias vdd 0 preamp
xpre4 vin tap4 op4 on4 nbias vdd 0 preamp
xpre5 vin tap5 op5 on5 nbias vdd 0 preamp
xpre6 vin tap6 op6 on6 nbias vdd 0 preamp
xpre7 vin tap7 op7 on7 nbias vdd 0 preamp
xpre8 vin tap8 op8 on8 nbias vdd 0 preamp
xpre9 vin tap9 op9 on9 nbias vdd 0 preamp
xpre10 vin tap10 op10 on10 nbias vdd 0 preamp
xpre11 vin tap11 op11 on11 nbias vdd 0 preamp
xpre12 vin tap12 op12 on12 nbias vdd 0 preamp
xpre13 vin tap13 op13 on13 nbias vdd 0 preamp
xpre14 vin tap14 op14 on14 nbias vdd 0 preamp
xpre15 vin tap15 op15 on15 nbias vdd 0 preamp
xpre16 vin tap16 op16 on16 nbias vdd 0 preamp
xpre17 vin tap17 op17 on17 nbias vdd 0 preamp
xpre18 vin tap18 op18 on18 nbias vdd 0 preamp
xpre19 vin tap19 op19 on19 nbias vdd 0 preamp
xpre20 vin tap20 op20 on20 nbias vdd 0 preamp
xpre21 vin tap21 op21 on21 nbias vdd 0 preamp
xpre22 vin tap22 op22 on22 nbias vdd 0 preamp
xpre23 vin tap23 op23 on23 nbias vdd 0 preamp
xpre24 vin tap24 op24 on24 nbias vdd 0 preamp
xpre25 vin tap25 op25 on25 nbias vdd 0 preamp
xavg op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23 op24 on24 op25 on25 0 averaging

* the pair under test on the 0.80 V preamplifier, the other 25 balanced by an idle one
xidle tap13 tap13 idlep idlen nbias vdd 0 preamp
xfold idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen op13 on13 idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen idlep idlen ia ian ib ibn nbias pcas replica vdd 0 fold_core

* the coarse pair that the same preamplifier drives in the converter, into a comparator's input level
xcoarse op13 on13 kp kn nbias pbias pcas vdd 0 coarse_pair
vcoarsep kp 0 0.36
vcoarsen kn 0 0.36

* summing nodes held at the level that the bias sets for the interpolator's cascodes
elevel level 0 xbias.sumlevel 0 1
vsuma ia level 0
vsuman ian level 0
vsumb ib level 0
vsumbn ibn level 0

.control
dc vin 0.60 1.00 0.25m
let pair = i(vsuma) - i(vsuman)
let remainder = (i(vsuma) + i(vsuman)) / 2
let coarse = i(vcoarsep) - i(vcoarsen)
let coarse_dc = (i(vcoarsep) + i(vcoarsen)) / 2
set wr_singlescale
set wr_vecnames
wrdata scale.txt pair remainder coarse coarse_dc
let slope = abs(deriv(pair))
let swing = (vecmax(pair) - vecmin(pair)) / 2
let tanh_scale_mv = 1e3 * swing / vecmax(slope)
echo "tanh_scale_mv = $&tanh_scale_mv"

* share of the tail on one side, taken from the fully switched ends of the sweep
let share = (pair - vecmin(pair)) / (2 * swing)
meas dc low when share = 0.05 cross=1
meas dc high when share = 0.95 cross=1
let switching_range_mv = 1e3 * abs(high - low)
echo "switching_range_mv = $&switching_range_mv"
.endc
.end
