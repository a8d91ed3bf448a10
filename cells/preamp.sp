.subckt preamp INP INN OUTP OUTN NBIAS VDD VSS

* input pair
xm1 OUTN INP tail VSS sg13_lv_nmos w=48u l=0.67u ng=6  $ 32 um2 for offset; w/l 72 keeps 28 uA a side near weak inversion with less overlap on VIN
xm2 OUTP INN tail VSS sg13_lv_nmos w=48u l=0.67u ng=6  $ matched to xm1

* loads
* The loads hang from VDD with no shared drop, so a fully switched side stops at VDD, and the
* summing nodes must sit far enough below VDD to keep the folding pair's on device at 0.12 V of vds.
xr1 VDD OUTN VSS rppd w=1u l=31u  $ 7.9 kohm, gain 4.0 at tt, 3.5 after the averaging network
xr2 VDD OUTP VSS rppd w=1u l=31u  $ matched to xr1

* bleed sources
* Each side takes about a third of its dc from a pmos source, so the loads drop less at the same
* gain and the input devices keep their vds at the top of the input range with fast devices at
* 1.08 V. A side that is switched off lets its source fall to zero vsd.
xb1 OUTN bleed VDD VDD sg13_lv_pmos w=8u l=0.5u  $ four reference fingers, about 10 uA, one short finger for a light output
xb2 OUTP bleed VDD VDD sg13_lv_pmos w=8u l=0.5u  $ matched to xb1
xbd bleed bleed VDD VDD sg13_lv_pmos w=2u l=0.5u  $ reference finger
xbs1 bleed NBIAS bs1 VSS sg13_lv_nmos w=8u l=2u  $ four bias units in series, about 2.5 uA
xbs2 bs1 NBIAS bs2 VSS sg13_lv_nmos w=8u l=2u  $ as xbs1
xbs3 bs2 NBIAS bs3 VSS sg13_lv_nmos w=8u l=2u  $ as xbs1
xbs4 bs3 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ as xbs1

* tail
xt tail NBIAS VSS VSS sg13_lv_nmos w=40u l=2u ng=5  $ five 8 um bias units, 56 uA
.ends preamp
