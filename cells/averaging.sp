.subckt averaging OP0 ON0 OP1 ON1 OP2 ON2 OP3 ON3 OP4 ON4 OP5 ON5 OP6 ON6 OP7 ON7 OP8 ON8 OP9 ON9 OP10 ON10 OP11 ON11 OP12 ON12 OP13 ON13 OP14 ON14 OP15 ON15 OP16 ON16 OP17 ON17 OP18 ON18 OP19 ON19 OP20 ON20 OP21 ON21 OP22 ON22 OP23 ON23 OP24 ON24 OP25 ON25 VSS

* both outputs of every preamplifier joined to its neighbours
* the ends are left open: the five guard preamplifiers beyond each end of the full scale are saturated
* alike whenever a crossing is in range, so the missing neighbour would carry no current.
xrp0 OP0 OP1 VSS rppd w=1u l=10u  $ 2.6 kohm, 0.4 of a load, averages over about three preamplifiers
xrn0 ON0 ON1 VSS rppd w=1u l=10u  $ as xrp0
xrp1 OP1 OP2 VSS rppd w=1u l=10u  $ as xrp0
xrn1 ON1 ON2 VSS rppd w=1u l=10u  $ as xrp0
xrp2 OP2 OP3 VSS rppd w=1u l=10u  $ as xrp0
xrn2 ON2 ON3 VSS rppd w=1u l=10u  $ as xrp0
xrp3 OP3 OP4 VSS rppd w=1u l=10u  $ as xrp0
xrn3 ON3 ON4 VSS rppd w=1u l=10u  $ as xrp0
xrp4 OP4 OP5 VSS rppd w=1u l=10u  $ as xrp0
xrn4 ON4 ON5 VSS rppd w=1u l=10u  $ as xrp0
xrp5 OP5 OP6 VSS rppd w=1u l=10u  $ as xrp0
xrn5 ON5 ON6 VSS rppd w=1u l=10u  $ as xrp0
xrp6 OP6 OP7 VSS rppd w=1u l=10u  $ as xrp0
xrn6 ON6 ON7 VSS rppd w=1u l=10u  $ as xrp0
xrp7 OP7 OP8 VSS rppd w=1u l=10u  $ as xrp0
xrn7 ON7 ON8 VSS rppd w=1u l=10u  $ as xrp0
xrp8 OP8 OP9 VSS rppd w=1u l=10u  $ as xrp0
xrn8 ON8 ON9 VSS rppd w=1u l=10u  $ as xrp0
xrp9 OP9 OP10 VSS rppd w=1u l=10u  $ as xrp0
xrn9 ON9 ON10 VSS rppd w=1u l=10u  $ as xrp0
xrp10 OP10 OP11 VSS rppd w=1u l=10u  $ as xrp0
xrn10 ON10 ON11 VSS rppd w=1u l=10u  $ as xrp0
xrp11 OP11 OP12 VSS rppd w=1u l=10u  $ as xrp0
xrn11 ON11 ON12 VSS rppd w=1u l=10u  $ as xrp0
xrp12 OP12 OP13 VSS rppd w=1u l=10u  $ as xrp0
xrn12 ON12 ON13 VSS rppd w=1u l=10u  $ as xrp0
xrp13 OP13 OP14 VSS rppd w=1u l=10u  $ as xrp0
xrn13 ON13 ON14 VSS rppd w=1u l=10u  $ as xrp0
xrp14 OP14 OP15 VSS rppd w=1u l=10u  $ as xrp0
xrn14 ON14 ON15 VSS rppd w=1u l=10u  $ as xrp0
xrp15 OP15 OP16 VSS rppd w=1u l=10u  $ as xrp0
xrn15 ON15 ON16 VSS rppd w=1u l=10u  $ as xrp0
xrp16 OP16 OP17 VSS rppd w=1u l=10u  $ as xrp0
xrn16 ON16 ON17 VSS rppd w=1u l=10u  $ as xrp0
xrp17 OP17 OP18 VSS rppd w=1u l=10u  $ as xrp0
xrn17 ON17 ON18 VSS rppd w=1u l=10u  $ as xrp0
xrp18 OP18 OP19 VSS rppd w=1u l=10u  $ as xrp0
xrn18 ON18 ON19 VSS rppd w=1u l=10u  $ as xrp0
xrp19 OP19 OP20 VSS rppd w=1u l=10u  $ as xrp0
xrn19 ON19 ON20 VSS rppd w=1u l=10u  $ as xrp0
xrp20 OP20 OP21 VSS rppd w=1u l=10u  $ as xrp0
xrn20 ON20 ON21 VSS rppd w=1u l=10u  $ as xrp0
xrp21 OP21 OP22 VSS rppd w=1u l=10u  $ as xrp0
xrn21 ON21 ON22 VSS rppd w=1u l=10u  $ as xrp0
xrp22 OP22 OP23 VSS rppd w=1u l=10u  $ as xrp0
xrn22 ON22 ON23 VSS rppd w=1u l=10u  $ as xrp0
xrp23 OP23 OP24 VSS rppd w=1u l=10u  $ as xrp0
xrn23 ON23 ON24 VSS rppd w=1u l=10u  $ as xrp0
xrp24 OP24 OP25 VSS rppd w=1u l=10u  $ as xrp0
xrn24 ON24 ON25 VSS rppd w=1u l=10u  $ as xrp0
.ends averaging
