.subckt comparator INP INN CLK CLKB Q QB NBIAS VDD VSS

* input stages
* Each stage inverts, so outn falls as INP takes more current and outp - outn is the track decision.
xstagep INP outn INP tail NBIAS VDD VSS transimpedance
xstagen INN outp INN tail NBIAS VDD VSS transimpedance

* decision
xlatch outp outn CLK CLKB Q QB VDD VSS latch
.ends comparator

.subckt coarse_comparator INP INN CLK CLKB Q QB NBIAS VDD VSS pairs=1

* input stages, as in the fine comparator, for the coarse pairs that feed each input
xstagep INP outn INP tail NBIAS VDD VSS coarse_transimpedance pairs={pairs}
xstagen INN outp INN tail NBIAS VDD VSS coarse_transimpedance pairs={pairs}

* decision
xlatch outp outn CLK CLKB Q QB VDD VSS coarse_latch
.ends coarse_comparator
