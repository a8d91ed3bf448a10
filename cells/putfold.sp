.include comparator.sp
.subckt putfold VIN REFT CLK C0 C1 C2 C3 C4 C5 C6 C7 T1 T2 T3 T4 T5 T6 T7 U O CLKI VDD VSS

* reference and bias
xladder REFT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 VSS ladder
xbias VDD VSS NBIAS PBIAS PCAS bias

* preamplifiers, one a ladder tap from 0.54 to 1.04 V
xpre0 VIN TAP0 OP0 ON0 NBIAS VDD VSS preamp
xpre1 VIN TAP1 OP1 ON1 NBIAS VDD VSS preamp
xpre2 VIN TAP2 OP2 ON2 NBIAS VDD VSS preamp
xpre3 VIN TAP3 OP3 ON3 NBIAS VDD VSS preamp
xpre4 VIN TAP4 OP4 ON4 NBIAS VDD VSS preamp
xpre5 VIN TAP5 OP5 ON5 NBIAS VDD VSS preamp
xpre6 VIN TAP6 OP6 ON6 NBIAS VDD VSS preamp
xpre7 VIN TAP7 OP7 ON7 NBIAS VDD VSS preamp
xpre8 VIN TAP8 OP8 ON8 NBIAS VDD VSS preamp
xpre9 VIN TAP9 OP9 ON9 NBIAS VDD VSS preamp
xpre10 VIN TAP10 OP10 ON10 NBIAS VDD VSS preamp
xpre11 VIN TAP11 OP11 ON11 NBIAS VDD VSS preamp
xpre12 VIN TAP12 OP12 ON12 NBIAS VDD VSS preamp
xpre13 VIN TAP13 OP13 ON13 NBIAS VDD VSS preamp
xpre14 VIN TAP14 OP14 ON14 NBIAS VDD VSS preamp
xpre15 VIN TAP15 OP15 ON15 NBIAS VDD VSS preamp
xpre16 VIN TAP16 OP16 ON16 NBIAS VDD VSS preamp
xpre17 VIN TAP17 OP17 ON17 NBIAS VDD VSS preamp
xpre18 VIN TAP18 OP18 ON18 NBIAS VDD VSS preamp
xpre19 VIN TAP19 OP19 ON19 NBIAS VDD VSS preamp
xpre20 VIN TAP20 OP20 ON20 NBIAS VDD VSS preamp
xpre21 VIN TAP21 OP21 ON21 NBIAS VDD VSS preamp
xpre22 VIN TAP22 OP22 ON22 NBIAS VDD VSS preamp
xpre23 VIN TAP23 OP23 ON23 NBIAS VDD VSS preamp
xpre24 VIN TAP24 OP24 ON24 NBIAS VDD VSS preamp
xpre25 VIN REFT OP25 ON25 NBIAS VDD VSS preamp
xavg OP0 ON0 OP1 ON1 OP2 ON2 OP3 ON3 OP4 ON4 OP5 ON5 OP6 ON6 OP7 ON7 OP8 ON8 OP9 ON9 OP10 ON10 OP11 ON11 OP12 ON12 OP13 ON13 OP14 ON14 OP15 ON15 OP16 ON16 OP17 ON17 OP18 ON18 OP19 ON19 OP20 ON20 OP21 ON21 OP22 ON22 OP23 ON23 OP24 ON24 OP25 ON25 VSS averaging

* folders and interpolation
xfold OP0 ON0 OP1 ON1 OP2 ON2 OP3 ON3 OP4 ON4 OP5 ON5 OP6 ON6 OP7 ON7 OP8 ON8 OP9 ON9 OP10 ON10 OP11 ON11 OP12 ON12 OP13 ON13 OP14 ON14 OP15 ON15 OP16 ON16 OP17 ON17 OP18 ON18 OP19 ON19 OP20 ON20 OP21 ON21 OP22 ON22 OP23 ON23 OP24 ON24 OP25 ON25 IA IAN IB IBN NBIAS PCAS LEVEL VDD VSS fold_core
xinterp IA IAN IB IBN FP0 FP1 FP2 FP3 FP4 FP5 FP6 FP7 FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 PCAS VDD interpolator

* coarse pairs on the fold boundaries 0.68 to 0.92 V
xcoarse1 OP7 ON7 KP1 KN1 NBIAS PBIAS PCAS VDD VSS coarse_pair
xcoarse2 OP9 ON9 KP2 KN2 NBIAS PBIAS PCAS VDD VSS coarse_pair
xcoarse3 OP11 ON11 KP3 KN3 NBIAS PBIAS PCAS VDD VSS coarse_pair
xcoarse4 OP13 ON13 KP4 KN4 NBIAS PBIAS PCAS VDD VSS coarse_pair
xcoarse5 OP15 ON15 KP5 KN5 NBIAS PBIAS PCAS VDD VSS coarse_pair
xcoarse6 OP17 ON17 KP6 KN6 NBIAS PBIAS PCAS VDD VSS coarse_pair
xcoarse7 OP19 ON19 KP7 KN7 NBIAS PBIAS PCAS VDD VSS coarse_pair

* range pairs, each split over two neighbouring preamplifiers to sit at 0.63 and 0.97 V
xunder4 OP4 ON4 UP UN NBIAS PBIAS PCAS VDD VSS coarse_pair
xunder5 OP5 ON5 UP UN NBIAS PBIAS PCAS VDD VSS coarse_pair
xover21 OP21 ON21 OVP OVN NBIAS PBIAS PCAS VDD VSS coarse_pair
xover22 OP22 ON22 OVP OVN NBIAS PBIAS PCAS VDD VSS coarse_pair

* comparators
xclock CLK CLKI CLKBI VDD VSS clock_driver
xfine0 FP0 FN0 CLKI CLKBI C0 CB0 NBIAS VDD VSS comparator
xfine1 FP1 FN1 CLKI CLKBI C1 CB1 NBIAS VDD VSS comparator
xfine2 FP2 FN2 CLKI CLKBI C2 CB2 NBIAS VDD VSS comparator
xfine3 FP3 FN3 CLKI CLKBI C3 CB3 NBIAS VDD VSS comparator
xfine4 FP4 FN4 CLKI CLKBI C4 CB4 NBIAS VDD VSS comparator
xfine5 FP5 FN5 CLKI CLKBI C5 CB5 NBIAS VDD VSS comparator
xfine6 FP6 FN6 CLKI CLKBI C6 CB6 NBIAS VDD VSS comparator
xfine7 FP7 FN7 CLKI CLKBI C7 CB7 NBIAS VDD VSS comparator
xcoarsecmp1 KP1 KN1 CLKI CLKBI T1 TB1 NBIAS VDD VSS coarse_comparator
xcoarsecmp2 KP2 KN2 CLKI CLKBI T2 TB2 NBIAS VDD VSS coarse_comparator
xcoarsecmp3 KP3 KN3 CLKI CLKBI T3 TB3 NBIAS VDD VSS coarse_comparator
xcoarsecmp4 KP4 KN4 CLKI CLKBI T4 TB4 NBIAS VDD VSS coarse_comparator
xcoarsecmp5 KP5 KN5 CLKI CLKBI T5 TB5 NBIAS VDD VSS coarse_comparator
xcoarsecmp6 KP6 KN6 CLKI CLKBI T6 TB6 NBIAS VDD VSS coarse_comparator
xcoarsecmp7 KP7 KN7 CLKI CLKBI T7 TB7 NBIAS VDD VSS coarse_comparator
xundercmp UN UP CLKI CLKBI U UB NBIAS VDD VSS coarse_comparator pairs=2
xovercmp OVP OVN CLKI CLKBI O OB NBIAS VDD VSS coarse_comparator pairs=2

* estimated wire loads, 0.2 fF/um of route on the upper metals
xwvin VIN VSS cap_cmim w=7.30u l=7.30u  $ 400 um along the 26 preamplifiers
xwfp0 FP0 VSS cap_cmim w=1.63u l=1.63u  $ 20 um from the interpolator to a comparator placed beside it
xwfn0 FN0 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfp1 FP1 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfn1 FN1 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfp2 FP2 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfn2 FN2 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfp3 FP3 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfn3 FN3 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfp4 FP4 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfn4 FN4 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfp5 FP5 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfn5 FN5 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfp6 FP6 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfn6 FN6 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfp7 FP7 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwfn7 FN7 VSS cap_cmim w=1.63u l=1.63u  $ as xwfp0
xwkp1 KP1 VSS cap_cmim w=2.58u l=2.58u  $ 50 um from a coarse pair to its comparator
xwkn1 KN1 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkp2 KP2 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkn2 KN2 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkp3 KP3 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkn3 KN3 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkp4 KP4 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkn4 KN4 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkp5 KP5 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkn5 KN5 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkp6 KP6 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkn6 KN6 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkp7 KP7 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwkn7 KN7 VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwup UP VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwun UN VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwovp OVP VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwovn OVN VSS cap_cmim w=2.58u l=2.58u  $ as xwkp1
xwqc0 C0 VSS cap_cmim w=3.65u l=3.65u  $ 100 um from a comparator to the encoder
xwqc1 C1 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqc2 C2 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqc3 C3 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqc4 C4 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqc5 C5 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqc6 C6 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqc7 C7 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqt1 T1 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqt2 T2 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqt3 T3 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqt4 T4 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqt5 T5 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqt6 T6 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqt7 T7 VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqu U VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0
xwqo O VSS cap_cmim w=3.65u l=3.65u  $ as xwqc0

* estimated wire loads of the nodes between the preamplifiers and the core, which is placed in tap
* order with each preamplifier over its folding pair; a preamplifier that drives a coarse or range pair
* has a second branch to it
xwop0 OP0 VSS cap_cmim w=1.63u l=1.63u  $ 20 um, to its folding pair
xwon0 ON0 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop1 OP1 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon1 ON1 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop2 OP2 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon2 ON2 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop3 OP3 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon3 ON3 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop4 OP4 VSS cap_cmim w=2.31u l=2.31u  $ 40 um, to its folding pair and its coarse or range pair
xwon4 ON4 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop5 OP5 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwon5 ON5 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop6 OP6 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon6 ON6 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop7 OP7 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwon7 ON7 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop8 OP8 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon8 ON8 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop9 OP9 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwon9 ON9 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop10 OP10 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon10 ON10 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop11 OP11 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwon11 ON11 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop12 OP12 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon12 ON12 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop13 OP13 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwon13 ON13 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop14 OP14 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon14 ON14 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop15 OP15 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwon15 ON15 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop16 OP16 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon16 ON16 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop17 OP17 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwon17 ON17 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop18 OP18 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon18 ON18 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop19 OP19 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwon19 ON19 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop20 OP20 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon20 ON20 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop21 OP21 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwon21 ON21 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop22 OP22 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwon22 ON22 VSS cap_cmim w=2.31u l=2.31u  $ as xwop4
xwop23 OP23 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon23 ON23 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop24 OP24 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon24 ON24 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwop25 OP25 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0
xwon25 ON25 VSS cap_cmim w=1.63u l=1.63u  $ as xwop0

* estimated wire loads of the summing nodes and bias lines
xwia IA VSS cap_cmim w=2.58u l=2.58u  $ 50 um from the core to the interpolator; the lines along the core are in its extraction
xwian IAN VSS cap_cmim w=2.58u l=2.58u  $ as xwia
xwib IB VSS cap_cmim w=2.58u l=2.58u  $ as xwia
xwibn IBN VSS cap_cmim w=2.58u l=2.58u  $ as xwia
xwnbias NBIAS VSS cap_cmim w=10.3u l=10.3u  $ 800 um along the preamplifiers, the core and the comparators
xwpbias PBIAS VSS cap_cmim w=5.16u l=5.16u  $ 200 um along the coarse and range pairs
xwpcas PCAS VSS cap_cmim w=6.32u l=6.32u  $ 300 um along the interpolator and the coarse and range pairs
.ends putfold
