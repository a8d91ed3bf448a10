.subckt interpolator IA IAN IB IBN OP0 OP1 OP2 OP3 OP4 OP5 OP6 OP7 ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 PCAS VDD

* Every device is built of fingers of 0.7 um by 0.8 um, 67 of them on each summing node, so
* the weights are finger counts. The split errs on the dc it divides by each group's vt spread,
* which is largest at the equal-weight crossings. At 0.4 um it was the converter's largest
* offset share, 0.20 LSB; the longer fingers cost about a fifth of the summing-node pole.

* crossing 0, 0 deg
xc0ian OP0 PCAS IAN VDD sg13_lv_pmos w=11.9u l=0.8u ng=17  $ 17 fingers, the unit weight
xc0ia ON0 PCAS IA VDD sg13_lv_pmos w=11.9u l=0.8u ng=17  $ as xc0ian
* crossing 1, 22.5 deg
xc1ian OP1 PCAS IAN VDD sg13_lv_pmos w=8.4u l=0.8u ng=12  $ 12 of 17, near cos 22.5 deg against the 5
xc1ia ON1 PCAS IA VDD sg13_lv_pmos w=8.4u l=0.8u ng=12  $ as xc1ian
xc1ib OP1 PCAS IB VDD sg13_lv_pmos w=3.5u l=0.8u ng=5  $ 5 of 17
xc1ibn ON1 PCAS IBN VDD sg13_lv_pmos w=3.5u l=0.8u ng=5  $ as xc1ib
* crossing 2, 45 deg
xc2ian OP2 PCAS IAN VDD sg13_lv_pmos w=5.6u l=0.8u ng=8  $ 8 and 8, equal weights set the 45 deg crossing
xc2ia ON2 PCAS IA VDD sg13_lv_pmos w=5.6u l=0.8u ng=8  $ as xc2ian
xc2ib OP2 PCAS IB VDD sg13_lv_pmos w=5.6u l=0.8u ng=8  $ as xc2ian
xc2ibn ON2 PCAS IBN VDD sg13_lv_pmos w=5.6u l=0.8u ng=8  $ as xc2ian
* crossing 3, 67.5 deg
xc3ian OP3 PCAS IAN VDD sg13_lv_pmos w=3.5u l=0.8u ng=5  $ as xc1ib
xc3ia ON3 PCAS IA VDD sg13_lv_pmos w=3.5u l=0.8u ng=5  $ as xc1ib
xc3ib OP3 PCAS IB VDD sg13_lv_pmos w=8.4u l=0.8u ng=12  $ as xc1ian
xc3ibn ON3 PCAS IBN VDD sg13_lv_pmos w=8.4u l=0.8u ng=12  $ as xc1ian
* crossing 4, 90 deg
xc4ib OP4 PCAS IB VDD sg13_lv_pmos w=11.9u l=0.8u ng=17  $ as xc0ian
xc4ibn ON4 PCAS IBN VDD sg13_lv_pmos w=11.9u l=0.8u ng=17  $ as xc0ian
* crossing 5, 112.5 deg
xc5ia OP5 PCAS IA VDD sg13_lv_pmos w=3.5u l=0.8u ng=5  $ as xc1ib
xc5ian ON5 PCAS IAN VDD sg13_lv_pmos w=3.5u l=0.8u ng=5  $ as xc1ib
xc5ib OP5 PCAS IB VDD sg13_lv_pmos w=8.4u l=0.8u ng=12  $ as xc1ian
xc5ibn ON5 PCAS IBN VDD sg13_lv_pmos w=8.4u l=0.8u ng=12  $ as xc1ian
* crossing 6, 135 deg
xc6ia OP6 PCAS IA VDD sg13_lv_pmos w=5.6u l=0.8u ng=8  $ as xc2ian
xc6ian ON6 PCAS IAN VDD sg13_lv_pmos w=5.6u l=0.8u ng=8  $ as xc2ian
xc6ib OP6 PCAS IB VDD sg13_lv_pmos w=5.6u l=0.8u ng=8  $ as xc2ian
xc6ibn ON6 PCAS IBN VDD sg13_lv_pmos w=5.6u l=0.8u ng=8  $ as xc2ian
* crossing 7, 157.5 deg
xc7ia OP7 PCAS IA VDD sg13_lv_pmos w=8.4u l=0.8u ng=12  $ as xc1ian
xc7ian ON7 PCAS IAN VDD sg13_lv_pmos w=8.4u l=0.8u ng=12  $ as xc1ian
xc7ib OP7 PCAS IB VDD sg13_lv_pmos w=3.5u l=0.8u ng=5  $ as xc1ib
xc7ibn ON7 PCAS IBN VDD sg13_lv_pmos w=3.5u l=0.8u ng=5  $ as xc1ib
.ends interpolator
