.subckt booster IN REF OUT NBIAS PBIAS PCAS VDD VSS

* input pair
xm1 fold IN tail VSS sg13_lv_nmos w=4u l=1u  $ 2.5 uA in weak inversion, 4 um2 for offset
xm2 foldref REF tail VSS sg13_lv_nmos w=4u l=1u  $ matched to xm1
* The tail node is held by xct above the mirror's pole, so xm1 alone carries the fast signal
* and the slow mirror only sets the dc balance.
xct tail VSS cap_cmim w=18u l=18u  $ 0.5 pf

* tail
xt1 tail NBIAS t1 VSS sg13_lv_nmos w=8u l=2u  $ two bias units in series, about 5 uA
xt2 t1 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ as xt1

* folded branches
xs1 fold PBIAS VDD VDD sg13_lv_pmos w=16u l=2u ng=2  $ two pbias fingers, about 5.2 uA
xs2 foldref PBIAS VDD VDD sg13_lv_pmos w=16u l=2u ng=2  $ matched to xs1
xc1 OUT PCAS fold VDD sg13_lv_pmos w=4u l=0.4u  $ short for the fold node's pole
xc2 mirror PCAS foldref VDD sg13_lv_pmos w=4u l=0.4u  $ matched to xc1

* mirror
xn1 mirror mirror VSS VSS sg13_lv_nmos w=2u l=4u  $ long and in strong inversion for matching
xn2 OUT mirror VSS VSS sg13_lv_nmos w=2u l=4u  $ matched to xn1
.ends booster
