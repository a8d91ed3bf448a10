* converter with its reference, clock, reset and the encoder through the co-simulation bridge
* the deck that includes this defines reft, period, start and the vin source (vinsrc)

vdd vdd 0 {vdd}
vref reftsrc 0 {reft}
rref reftsrc reft 100
rin vinsrc vin 200
vclk clk 0 pulse(0 {vdd} {start-period} 100p 100p {period/2-100p} {period})
vrst rst 0 pwl(0 0 {start-period*0.8} 0 {start-period*0.8+100p} {vdd})

xdut vin reft clk c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o clki vdd 0 putfold

ain [clki rst c0 c1 c2 c3 c4 c5 c6 c7 t1 t2 t3 t4 t5 t6 t7 u o] [dclk drst dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dt1 dt2 dt3 dt4 dt5 dt6 dt7 du do] tobits
* a comparator output's crossing of VDD/2 reaches the encoder 100 ps later; with 10 ps the sndr
* transient stopped 1.5 ns after a clock edge, as a comparator output crossed, with 'timestep too
* small, cause unrecorded' (design notes, Transients stopped at a comparator's crossing). The encoder
* takes the comparator outputs at the falling clock edge, 25 ns after the decision.
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
aencoder [dclk drst dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dt1 dt2 dt3 dt4 dt5 dt6 dt7 du do] [q0 q1 q2 q3 q4 q5] encoder
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder.vvp"]
aout [q0 q1 q2 q3 q4 q5] [d0 d1 d2 d3 d4 d5] tovolts
.model tovolts dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* the bridges and the encoder would otherwise force trtol down to 1 and triple the run time
.option xtrtol=7

* KLU gives the codes of Sparse 1.3 for a fifth less CPU, and passes an operating point and a decision
* at which Sparse stopped (design notes, converter transients stopped at decisions)
.option klu

* dynamic gmin stepping with a factor of 3 a step in place of its default 10. With 10 the sndr record at
* ss_cold on an earlier design found no operating point under KLU (gmin stepping, source stepping and
* the transient operating point all failed); with 3 it completes. It acts on the operating point only.
* A 1 pS shunt on every node also mended that operating point, but stopped the sndr transient with ff
* devices and wcs passives at a decision, under KLU and Sparse alike (design notes, Operating point of
* the sndr record at ss_cold).
.option gminfactor=3

* XSPICE holds each code model input to a quarter of its value or 0.1 V of movement per Newton
* iteration and counts each hold as non-convergence without naming a node. The bridge only samples
* these nodes, so the limit is lifted, and a stopped transient names its node, not 'cause unrecorded'.
.option convabsstep=10

* trapezoidal steps need about a fifth fewer Newton iterations here than gear for the same codes;
* the hold and sndr benches set gear after this include
.option method=trap
