putfold stability, loop gain of the comparator transimpedance stages, each loop broken at its gain-stage gate

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias pcas bias

* real source: a coarse pair held at its crossing drives both comparator inputs
vpre pre 0 {vdd-0.2}
xsource pre pre srcp srcn nbias pbias pcas vdd 0 coarse_pair
xwirep srcp 0 cap_cmim w=3.65u l=3.65u
xwiren srcn 0 cap_cmim w=3.65u l=3.65u

* both stages and the latch they drive, clock held in track
* The gate of each stage is driven through cbig. Its feedback end keeps the source, the wire
* and a replica of the gate's own capacitance, so the returned voltage sees the real node.
xstagep injp outn srcp tail nbias vdd 0 transimpedance
xstagen injn outp srcn tail nbias vdd 0 transimpedance
xgatep srcp 0 cap_cmim w=2.5u l=2.5u
xgaten srcn 0 cap_cmim w=2.5u l=2.5u
xlatch outp outn 0 vdd q qb vdd 0 latch

* loop breaks, closed at dc by the inductors
lbreakp srcp injp 1
lbreakn srcn injn 1
cbigp injp acp 1
cbign injn acn 1
vacp acp 0 dc 0 ac 1
vacn acn 0 dc 0 ac 0

.control
ac dec 50 1e5 2e10
let gain_p = db(-v(srcp)/v(injp))
let phase_p = 180/pi*cph(-v(srcp)/v(injp))
meas ac crossing_phase_p find phase_p when gain_p=0 fall=1
alter vacp acmag=0
alter vacn acmag=1
ac dec 50 1e5 2e10
let gain_n = db(-v(srcn)/v(injn))
let phase_n = 180/pi*cph(-v(srcn)/v(injn))
meas ac crossing_phase_n find phase_n when gain_n=0 fall=1
let phase_margin_deg = min(180 + ac1.crossing_phase_p, 180 + crossing_phase_n)
print phase_margin_deg
.endc
.end
