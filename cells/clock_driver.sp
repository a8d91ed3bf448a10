.subckt clock_driver CLK CLKI CLKBI VDD VSS

* true path, two inversions and a pass gate in place of the third
xn1 ti1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u  $ drives the pass gate and the wide last stage
xp1 ti1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u  $ twice the nmos for a centred trip point
xn2 ti2 VDD ti1 VSS sg13_lv_nmos w=2u l=0.13u  $ always on, stands in for one inverter delay
xp2 ti2 VSS ti1 VDD sg13_lv_pmos w=3u l=0.13u  $ wider than xn2, it carries most of the rising edge
xn3 CLKI ti2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ about 185 fF: 17 latches at 5 fF plus the wire
xp3 CLKI ti2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2  $ twice xn3

* complement path, three inversions
xn4 bi1 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ half of xn1, its load is one small gate
xp4 bi1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u  $ twice xn4
xn5 bi2 bi1 VSS VSS sg13_lv_nmos w=1u l=0.13u  $ with xn6, skew within 15 ps of CLKI at every corner
xp5 bi2 bi1 VDD VDD sg13_lv_pmos w=2u l=0.13u  $ twice xn5
xn6 CLKBI bi2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  $ 17 latches at 8 fF plus the wire, and the set and reset pull-downs return here
xp6 CLKBI bi2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2  $ twice xn6

* estimated wire loads
xc1 CLKI VSS cap_cmim w=8.16u l=8.16u  $ 100 fF, a clock line along all 17 comparators
xc2 CLKBI VSS cap_cmim w=8.16u l=8.16u  $ as xc1
.ends clock_driver
