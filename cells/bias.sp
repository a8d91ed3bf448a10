.subckt bias VDD VSS NBIAS PBIAS PCAS

* beta multiplier
* Every pmos mirror device sits under a cascode and xn2 under xnc2, so the supply lands on the
* cascodes and the core current moves about 0.6% from 1.08 to 1.32 V.
xn1 core core VSS VSS sg13_lv_nmos w=8u l=2u $ one 8u finger, 4.3 uA core branch at tt
xn2 ndrain core tail VSS sg13_lv_nmos w=32u l=2u ng=4 $ four fingers of xn1, ratio 4 sets the gm
xnc2 gate ncasb ndrain VSS sg13_lv_nmos w=32u l=1u ng=4 $ as xnd2, holds xn2's drain at the core level
xr1 tail VSS VSS rppd w=1u l=44.5u $ about 11.8 kohm, trimmed to centre the tanh scale over the corners
xp1 pd1 gate VDD VDD sg13_lv_pmos w=8u l=2u $ one 8u finger, pmos mirror unit
xpc1 core pcasb pd1 VDD sg13_lv_pmos w=8u l=1u $ cascode finger
xp2 pd2 gate VDD VDD sg13_lv_pmos w=8u l=2u $ matches xp1
xpc2 gate pcasb pd2 VDD sg13_lv_pmos w=8u l=1u $ matches xpc1

* cascode gates
* pcasb sits a long diode's vsg below VDD, which leaves the mirror devices about 0.2 V of vsd.
* ncasb is the core level plus a cascode vgs. xp9 lifts it while kick is low, because its own
* feed comes from the pmos mirror, which is off until xnc2 conducts.
xnb pcasb core VSS VSS sg13_lv_nmos w=8u l=2u $ copy of xn1
xpb pcasb pcasb VDD VDD sg13_lv_pmos w=2u l=2u $ narrow diode, 0.2 V more vsg than the cascodes
xp5 pd5 gate VDD VDD sg13_lv_pmos w=8u l=2u $ pmos mirror unit
xpc5 ncasb pcasb pd5 VDD sg13_lv_pmos w=8u l=1u $ cascode finger
xnd2 ncasb ncasb nmid VSS sg13_lv_nmos w=32u l=1u ng=4 $ the nmos cascodes' current density
xnd1 nmid nmid VSS VSS sg13_lv_nmos w=8u l=2u $ copy of xn1, sets the core level
xp9 ncasb kick VDD VDD sg13_lv_pmos w=1u l=0.5u $ as xp8

* core hold capacitors
* without them a supply ramp couples the core on, and it then self-starts from leakage
* at a rate set by ramp and corner. they hold it off so that only xp8 starts it.
xc2 VDD gate cap_cmim w=26u l=26u $ 1 pf, keeps the pmos gates at VDD during a ramp
xc3 core VSS cap_cmim w=26u l=26u $ 1 pf, keeps the nmos gates at VSS during a ramp

* nbias line
xp3 pd3 gate VDD VDD sg13_lv_pmos w=32u l=2u ng=4 $ four core copies, 17 uA to charge the 35 pf line
xpc3 NBIAS pcasb pd3 VDD sg13_lv_pmos w=32u l=1u ng=4 $ four cascode fingers
xn3 NBIAS NBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=2 $ two 8u/2u units, same finger as the tails

* pbias line
xn4 nd4 core VSS VSS sg13_lv_nmos w=16u l=2u ng=2 $ two core copies
xnc4 PBIAS ncasb nd4 VSS sg13_lv_nmos w=64u l=1u ng=8 $ eight fingers of xnd2 at twice its current
xp4 PBIAS PBIAS VDD VDD sg13_lv_pmos w=32u l=2u ng=4 $ four 8u fingers, so a two-finger source takes about 5 uA of the line's 9 uA

* pcas line
* The preamplifier outputs, and so the folding pairs' tails, ride on VDD, so the summing nodes
* must too. sumlevel sits half the vsg of xp10 below VDD and pcas one cascode vsg below that.
* At the fast corners the folding pairs' limit (their vt) falls below the sources' vdsat, which
* rises with their current, so no level saturates both. This one keeps the sources at the edge
* there and 80 mV above it at ss_cold. A resistor drop fed from NBIAS rose 0.1 V from ss_cold to
* ff_hot. Half the vsg of a source finger at low density falls 30 mV instead, so the drop stays
* within 25 mV over the corners and the supply.
xrupper VDD sumlevel VSS rppd w=1u l=46u $ about 12 kohm, with xrlower it halves the vsg of xp10 and leaves 30 mV from the load of xp6
xrlower sumlevel levelref VSS rppd w=1u l=46u $ matches xrupper, so the ratio holds at every resistor corner
xp10 levelref levelref VDD VDD sg13_lv_pmos w=64u l=1.6u ng=8 $ eight source fingers at 2.5 uA, a fifth of the sources' density, 0.44 V at tt
xn7 levelref NBIAS VSS VSS sg13_lv_nmos w=24u l=2u ng=3 $ three bias units, 36 uA at tt, of which the divider takes 16 uA
xp6 sumlevel PCAS PCAS VDD sg13_lv_pmos w=9.1u l=0.4u ng=13 $ 13 fingers of 0.7 by 0.4 um at 5 uA; at the split's 0.8 um pcas fell with it and starved the coarse pairs' short cascodes at ss_cold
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
