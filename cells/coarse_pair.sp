.subckt coarse_pair INP INN OUTP OUTN NBIAS PBIAS PCAS VDD VSS

* pair, sized as the folding pairs so both paths see one delay
xm1 dn INP tail VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ w/l 40, same as a folding pair
xm2 dp INN tail VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ matched to xm1
xt tail NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit

* folded current outputs
xs1 dn PBIAS VDD VDD sg13_lv_pmos w=40u l=2u ng=5  $ 1.25 units keep about 3 uA in the cascode at full switch
xs2 dp PBIAS VDD VDD sg13_lv_pmos w=40u l=2u ng=5  $ matched to xs1
xc1 OUTN PCAS dn VDD sg13_lv_pmos w=16u l=1u ng=2  $ low vsg at up to 15 uA
xc2 OUTP PCAS dp VDD sg13_lv_pmos w=16u l=1u ng=2  $ matched to xc1
.ends coarse_pair
