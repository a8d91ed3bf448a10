putfold sndr, coherent 128-point record at -0.5 dBFS

.include $ROOT/cells/putfold.sp

.param reft=1.045
.param period=50n
.param start=100n
.param fin=2.34375e6
.param amplitude=0.151
.param centre=0.8025

* The converter samples its input a few ns before each clock edge, so the sine runs from time zero,
* well ahead of the first sampling edge; the record stays coherent.
vin vinsrc 0 sin({centre} {amplitude} {fin} 0)

.include converter.sp

* gear steps: on trapezoidal steps the record stopped with 'timestep too small, cause unrecorded' at
* ff_hot at a rising clock edge (2.65 us), and in two crossed cases 1.5 ns after one; gear steps
* carried all three decks past their stops, for about a quarter more CPU (design notes, Transients
* stopped at a comparator's crossing)
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save vinsrc clk rst d0 d1 d2 d3 d4 d5 xdut.tap5 xdut.tap21
* A 2 ns ceiling on the step gives the codes of the 1 ns print step at tt, where 5 ns moved six of them.
* There is no retry after a stop: the encoder's co-simulation cannot run a second transient in one session.
tran 1n 6.6u 0 2n
wrdata sndr.txt v(vinsrc) v(clk) v(rst) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xdut.tap5) v(xdut.tap21)
.endc
.end
