.subckt preamp INP INN OUTP OUTN NBIAS VDD VSS

* input pair
xm1 OUTN INP tail VSS sg13_lv_nmos w=40u l=1u ng=4  $ gm/id near 20 at 30 uA for a gain of 4, 40 um2 for offset
xm2 OUTP INN tail VSS sg13_lv_nmos w=40u l=1u ng=4  $ matched to xm1

* loads
xr1 VDD OUTN VSS rppd w=1u l=26.9u  $ 7 kohm drops 0.21 V, leaving the folding pair its tail headroom
xr2 VDD OUTP VSS rppd w=1u l=26.9u  $ matched to xr1

* tail
xt tail NBIAS VSS VSS sg13_lv_nmos w=40u l=2u ng=5  $ five 8 um bias units, 55 uA once its higher vds is counted
.ends preamp
