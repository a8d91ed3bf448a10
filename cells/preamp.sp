.subckt preamp INP INN OUTP OUTN NBIAS VDD VSS

* input pair
xm1 OUTN INP tail VSS sg13_lv_nmos w=64u l=0.5u ng=8  $ w/l 128 keeps 28 uA a side in weak inversion, 32 um2 for offset
xm2 OUTP INN tail VSS sg13_lv_nmos w=64u l=0.5u ng=8  $ matched to xm1

* loads
* xrc carries the whole tail current, so even a fully switched side stays one drop below VDD.
* that keeps the folding pair's on device out of triode with fast devices at 1.08 V.
xrc VDD top VSS rppd w=1u l=5.5u  $ 1.4 kohm, 80 mV common drop at tt
xr1 top OUTN VSS rppd w=1u l=25u  $ 6.5 kohm, gain near 3.6, swing kept above the top preamplifier's tail
xr2 top OUTP VSS rppd w=1u l=25u  $ matched to xr1

* tail
xt tail NBIAS VSS VSS sg13_lv_nmos w=40u l=2u ng=5  $ five 8 um bias units, 56 uA
.ends preamp
