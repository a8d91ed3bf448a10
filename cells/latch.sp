.subckt latch INP INN CLK CLKB Q QB VDD VSS

* input gates, closed while CLK is low
xtnp a CLKB INP VSS sg13_lv_nmos w=2u l=0.5u  $ the long channel's lower vt passes the 0.3 to 0.5 V track level at ss and 1.08 V, wide so the latch loads the output as a capacitance
xtpp a CLK INP VDD sg13_lv_pmos w=0.3u l=0.13u  $ minimum, mostly cancels the overlap charge of xtnp
xtnn b CLKB INN VSS sg13_lv_nmos w=2u l=0.5u  $ as xtnp
xtpn b CLK INN VDD sg13_lv_pmos w=0.3u l=0.13u  $ as xtpp

* regenerative loop, supplied while CLK is high
* The loop starts from the track level, where the pmos pair is near its threshold and sets the offset.
xhead h CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u  $ a switch, not a current limit
xpa a b h VDD sg13_lv_pmos w=3u l=0.5u  $ 1.5 um2; its gate and the cross-coupling load the output more than any other device, so it is no larger than the offset allows
xpb b a h VDD sg13_lv_pmos w=3u l=0.5u  $ matched to xpa
xna a b f VSS sg13_lv_nmos w=1u l=1u  $ weak beside the pmos pair so its mismatch counts little
xnb b a f VSS sg13_lv_nmos w=1u l=1u  $ matched to xna
xfoot f CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ keeps the nmos pair from loading the input stages in track

* set and reset, each a nand of CLK and its latch node
* The pull-down returns to CLKB in place of a series clock device. A series node would keep
* charge from the last decision and couple it into the latch node at the next edge.
xsn setb a CLKB VSS sg13_lv_nmos w=0.3u l=3u  $ weak, so the threshold sits above the loop's trip point
xsp1 setb a VDD VDD sg13_lv_pmos w=1u l=0.13u  $ holds setb high on the losing side
xsp2 setb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  $ holds setb high in track
xrn resetb b CLKB VSS sg13_lv_nmos w=0.3u l=3u  $ as xsn
xrp1 resetb b VDD VDD sg13_lv_pmos w=1u l=0.13u  $ as xsp1
xrp2 resetb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  $ as xsp2

* output latch, nand pair
xqn1 Q setb q1 VSS sg13_lv_nmos w=1u l=0.13u  $ drives 5 fF bridge plus 20 fF wire
xqn2 q1 QB VSS VSS sg13_lv_nmos w=1u l=0.13u  $ as xqn1
xqp1 Q setb VDD VDD sg13_lv_pmos w=1u l=0.13u  $ sets Q, alone in its path
xqp2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u  $ as xqp1
xbn1 QB resetb b1 VSS sg13_lv_nmos w=1u l=0.13u  $ as xqn1
xbn2 b1 Q VSS VSS sg13_lv_nmos w=1u l=0.13u  $ as xqn1
xbp1 QB resetb VDD VDD sg13_lv_pmos w=1u l=0.13u  $ as xqp1
xbp2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u  $ as xqp1
.ends latch
