putfold folding-current bandwidth, stage by stage along the signal path

.include $ROOT/cells/putfold.sp

.param reft=1.045

vdd vdd 0 {vdd}
vref reftsrc 0 {reft}
rref reftsrc reft 100
vin vinsrc 0 dc 0.68 ac 1
rin vinsrc vin 200
vclk clk 0 0

xdut vin reft clk c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o clki vdd 0 putfold

* differential current into a fine comparator's inputs, off until the loop runs
icmp0p 0 xdut.fp0 dc 0 ac 0
icmp0n xdut.fn0 0 dc 0 ac 0
icmp2p 0 xdut.fp2 dc 0 ac 0
icmp2n xdut.fn2 0 dc 0 ac 0

ain [c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o] [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dt1 dt2 dt3 dt4 dt5 dt6 dt7 du do] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2}

.control
set wr_singlescale
set wr_vecnames

* path a: folder A crossing at 0.68 V, on preamplifier 7, which also drives coarse pair 1 and has the
* longest route to the core; fine comparator 0 takes IA and IAN alone
ac dec 40 1e5 1e10
let source = mag(v(vinsrc))
let node = mag(v(vin))
let pre = mag(v(xdut.op7) - v(xdut.on7))
let out = mag(v(xdut.xfine0.outp) - v(xdut.xfine0.outn))
wrdata bandwidth_a.txt source node pre out

* path b: equal-weight crossing of fine comparator 2 at 0.69 V, between preamplifiers 7 and 8
alter vin dc = 0.69
ac dec 40 1e5 1e10
let source = mag(v(vinsrc))
let node = mag(v(vin))
let pre = mag(v(xdut.op8) - v(xdut.on8))
let out = mag(v(xdut.xfine2.outp) - v(xdut.xfine2.outn))
wrdata bandwidth_b.txt source node pre out

* each comparator's transimpedance loop at its crossing, driven by a differential input current
* The split's current reaches the transimpedance output through the same loop, so the chain's
* output over this response is the split's own current.
alter vin ac = 0
alter icmp2p ac = 1
alter icmp2n ac = 1
ac dec 40 1e5 1e10
let loop = mag(v(xdut.xfine2.outp) - v(xdut.xfine2.outn))
wrdata bandwidth_loop_b.txt loop

alter vin dc = 0.68
alter icmp2p ac = 0
alter icmp2n ac = 0
alter icmp0p ac = 1
alter icmp0n ac = 1
ac dec 40 1e5 1e10
let loop = mag(v(xdut.xfine0.outp) - v(xdut.xfine0.outn))
wrdata bandwidth_loop_a.txt loop
.endc
.end
