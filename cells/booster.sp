.subckt booster IN REF OUT NBIAS PCAS VDD VSS

* input pair
* xm1 takes three quarters of the tail, and xct holds the tail at high frequency, so xm1 alone
* drives the gate line there and the small reference side only sets the dc balance.
xm1 fold IN tail VSS sg13_lv_nmos w=12u l=0.5u ng=3  $ three reference units, 8.6 uA and 200 uS at tt
xm2 foldref REF tail VSS sg13_lv_nmos w=4u l=0.5u  $ reference unit
xct VDD tail VDD VDD sg13_lv_pmos w=20u l=9u ng=2  $ 2 pf of gate, inverted at the tail level
xt tail NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one bias unit, 10 uA

* folded branches
* The fold loads are resistors, so the fold nodes carry a few femtofarads, and their drop follows
* the summing level, so each branch keeps a fixed share of the bias current.
xr1 VDD fold VSS rppd w=1u l=65u  $ 17 kohm, 10.5 uA at the summing level
xr2 VDD foldref VSS rppd w=0.5u l=98u  $ 51 kohm, a third of xr1's current
xc1 OUT PCAS fold VDD sg13_lv_pmos w=5.6u l=0.4u ng=8  $ eight split fingers at 3 uA, near the bias diode's density
xc2 mirror PCAS foldref VDD sg13_lv_pmos w=2.1u l=0.4u ng=3  $ three of xc1's fingers

* mirror
xn1 mirror mirror VSS VSS sg13_lv_nmos w=1u l=1u  $ 1 uA unit
xn2 OUT mirror VSS VSS sg13_lv_nmos w=3u l=1u ng=3  $ three units, the branches' ratio
.ends booster
