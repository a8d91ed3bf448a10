.subckt bias VDD VSS NBIAS PBIAS PCAS

* beta multiplier
xn1 core core VSS VSS sg13_lv_nmos w=8u l=2u $ one 8u finger, 5 uA core branch
xn2 gate core tail VSS sg13_lv_nmos w=32u l=2u ng=4 $ four fingers of xn1, ratio 4 sets the gm
xr1 tail VSS VSS rppd w=1u l=52u $ about 13.6 kohm, trimmed for 10 uA per nbias unit at tt
xp1 core gate VDD VDD sg13_lv_pmos w=8u l=2u $ one 8u finger, pmos mirror unit
xp2 gate gate VDD VDD sg13_lv_pmos w=8u l=2u $ matches xp1

* core hold capacitors
* without them a supply ramp couples the core on, and it then self-starts from leakage
* at a rate set by ramp and corner. they hold it off so that only xp8 starts it.
xc2 VDD gate cap_cmim w=26u l=26u $ 1 pf, keeps the pmos gates at VDD during a ramp
xc3 core VSS cap_cmim w=26u l=26u $ 1 pf, keeps the nmos gates at VSS during a ramp

* nbias line
xp3 NBIAS gate VDD VDD sg13_lv_pmos w=32u l=2u ng=4 $ four core copies, 21 uA to charge the 35 pf line
xn3 NBIAS NBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=2 $ two 8u/2u units, same finger as the tails

* pbias line
xn4 PBIAS core VSS VSS sg13_lv_nmos w=16u l=2u ng=2 $ two core copies, 13 uA with the extra vds
xp4 PBIAS PBIAS VDD VDD sg13_lv_pmos w=40u l=2u ng=5 $ five 8u fingers, 1.25 units of the 32u/2u source

* pcas line
* The preamplifier outputs, and so the folding pairs' tails, ride on VDD, so the summing nodes
* must too. sumlevel sits one resistor drop below VDD and pcas one cascode vsg below that. The
* drop is fed from NBIAS, as the preamplifier tails are, so it grows with the preamplifiers'
* common drop and with the summing-node sources' vdsat at fast and hot corners.
xrpcas VDD sumlevel VSS rppd w=1u l=115u $ about 30 kohm, 0.16 V at tt, what the summing-node sources need at ss_cold
xp6 sumlevel PCAS PCAS VDD sg13_lv_pmos w=9.1u l=0.4u ng=13 $ 13 interpolator fingers at 5 uA, the cascodes' current density
xn6 PCAS NBIAS levelsink VSS sg13_lv_nmos w=8u l=2u $ two bias units in series, about 5 uA
xn5 levelsink NBIAS VSS VSS sg13_lv_nmos w=8u l=2u $ as xn6
xcpcas PCAS VSS cap_cmim w=26u l=26u $ 1 pf, holds pcas against the summing-node swing

* start-up
* kick is held low by xc1 at power-up, so xp8 pulls the core out of its zero-current state.
* once the core runs, xp7 charges kick to VDD and both devices carry no current.
xp7 kick gate VDD VDD sg13_lv_pmos w=1u l=1u $ weak core copy, about 1 uA to charge xc1
xc1 kick VSS cap_cmim w=14u l=14u $ 0.3 pf, well above the coupling of xp7 and xp8 to VDD
xp8 core kick VDD VDD sg13_lv_pmos w=1u l=0.5u $ small injector, about 9 uA peak while kick is low
.ends bias
