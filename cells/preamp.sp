.subckt preamp INP INN OUTP OUTN NBIAS VDD VSS

* input pair
xm1 OUTN INP tail VSS sg13_lv_nmos w=64u l=0.5u ng=8  $ w/l 128 keeps 28 uA a side in weak inversion, 32 um2 for offset
xm2 OUTP INN tail VSS sg13_lv_nmos w=64u l=0.5u ng=8  $ matched to xm1

* loads
* xrc carries the whole tail current, so a fully switched side stops one drop below VDD. The
* summing nodes sit a level below VDD as well, and this drop keeps the folding pair's on device
* at 0.12 V of vds or more with fast devices.
xrc VDD top VSS rppd w=1u l=7.6u  $ 1.95 kohm, 0.11 V common drop at tt
xr1 top OUTN VSS rppd w=1u l=29u  $ 7.4 kohm, gain near 3.8 after the averaging network
xr2 top OUTP VSS rppd w=1u l=29u  $ matched to xr1

* bleed sources
* Each side takes about a third of its dc from a pmos source on top, so the loads drop less at the
* same gain and the input devices keep their vds at the top of the input range with fast devices
* at 1.08 V. A side that is switched off lets its source fall to zero vsd, so the high output
* still stops at top.
xb1 OUTN bleed top VDD sg13_lv_pmos w=48u l=0.5u ng=4  $ four reference fingers, about 10 uA in weak inversion so it stays saturated at 0.14 V
xb2 OUTP bleed top VDD sg13_lv_pmos w=48u l=0.5u ng=4  $ matched to xb1
xbd bleed bleed top VDD sg13_lv_pmos w=12u l=0.5u  $ reference finger
xbs1 bleed NBIAS bs1 VSS sg13_lv_nmos w=8u l=2u  $ four bias units in series, about 2.5 uA
xbs2 bs1 NBIAS bs2 VSS sg13_lv_nmos w=8u l=2u  $ as xbs1
xbs3 bs2 NBIAS bs3 VSS sg13_lv_nmos w=8u l=2u  $ as xbs1
xbs4 bs3 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ as xbs1

* tail
xt tail NBIAS VSS VSS sg13_lv_nmos w=40u l=2u ng=5  $ five 8 um bias units, 56 uA
.ends preamp
