.subckt comparator INP INN CLK CLKB Q QB NBIAS VDD VSS

* input diodes
* NBIAS is left open because the mirrors and inverters bias themselves.
* These small mirrors set an input offset sigma near 0.4 uA at 2.5 uA, traded for the input pole.
xn1 INP INP VSS VSS sg13_lv_nmos w=2u l=0.5u  $ 1 um2 keeps the input pole near 600 MHz at 2.5 uA and vgs under 0.5 V at 13 uA
xn2 INN INN VSS VSS sg13_lv_nmos w=2u l=0.5u  $ matched to xn1

* current subtraction, one summing node a side
xn3 sump INP VSS VSS sg13_lv_nmos w=1u l=0.5u  $ half copy, two copies a diode hold the input gate area
xn4 pmn INN VSS VSS sg13_lv_nmos w=1u l=0.5u  $ as xn3
xp1 pmn pmn VDD VDD sg13_lv_pmos w=2u l=0.5u  $ twice the nmos width, vsg near 0.6 V at 6.5 uA slow and cold
xp2 sump pmn VDD VDD sg13_lv_pmos w=2u l=0.5u  $ matched to xp1
xn5 sumn INN VSS VSS sg13_lv_nmos w=1u l=0.5u  $ as xn3
xn6 pmp INP VSS VSS sg13_lv_nmos w=1u l=0.5u  $ as xn3
xp3 pmp pmp VDD VDD sg13_lv_pmos w=2u l=0.5u  $ as xp1
xp4 sumn pmp VDD VDD sg13_lv_pmos w=2u l=0.5u  $ as xp1

* transimpedance inverters
* Both sides carry the same mirror error at a given common mode, so it drops out of outp - outn.
* Keep the feedback devices short: at l=10u their own gate cap makes the loop ring.
xn7 outp sump VSS VSS sg13_lv_nmos w=0.3u l=1u  $ long channel for gain and about 2 uA at the trip point
xp7 outp sump VDD VDD sg13_lv_pmos w=0.6u l=1u  $ trip point near 0.5 V keeps xp2 saturated at 1.08 V
xn8 sump VDD outp VSS sg13_lv_nmos w=0.15u l=5u  $ about 150 kohm, 3 mV across outp and outn for 20 nA
xp8 sump VSS outp VDD sg13_lv_pmos w=0.15u l=5u  $ parallel to xn8 to flatten it over corners
xn9 outn sumn VSS VSS sg13_lv_nmos w=0.3u l=1u  $ as xn7
xp9 outn sumn VDD VDD sg13_lv_pmos w=0.6u l=1u  $ as xp7
xn10 sumn VDD outn VSS sg13_lv_nmos w=0.15u l=5u  $ as xn8
xp10 sumn VSS outn VDD sg13_lv_pmos w=0.15u l=5u  $ as xp8

* input gates, on while CLK is low
xn11 outp CLKB lp VSS sg13_lv_nmos w=0.3u l=0.13u  $ small switch, the latch node is a few ff
xp11 outp CLK lp VDD sg13_lv_pmos w=0.3u l=0.13u  $ paired with xn11 for charge cancellation
xn12 outn CLKB ln VSS sg13_lv_nmos w=0.3u l=0.13u  $ as xn11
xp12 outn CLK ln VDD sg13_lv_pmos w=0.3u l=0.13u  $ as xp11

* latch inverters, the shape of the transimpedance inverter so the trip points agree
xn13 xa lp VSS VSS sg13_lv_nmos w=0.3u l=1u  $ as xn7
xp13 xa lp VDD VDD sg13_lv_pmos w=0.6u l=1u  $ as xp7
xn14 xb ln VSS VSS sg13_lv_nmos w=0.3u l=1u  $ as xn7
xp14 xb ln VDD VDD sg13_lv_pmos w=0.6u l=1u  $ as xp7

* cross coupling, on while CLK is high
xn15 xa CLK ln VSS sg13_lv_nmos w=0.3u l=0.13u  $ as xn11
xp15 xa CLKB ln VDD sg13_lv_pmos w=0.3u l=0.13u  $ as xp11
xn16 xb CLK lp VSS sg13_lv_nmos w=0.3u l=0.13u  $ as xn11
xp16 xb CLKB lp VDD sg13_lv_pmos w=0.3u l=0.13u  $ as xp11

* set and reset, enabled while CLK is high
xn17 sn lp s1 VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum nand
xn18 s1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ clock at the bottom of the stack
xp17 sn lp VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ minimum nand
xp18 sn CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ minimum nand
xn19 rn ln r1 VSS sg13_lv_nmos w=0.3u l=0.13u  $ as xn17
xn20 r1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as xn18
xp19 rn ln VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as xp17
xp20 rn CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as xp18

* output latch, holds through the track phase
xn21 Q sn q1 VSS sg13_lv_nmos w=0.6u l=0.13u  $ drives 5 fF bridge plus 10 fF wire
xn22 q1 QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as xn21
xp21 Q sn VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as xn21
xp22 Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as xn21
xn23 QB rn q2 VSS sg13_lv_nmos w=0.6u l=0.13u  $ as xn21
xn24 q2 Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as xn21
xp23 QB rn VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as xn21
xp24 QB Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as xn21
.ends comparator
