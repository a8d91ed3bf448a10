.subckt latch INP INN CLKB Q QB VDD VSS

* strongarm, pmos inputs, reset while CLKB is high
xtail tail CLKB VDD VDD sg13_lv_pmos w=4u l=0.5u  $ with xin1 and xin2, decides in under 4 ns at ss_cold for 0.07 uA at the comparator input
xin1 x1 INN tail VDD sg13_lv_pmos w=8u l=0.5u  $ 4 um2 for 1.1 mV of vt sigma, short for speed, the gates sit near 0.3 V
xin2 x2 INP tail VDD sg13_lv_pmos w=8u l=0.5u  $ matched to xin1
xcp1 set reset x1 VDD sg13_lv_pmos w=4u l=0.5u  $ 2 um2, its mismatch counts before the inputs have built a lead
xcp2 reset set x2 VDD sg13_lv_pmos w=4u l=0.5u  $ matched to xcp1
xcn1 set reset VSS VSS sg13_lv_nmos w=2u l=0.5u  $ 1 um2, sized up from minimum for the same reason
xcn2 reset set VSS VSS sg13_lv_nmos w=2u l=0.5u  $ matched to xcn1
xrs1 set CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum reset switch
xrs2 reset CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as xrs1
* The inner nodes are reset too, so that no charge from the last decision is left for the next.
xrx1 x1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as xrs1
xrx2 x2 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as xrs1

* output latch, nor pair
* Set and reset are held low while CLK is low, so Q and QB hold through the track phase.
xnq1 Q reset VSS VSS sg13_lv_nmos w=1u l=0.13u  $ drives 5 fF bridge plus 20 fF wire
xnq2 Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u  $ as xnq1
xpq1 q1 reset VDD VDD sg13_lv_pmos w=2u l=0.13u  $ twice the nmos, two in series
xpq2 Q QB q1 VDD sg13_lv_pmos w=2u l=0.13u  $ as xpq1
xnb1 QB set VSS VSS sg13_lv_nmos w=1u l=0.13u  $ as xnq1
xnb2 QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u  $ as xnq1
xpb1 b1 set VDD VDD sg13_lv_pmos w=2u l=0.13u  $ as xpq1
xpb2 QB Q b1 VDD sg13_lv_pmos w=2u l=0.13u  $ as xpq1
.ends latch
