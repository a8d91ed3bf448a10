.subckt ladder REFT TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 VSS

* 52 units of 400 ohm, REFT is the top tap at 1.04 V
xr1 low1 VSS VSS rppd w=2u l=2.82u  $ 2 um wide for matching, 2.82 um long for 400 ohm
xr2 low2 low1 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr3 low3 low2 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr4 low4 low3 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr5 low5 low4 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr6 low6 low5 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr7 low7 low6 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr8 low8 low7 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr9 low9 low8 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr10 low10 low9 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr11 low11 low10 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr12 low12 low11 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr13 low13 low12 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr14 low14 low13 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr15 low15 low14 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr16 low16 low15 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr17 low17 low16 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr18 low18 low17 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr19 low19 low18 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr20 low20 low19 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr21 low21 low20 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr22 low22 low21 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr23 low23 low22 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr24 low24 low23 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr25 low25 low24 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr26 low26 low25 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr27 TAP0 low26 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr28 TAP1 TAP0 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr29 TAP2 TAP1 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr30 TAP3 TAP2 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr31 TAP4 TAP3 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr32 TAP5 TAP4 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr33 TAP6 TAP5 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr34 TAP7 TAP6 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr35 TAP8 TAP7 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr36 TAP9 TAP8 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr37 TAP10 TAP9 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr38 TAP11 TAP10 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr39 TAP12 TAP11 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr40 TAP13 TAP12 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr41 TAP14 TAP13 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr42 TAP15 TAP14 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr43 TAP16 TAP15 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr44 TAP17 TAP16 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr45 TAP18 TAP17 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr46 TAP19 TAP18 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr47 TAP20 TAP19 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr48 TAP21 TAP20 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr49 TAP22 TAP21 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr50 TAP23 TAP22 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr51 TAP24 TAP23 VSS rppd w=2u l=2.82u  $ one of 52 equal units
xr52 REFT TAP24 VSS rppd w=2u l=2.82u  $ one of 52 equal units

* tap decoupling
* Each preamplifier's tail follows VIN, so its tap side gate pulls the tap along through
* its gate capacitance. 1 pF a tap holds that to 6% of VIN at the ladder's 4 kohm.
xc0 TAP0 VSS cap_cmim w=26u l=26u  $ 1 pF, 26 um square
xc1 TAP1 VSS cap_cmim w=26u l=26u  $ as xc0
xc2 TAP2 VSS cap_cmim w=26u l=26u  $ as xc0
xc3 TAP3 VSS cap_cmim w=26u l=26u  $ as xc0
xc4 TAP4 VSS cap_cmim w=26u l=26u  $ as xc0
xc5 TAP5 VSS cap_cmim w=26u l=26u  $ as xc0
xc6 TAP6 VSS cap_cmim w=26u l=26u  $ as xc0
xc7 TAP7 VSS cap_cmim w=26u l=26u  $ as xc0
xc8 TAP8 VSS cap_cmim w=26u l=26u  $ as xc0
xc9 TAP9 VSS cap_cmim w=26u l=26u  $ as xc0
xc10 TAP10 VSS cap_cmim w=26u l=26u  $ as xc0
xc11 TAP11 VSS cap_cmim w=26u l=26u  $ as xc0
xc12 TAP12 VSS cap_cmim w=26u l=26u  $ as xc0
xc13 TAP13 VSS cap_cmim w=26u l=26u  $ as xc0
xc14 TAP14 VSS cap_cmim w=26u l=26u  $ as xc0
xc15 TAP15 VSS cap_cmim w=26u l=26u  $ as xc0
xc16 TAP16 VSS cap_cmim w=26u l=26u  $ as xc0
xc17 TAP17 VSS cap_cmim w=26u l=26u  $ as xc0
xc18 TAP18 VSS cap_cmim w=26u l=26u  $ as xc0
xc19 TAP19 VSS cap_cmim w=26u l=26u  $ as xc0
xc20 TAP20 VSS cap_cmim w=26u l=26u  $ as xc0
xc21 TAP21 VSS cap_cmim w=26u l=26u  $ as xc0
xc22 TAP22 VSS cap_cmim w=26u l=26u  $ as xc0
xc23 TAP23 VSS cap_cmim w=26u l=26u  $ as xc0
xc24 TAP24 VSS cap_cmim w=26u l=26u  $ as xc0
.ends ladder
