.subckt transimpedance IN OUT FB TAIL NBIAS VDD VSS

* load and its bias
xref pb NBIAS VSS VSS sg13_lv_nmos w=2u l=8u  $ under 1 uA, long so the bias branch costs little
xdiode pb pb VDD VDD sg13_lv_pmos w=1u l=4u  $ reference for xload
xload OUT pb VDD VDD sg13_lv_pmos w=3u l=1u  $ about 9 uA at tt, one short finger keeps the output node small

* gain stage
* The comparator joins the TAIL ports of its two stages, so each stage carries twice the tail resistance.
* The joined node is a virtual ground for the difference and lifts both inputs by about 0.1 V.
xamp OUT IN TAIL VSS sg13_lv_nmos w=16u l=0.4u ng=4  $ weak inversion for about 200 uS, 6.4 um2 for 1.6 mV of vt sigma; 3.2 um2 left the comparator at 127 nA of offset
xtail TAIL VSS VSS rppd w=1u l=55u  $ about 14 kohm, sets the lift that keeps the input near 0.3 V at 2 uA on fast devices

* feedback and input sink
xrf OUT FB VSS rppd w=0.5u l=96u  $ about 50 kohm; the gain device's and the latch's offsets reach the input divided by it, 85 nA of comparator offset here against 104 nA at 42 kohm
xsink FB NBIAS VSS VSS sg13_lv_nmos w=10u l=8u  $ about 5 uA, near the dc of a crossing so the output sits near the input, 80 um2 for its current match
.ends transimpedance
