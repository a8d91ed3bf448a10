.subckt fold_core OP0 ON0 OP1 ON1 OP2 ON2 OP3 ON3 OP4 ON4 OP5 ON5 OP6 ON6 OP7 ON7 OP8 ON8 OP9 ON9 OP10 ON10 OP11 ON11 OP12 ON12 OP13 ON13 OP14 ON14 OP15 ON15 OP16 ON16 OP17 ON17 OP18 ON18 OP19 ON19 OP20 ON20 OP21 ON21 OP22 ON22 OP23 ON23 OP24 ON24 OP25 ON25 IA IAN IB IBN NBIAS PCAS LEVEL VDD VSS

* folder A, pairs on taps 0.56 to 1.04 V
xma0p IA OP1 ta0 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ 12.5 uA a side near weak inversion, 12 um2 for offset, short drains for the summing node
xma0n IAN ON1 ta0 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ matched to its partner
xta0 ta0 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ 25 uA, long and in strong inversion so the saturated pairs' sum matches
xma1p IAN OP3 ta1 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma1n IA ON3 ta1 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta1 ta1 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma2p IA OP5 ta2 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma2n IAN ON5 ta2 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta2 ta2 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma3p IAN OP7 ta3 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma3n IA ON7 ta3 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta3 ta3 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma4p IA OP9 ta4 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma4n IAN ON9 ta4 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta4 ta4 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma5p IAN OP11 ta5 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma5n IA ON11 ta5 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta5 ta5 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma6p IA OP13 ta6 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma6n IAN ON13 ta6 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta6 ta6 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma7p IAN OP15 ta7 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma7n IA ON15 ta7 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta7 ta7 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma8p IA OP17 ta8 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma8n IAN ON17 ta8 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta8 ta8 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma9p IAN OP19 ta9 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma9n IA ON19 ta9 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta9 ta9 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma10p IA OP21 ta10 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma10n IAN ON21 ta10 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta10 ta10 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma11p IAN OP23 ta11 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma11n IA ON23 ta11 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta11 ta11 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xma12p IA OP25 ta12 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xma12n IAN ON25 ta12 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xta12 ta12 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0

* folder B, pairs on taps 0.54 to 1.02 V
xmb0p IB OP0 tb0 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb0n IBN ON0 tb0 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb0 tb0 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb1p IBN OP2 tb1 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb1n IB ON2 tb1 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb1 tb1 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb2p IB OP4 tb2 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb2n IBN ON4 tb2 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb2 tb2 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb3p IBN OP6 tb3 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb3n IB ON6 tb3 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb3 tb3 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb4p IB OP8 tb4 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb4n IBN ON8 tb4 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb4 tb4 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb5p IBN OP10 tb5 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb5n IB ON10 tb5 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb5 tb5 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb6p IB OP12 tb6 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb6n IBN ON12 tb6 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb6 tb6 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb7p IBN OP14 tb7 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb7n IB ON14 tb7 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb7 tb7 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb8p IB OP16 tb8 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb8n IBN ON16 tb8 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb8 tb8 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb9p IBN OP18 tb9 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb9n IB ON18 tb9 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb9 tb9 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb10p IB OP20 tb10 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb10n IBN ON20 tb10 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb10 tb10 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb11p IBN OP22 tb11 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb11n IB ON22 tb11 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb11 tb11 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0
xmb12p IB OP24 tb12 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xmb12n IBN ON24 tb12 VSS sg13_lv_nmos w=24u l=0.5u ng=4  $ as xma0p
xtb12 tb12 ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ as xta0

* tail line
* the tails need a long device that no 8 um bias unit mirrors, so they get their own diode,
* fed from one nbias unit through a pmos turn-around.
xunit turn NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one bias unit, 10 uA
xturn turn turn VDD VDD sg13_lv_pmos w=32u l=2u ng=4  $ turn-around diode
xcopy ntail turn VDD VDD sg13_lv_pmos w=32u l=2u ng=4  $ 1:1 copy, 12.5 uA with its larger vsd
xdiode ntail ntail VSS VSS sg13_lv_nmos w=12u l=8u ng=2  $ two of a tail's four fingers, one in each end column of the tail row
xdumt VSS ntail VSS VSS sg13_lv_nmos w=36u l=8u ng=6  $ the end columns' other three rows, dummies on the tails' gate line

* replica of the folders' dc
* a replica tail sinks 25 uA from two source fingers, so the four sources, of 15 fingers each,
* give 7.5 tails: the 6.5 that the pairs sink and one held remainder that tracks the tail current.
* the replica's two fingers are one drain column in the middle of the source array, so they see
* the sources' own neighbours and gradients.
* xrepc0 and xrepc1 run at the split cascodes' current density on their gate line, so the
* replica's drain (LEVEL) sits at the summing-node level and sees the sources' own vsd at every corner.
xrept psrc ntail VSS VSS sg13_lv_nmos w=24u l=8u ng=4  $ a whole tail, the centre column of the tail row
xrepc0 psrc PCAS LEVEL VDD sg13_lv_pmos w=29.4u l=0.8u ng=42  $ 42 split fingers at 0.3 uA, the split's density, left of the source array
xrepc1 psrc PCAS LEVEL VDD sg13_lv_pmos w=29.4u l=0.8u ng=42  $ as xrepc0, right of the source array
xrepp LEVEL psrc VDD VDD sg13_lv_pmos w=16u l=1.6u ng=2  $ two source fingers
xdums VDD psrc VDD VDD sg13_lv_pmos w=16u l=1.6u ng=2  $ the other row's middle drain column on VDD, a dummy, so both rows keep 32 fingers
* the four sources share psrc, so it is held to VDD to keep one summing node from reaching the
* other three through their gate-drain capacitance.
xcs psrc VDD cap_cmim w=36u l=36u  $ 2 pf

* summing-node dc sources
xsia IA psrc VDD VDD sg13_lv_pmos w=120u l=1.6u ng=15  $ 15 fingers of 8 um, 190 uA at tt, long for their current match
xsian IAN psrc VDD VDD sg13_lv_pmos w=120u l=1.6u ng=15  $ as xsia, matched sources
xsib IB psrc VDD VDD sg13_lv_pmos w=120u l=1.6u ng=15  $ as xsia, matched sources
xsibn IBN psrc VDD VDD sg13_lv_pmos w=120u l=1.6u ng=15  $ as xsia, matched sources
.ends fold_core
