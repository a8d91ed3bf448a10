.subckt transimpedance IN OUT FB TAIL NBIAS VDD VSS

* load and its bias
xref pb NBIAS VSS VSS sg13_lv_nmos w=3.6u l=8u  $ about 1 uA, long so the bias branch costs little, sets 0.33 mW for the eight fine comparators
xdiode pb pb VDD VDD sg13_lv_pmos w=1u l=4u  $ reference for xload
xload OUT pb VDD VDD sg13_lv_pmos w=3u l=1u  $ about 16 uA at tt, one short finger keeps the output node small

* gain stage
* The comparator joins the TAIL ports of its two stages, so each stage carries twice the tail resistance.
* The joined node is a virtual ground for the difference and lifts both inputs by about 0.1 V.
xamp OUT IN TAIL VSS sg13_lv_nmos w=12u l=0.4u ng=3  $ about 300 uS at ss_cold; its 0.6 fF/um of gate-drain overlap bridges the feedback resistor, so it is no wider
xtail TAIL VSS VSS rppd w=1u l=27.5u  $ about 7 kohm, about 0.1 V of lift at this current

* feedback and input sink
xrf OUT FB VSS rppd w=0.5u l=144u  $ about 75 kohm; the gain device's and the latch's offsets reach the input divided by it
xsink FB NBIAS VSS VSS sg13_lv_nmos w=20u l=16u ng=2  $ about 5 uA, near the dc of a crossing so the output sits near the input; 320 um2 for its current match, two fingers on one drain for less input capacitance
.ends transimpedance
