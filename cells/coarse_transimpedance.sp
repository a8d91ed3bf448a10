.subckt coarse_transimpedance IN OUT FB TAIL NBIAS VDD VSS pairs=1

* load and its bias
xref pb NBIAS VSS VSS sg13_lv_nmos w=1u l=8u  $ about a quarter of the fine stage's reference
xdiode pb pb VDD VDD sg13_lv_pmos w=1u l=4u  $ reference for xload
xload OUT pb VDD VDD sg13_lv_pmos w={3u * pairs} l=1u  $ about 4 uA a pair at tt

* gain stage
* The coarse and range inputs carry little capacitance, so a small gain device at a quarter of the
* fine stage's current comes close to the fine stage's speed.
xamp OUT IN TAIL VSS sg13_lv_nmos w=6u l=0.4u ng=2  $ 2.4 um2, the coarse path tolerates twice the fine offset
xtail TAIL VSS VSS rppd w=1u l={55u / pairs}  $ about 14 kohm for one pair, the lift of the fine stage

* feedback and input sink
* A range comparator is fed by two coarse pairs, so its load, sink and tail follow the number of pairs.
xrf OUT FB VSS rppd w=0.5u l=96u  $ about 50 kohm; at 30 kohm the coarse offset was 2 mV sigma at the input
xsink FB NBIAS VSS VSS sg13_lv_nmos w={6u * pairs} l=8u  $ about 2.8 uA a pair, the low end of a coarse pair's dc over the corners
.ends coarse_transimpedance
