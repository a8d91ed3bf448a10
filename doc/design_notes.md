# Design notes

Failures met while designing Putfold, with their cause and fix.

## Wide PMOS fingers collapse in the kit model

Symptom: a summing-node source drawn as one 288 um finger carried 3 uA instead of 90 uA, and a 288 um device of 12 fingers carried 168 uA.

Cause: the sg13_lv_pmos model loses drain current per micron once a finger is wider than about 16 um, and the NMOS gains current per micron with finger width (1.39 uA/um at 8 um fingers, 2.4 uA/um at 48 um, at the NBIAS level). A mirror whose devices have other finger widths than its reference is off by tens of percent.

Fix: every mirrored device is built from 8 um fingers with `ng`, the width of the bias unit. Interpolator cascodes, which divide a current by their width ratio, use 1 um fingers throughout.

## Tail currents above their ratio

Symptom: the preamplifier tails drew 86 uA where 75 uA was meant, and the converter 3.5 mA at 1.2 V.

Cause: the tails sit at 0.47 V drain voltage against 0.32 V on the bias diode, and channel-length modulation at L = 2 um adds 14%.

Fix: five units (40 um) a tail, which gives 54 uA, and the loads raised to 7 kohm to keep the preamplifier gain near 4.

## Slow ramp simulation

Symptom: the 6.6 us ramp needed about 30 minutes of one thread.

Cause: a maximum step of 0.1 ns from the transient's print step, reltol of 1e-4, and ngspice lowering trtol to 1 because the deck holds XSPICE bridges.

Fix: print step 1 ns, the default reltol, and `.option xtrtol=7`. A 600 ns piece went from 156 s to 45 s.

## Single-ended comparator offset

Symptom: a first comparator with one current-subtraction node decided 6 to 9 mV late at the typical corner.

Cause: its input mirrors copy current with unequal drain voltages, an error of about 0.3 uA at 2.5 uA, which appears whole as offset.

Fix: the subtraction is made on both sides, so the mirror error is common to the two transimpedance outputs and cancels.

## Start-up hidden by the supply ramp

Symptom: with the start-up injector removed, the bias still came up within 3 us, so the start-up fault passed.

Cause: the supply ramp coupled the core's gates into conduction and it grew out of leakage.

Fix: 1 pF hold capacitors from the PMOS gates to VDD and from the NMOS gates to VSS, so that the core stays off without the injector.
