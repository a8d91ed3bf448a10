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

* gear in place of the converter deck's trapezoidal steps: a sampling edge can find a comparator
* at its threshold at any input frequency, and a trapezoidal run then stopped with 'timestep too small'
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save vinsrc clk rst d0 d1 d2 d3 d4 d5 xdut.tap5 xdut.tap21
tran 1n 6.6u
* a stop at a decision comes from the time step through the regeneration, so the one retry
* tightens reltol, as the static bench's clocked run does
let stopped = time[length(time) - 1]
if stopped < 6.59u
  echo sndr run stopped early, run again at reltol 1e-4
  option reltol=1e-4
  tran 1n 6.6u
end
wrdata sndr.txt v(vinsrc) v(clk) v(rst) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xdut.tap5) v(xdut.tap21)
.endc
.end
