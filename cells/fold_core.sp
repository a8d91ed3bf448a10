.subckt fold_core OP0 ON0 OP1 ON1 OP2 ON2 OP3 ON3 OP4 ON4 OP5 ON5 OP6 ON6 OP7 ON7 OP8 ON8 OP9 ON9 OP10 ON10 OP11 ON11 OP12 ON12 OP13 ON13 OP14 ON14 OP15 ON15 OP16 ON16 OP17 ON17 OP18 ON18 OP19 ON19 OP20 ON20 OP21 ON21 OP22 ON22 OP23 ON23 OP24 ON24 OP25 ON25 IA IAN IB IBN NBIAS PBIAS VDD VSS

* folder A, pairs on taps 0.56 to 1.04 V
xma0p IA OP1 ta0 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ w/l 40 keeps 5 uA a side below inversion coefficient 0.1
xma0n IAN ON1 ta0 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ matched to its partner
xta0 ta0 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma1p IAN OP3 ta1 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma1n IA ON3 ta1 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta1 ta1 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma2p IA OP5 ta2 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma2n IAN ON5 ta2 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta2 ta2 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma3p IAN OP7 ta3 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma3n IA ON7 ta3 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta3 ta3 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma4p IA OP9 ta4 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma4n IAN ON9 ta4 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta4 ta4 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma5p IAN OP11 ta5 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma5n IA ON11 ta5 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta5 ta5 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma6p IA OP13 ta6 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma6n IAN ON13 ta6 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta6 ta6 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma7p IAN OP15 ta7 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma7n IA ON15 ta7 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta7 ta7 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma8p IA OP17 ta8 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma8n IAN ON17 ta8 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta8 ta8 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma9p IAN OP19 ta9 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma9n IA ON19 ta9 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta9 ta9 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma10p IA OP21 ta10 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma10n IAN ON21 ta10 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta10 ta10 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma11p IAN OP23 ta11 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma11n IA ON23 ta11 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta11 ta11 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xma12p IA OP25 ta12 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xma12n IAN ON25 ta12 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xta12 ta12 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit

* folder B, pairs on taps 0.54 to 1.02 V
xmb0p IB OP0 tb0 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb0n IBN ON0 tb0 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb0 tb0 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb1p IBN OP2 tb1 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb1n IB ON2 tb1 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb1 tb1 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb2p IB OP4 tb2 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb2n IBN ON4 tb2 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb2 tb2 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb3p IBN OP6 tb3 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb3n IB ON6 tb3 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb3 tb3 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb4p IB OP8 tb4 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb4n IBN ON8 tb4 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb4 tb4 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb5p IBN OP10 tb5 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb5n IB ON10 tb5 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb5 tb5 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb6p IB OP12 tb6 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb6n IBN ON12 tb6 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb6 tb6 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb7p IBN OP14 tb7 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb7n IB ON14 tb7 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb7 tb7 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb8p IB OP16 tb8 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb8n IBN ON16 tb8 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb8 tb8 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb9p IBN OP18 tb9 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb9n IB ON18 tb9 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb9 tb9 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb10p IB OP20 tb10 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb10n IBN ON20 tb10 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb10 tb10 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb11p IBN OP22 tb11 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb11n IB ON22 tb11 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb11 tb11 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit
xmb12p IB OP24 tb12 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xmb12n IBN ON24 tb12 VSS sg13_lv_nmos w=16u l=0.4u ng=2  $ as xma0p, every pair alike
xtb12 tb12 NBIAS VSS VSS sg13_lv_nmos w=8u l=2u  $ one 10 uA bias unit

* summing-node dc sources
xsia IA PBIAS VDD VDD sg13_lv_pmos w=320u l=2u ng=40  $ ten 10 uA units, 2.5 Iss above the peak sink for cascode gm
xsian IAN PBIAS VDD VDD sg13_lv_pmos w=320u l=2u ng=40  $ as xsia, matched sources
xsib IB PBIAS VDD VDD sg13_lv_pmos w=320u l=2u ng=40  $ as xsia, matched sources
xsibn IBN PBIAS VDD VDD sg13_lv_pmos w=320u l=2u ng=40  $ as xsia, matched sources
.ends fold_core
