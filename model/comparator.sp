putfold model fit, track balance and clocked decision of a fine and a coarse comparator

.include $ROOT/cells/comparator.sp

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias pcas bias
vclk clk 0 dc 0 pulse(0 {vdd} 99.95n 100p 100p 24.9n 50n)
xclock clk clki clkbi vdd 0 clock_driver

* each input carries its dc from the block before it and half the differential drive (uA),
* positive into INP; voffset moves the drive to the track balance for the clocked run
.subckt drive inp inn sweep stair dc=1u
voffset offset 0 0
bp 0 inp i = dc + 0.5e-6 * (v(sweep) + v(stair) + v(offset))
bn 0 inn i = dc - 0.5e-6 * (v(sweep) + v(stair) + v(offset))
.ends drive

vsweep sweep 0 0
* 31 steps of 0.02 uA from -0.31 to 0.29 uA about the balance, one a clock cycle. The steps sit
* off the balance, so no latch is asked to decide on nothing at its inputs. The staircase is
* zero at time zero, where the dc sweep reads it.
vstair stair 0 pwl(0 0 50n -0.31 105n -0.31 106n -0.29 155n -0.29 156n -0.27 205n -0.27 206n -0.25
+ 255n -0.25 256n -0.23 305n -0.23 306n -0.21 355n -0.21 356n -0.19 405n -0.19 406n -0.17 455n -0.17
+ 456n -0.15 505n -0.15 506n -0.13 555n -0.13 556n -0.11 605n -0.11 606n -0.09 655n -0.09 656n -0.07
+ 705n -0.07 706n -0.05 755n -0.05 756n -0.03 805n -0.03 806n -0.01 855n -0.01 856n 0.01 905n 0.01
+ 906n 0.03 955n 0.03 956n 0.05 1005n 0.05 1006n 0.07 1055n 0.07 1056n 0.09 1105n 0.09 1106n 0.11
+ 1155n 0.11 1156n 0.13 1205n 0.13 1206n 0.15 1255n 0.15 1256n 0.17 1305n 0.17 1306n 0.19 1355n 0.19
+ 1356n 0.21 1405n 0.21 1406n 0.23 1455n 0.23 1456n 0.25 1505n 0.25 1506n 0.27 1555n 0.27 1556n 0.29
+ 1605n 0.29)

xdrivefine fp fn sweep stair drive dc={finedc}
xfine fp fn clki clkbi qfine qbfine nbias vdd 0 comparator
xdrivecoarse kp kn sweep stair drive dc={coarsedc}
xcoarse kp kn clki clkbi qcoarse qbcoarse nbias vdd 0 coarse_comparator

.control
set wr_singlescale
set wr_vecnames
op
dc vsweep -5 5 0.01
meas dc fine_balance when v(xfine.outp)=v(xfine.outn)
meas dc coarse_balance when v(xcoarse.outp)=v(xcoarse.outn)
let fine_track_ua = fine_balance
let coarse_track_ua = coarse_balance
echo "fine_track_ua = $&fine_track_ua"
echo "coarse_track_ua = $&coarse_track_ua"
alter vsweep dc = 0
alter @v.xdrivefine.voffset[dc] = fine_balance
alter @v.xdrivecoarse.voffset[dc] = coarse_balance
tran 1n 1.66u
wrdata comparator.txt v(clk) v(stair) v(qfine) v(qcoarse)
.endc
.end
