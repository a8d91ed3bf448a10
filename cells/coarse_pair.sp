.subckt coarse_pair INP INN OUTP OUTN NBIAS PBIAS PCAS VDD VSS

* pair
* The encoder corrects a quarter fold (10 mV at the input), and the coarse-to-fine skew takes
* about 3.7 mV of it, so the pair is as small as the rest allows to keep the preamplifier output light.
xm1 dn INP tail VSS sg13_lv_nmos w=4u l=0.5u  $ 2 um2, 3.9 mV of pair sigma, 1.1 mV at the input after the preamplifier
xm2 dp INN tail VSS sg13_lv_nmos w=4u l=0.5u  $ matched to xm1

* tail
* Four bias units in series give a quarter unit, about 2.5 uA. A full unit would
* swing each comparator input by 10 uA, and the range comparators take two pairs.
xt1 tail NBIAS t1 VSS sg13_lv_nmos w=8u l=2u  $ bias unit
xt2 t1 NBIAS t2 VSS sg13_lv_nmos w=8u l=2u  $ as xt1
xt3 t2 NBIAS t3 VSS sg13_lv_nmos w=8u l=2u  $ as xt1
xt4 t3 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ as xt1

* folded current outputs, 2.7 to 5.2 uA each
xs1 dn PBIAS VDD VDD sg13_lv_pmos w=16u l=2u ng=2  $ two 8u fingers of the pbias line, about 5.2 uA
xs2 dp PBIAS VDD VDD sg13_lv_pmos w=16u l=2u ng=2  $ matched to xs1
xc1 OUTN PCAS dn VDD sg13_lv_pmos w=7u l=0.15u ng=10  $ 10 fingers of 0.7 um, near the split's current density at 4 uA so dn sits near the summing-node level
xc2 OUTP PCAS dp VDD sg13_lv_pmos w=7u l=0.15u ng=10  $ matched to xc1
.ends coarse_pair
