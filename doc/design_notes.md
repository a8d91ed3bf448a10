# Design notes

Failures met while designing Putfold, with their cause and fix. The figures here come from schematic simulations at the corner named, made while designing with `signoff sim` or with short decks outside the repository, so they describe the design as it was at that step. The current figures are in the README.

## Wide PMOS fingers collapse in the kit model

Symptom: a summing-node source drawn as one 288 um finger carried 3 uA instead of 90 uA, and a 288 um device of 12 fingers carried 168 uA.

Cause: the sg13_lv_pmos model loses drain current per micron once a finger is wider than about 16 um, and the NMOS gains current per micron with finger width (1.39 uA/um at 8 um fingers, 2.4 uA/um at 48 um, at the NBIAS level). A mirror whose devices have other finger widths than its reference is off by tens of percent.

Fix: every mirrored device is built from 8 um fingers with `ng`, the width of the bias unit. Interpolator cascodes, which divide a current by their width ratio, use 1 um fingers throughout.

## Tail currents above their ratio

Symptom: the preamplifier tails drew 86 uA where 75 uA was meant, and the converter 3.5 mA at 1.2 V.

Cause: the tails sit at 0.47 V drain voltage against 0.32 V on the bias diode, and channel-length modulation at L = 2 um adds 14%.

Fix: five units (40 um) a tail, which gives 54 uA, and the loads raised to 7 kohm to keep the preamplifier gain near 4.

## Slow ramp simulation

Symptom: the 6.6 us ramp needed about 30 minutes of one thread, and after a first round of fixes the sndr run still took 12 minutes.

Cause: a maximum step of 0.1 ns from the transient's print step, reltol of 1e-4, ngspice lowering trtol to 1 because the deck holds XSPICE bridges, and the 17 comparators, which take 87% of the device evaluations (a 300 ns piece ran its transient in 2.9 s with the comparators replaced by their input diodes, against 22.1 s with them).

Fix: print step 1 ns, the default reltol, `.option xtrtol=7` and trapezoidal integration, which needs a quarter fewer Newton iterations on the same piece. A leaner comparator is the remaining lever.

## Single-ended comparator offset

Symptom: a first comparator with one current-subtraction node decided 6 to 9 mV late at the typical corner.

Cause: its input mirrors copy current with unequal drain voltages, an error of about 0.3 uA at 2.5 uA, which appears whole as offset.

Fix: the subtraction is made on both sides, so the mirror error is common to the two transimpedance outputs and cancels.

## Start-up hidden by the supply ramp

Symptom: with the start-up injector removed, the bias still came up within 3 us, so the start-up fault passed.

Cause: the supply ramp coupled the core's gates into conduction and it grew out of leakage.

Fix: 1 pF hold capacitors from the PMOS gates to VDD and from the NMOS gates to VSS, so that the core stays off without the injector.

## Ladder taps pulled along by VIN

Symptom: the first bandwidth run gave 26 MHz at tt, with the preamplifier output falling from 10.8 dB at low frequency.

Cause: each preamplifier's tail follows VIN, and the tap-side input device couples it into its ladder tap through about 60 fF of gate capacitance. The ladder has about 4 kohm at a middle tap, so at 100 MHz the taps moved by 44% of VIN and cancelled that much of the preamplifier input.

Fix: 1 pF of cap_cmim from every tap to VSS, which holds the tap movement to 6%. The bandwidth rose to 58 MHz at tt, where the summing nodes now set it.

## Output latch state lost in the ramp

Symptom: the ramp counted one or three comparator outputs that changed 3 to 4 ns after the falling clock edge (ff_hot, then tt), with both set and reset inputs of the NAND latch inactive.

Cause: a simulation artifact. At ngspice's default reltol of 1e-3 the steps grow to about 1 ns while the latch nodes swing at the start of track, and Newton settles the output latch in its other stable state. The same tt ramp at reltol 1e-4 showed no such change, and at ff_hot the 20 fF wire load on each comparator output, which the top now carries, removed it too.

Fix: the hold bench, 32 conversions over the first folds at reltol 1e-4, judges the outputs through the track phase (row track_hold). The ramp and sndr benches keep the default tolerance, which keeps them near 7 minutes of one thread, and their codes are read on the falling edge before any such change.

## Summing nodes limit the folding bandwidth

Symptom: 46 MHz at ss_cold, with SNDR 32.6 dB there.

Cause: each summing node carried about 0.55 pF (summing-node source 165 fF, 13 pair drains 143 fF, 67 one-micron cascode fingers 226 fF, wire 40 fF) against 1/gm of cascodes that carried 15 uA.

Fix (partial): the interpolator cascodes were shortened from 1 to 0.5 um and the summing-node sources raised from nine to ten units, so the cascodes carry about 25 uA. The bandwidth rose to 75 MHz at ss_cold and SNDR to 33.7 dB. The chain is still short of 160 MHz, because the VIN node, the preamplifier output, the summing nodes and the comparator inputs all sit between 150 and 300 MHz.

## Fold parity taken from one comparator

Symptom: under mismatch, runs of up to 11 codes moved by a whole fold (static bench, 20 samples at tt, first converter).

Cause: the encoder took the fold parity from fine comparator 0 alone, so one offset in that comparator's path flipped the parity and the coarse correction then chose the wrong fold.

Fix: the encoder decodes the fine code as a whole. It takes the nearest of the 16 states of the circular code (the fewest comparators in disagreement), and where the two states on either side of one state tie as nearest, that state. The tie rule matters: a first version that took the lower of two tied states still lost 2 LSB when one comparator crossed after its neighbour, because that leaves two states one LSB either side of the truth at equal distance. benches/static.py keeps a copy of these rules, and a test runs all 2^17 comparator words through rtl/encoder.sv in Icarus against it.

## Slow clocked offset run

Symptom: the static bench took 5 minutes of one thread at tt once it measured the comparators' clocked offsets, against 1 minute before.

Cause: the 1.33 us clocked run was asked for a 0.5 ns print step, which ngspice also takes as the largest time step, and the XSPICE bridges of the encoder inputs lower trtol to 1.

Fix: a 1 ns print step, `.option xtrtol=7` and trapezoidal integration in the static deck, as in the converter's own transients.

## Timestep too small in the clocked offset run

Symptom: one of eight mismatch samples of the static bench stopped at 701 ns of its clocked run with 'timestep too small' (tt, sample 5).

Cause: trapezoidal integration together with the offset injection, whose current had a sharp corner at zero drive (max of zero and the drive), which the staircase crosses for the comparators that balance near mid scale.

Fix: the injection's corner is rounded (each side carries half of the drive plus half of the root of its square and 0.01 uA squared, so the two sides still differ by exactly the drive), and the clocked run keeps the gear integration of the project's settings.

## Bandwidth read on a virtual ground

Symptom: with the transimpedance comparator in place, the bandwidth bench gave 150 MHz at tt, 40 MHz more than the stage poles allowed.

Cause: the bench read the voltage across the comparator inputs. With a diode input that voltage follows the current, but a transimpedance input is a virtual ground whose impedance rises with frequency, so its voltage falls later than the current does.

Fix: the bench reads the transimpedance outputs (outp and outn of fine comparators 0 and 1), which the latch decides on. The same run gives 108 MHz at tt.

## Latch offset of the first StrongARM

Symptom: the clocked part of the comparator offset was 192 nA sigma (block deck, 30 samples at tt).

Cause: the PMOS input pair runs strongly on, so little difference has built up before the minimum-size cross-coupled devices regenerate, and their mismatch decides.

Fix: input pair of 4 um2 and cross-coupled devices of 1 to 2 um2, which gave 122 nA for the whole comparator with 88 nA from the latch.

## Comparator input too low on fast devices

Symptom: the comparator input node sat at 0.24 V at ff_hot, below the 0.28 V that keeps the interpolator's cascodes saturated.

Cause: the transimpedance gain device runs in weak inversion, and its VT is low when hot.

Fix: the two stages share a tail resistor, which lifts both inputs by about 0.1 V and is a virtual ground for the difference. At 8 to 10 uA with ff devices and wcs resistors this left the gain device 0.05 V of Vds and the stage bandwidth fell to 47 MHz, so the feedback resistor was cut to 42 kohm and a 5 uA sink takes the crossing's DC at the input.

## Summing-node sources short at ss_cold

Symptom: with a plain diode replica, the held remainder was 10.9 uA at ss_cold against 20 uA at tt.

Cause: the replica source had 0.67 V across it against 0.28 V on the summing-node sources.

Fix: an rppd in the replica's drain lifts it to the summing-node level, so both see the same Vsd. The remainder then follows the tail current (13 uA at ss_cold, 24 at tt, 41 at ff_hot).

## Folding tails across corners

Symptom: tails of 18.6, 27 and 38.8 uA at ss_cold, tt and ff_hot, and the pair's own tanh scale 42% larger at ff_hot.

Cause: the tails were mirrored from PBIAS, and the pairs ran in strong inversion.

Fix: the tails hang on their own long diode fed from one NBIAS unit, and the pairs run near weak inversion (24u/0.5u), whose scale follows the preamplifier gain over corners.

## Summing-node level follows the supply

Symptom: the summing nodes rise 50 to 60 mV from 1.08 to 1.32 V.

Cause: the beta-multiplier core's current moves about 10% over that range, and the level is a resistor drop fed from it.

Fix: not made yet. A supply-insensitive core, or a level referred to VDD, is needed.

## Bias current over the supply

Symptom: the NBIAS unit current rose 10.9, 9.5 and 8.2% from 1.08 to 1.32 V at ss_cold, tt and ff_hot temperatures, and the tanh scale fell with it to 19.83 mV with ss devices at 1.32 V and 0 C, while ff devices at 1.08 V and 70 C gave 27.94 mV.

Cause: the supply step landed on the drains of xn2, of the mirror device xp1 and of the NBIAS copy xp3. The core turns a mirror ratio error into a current error through the logarithm of its ratio, so a few percent of channel-length modulation became 8 to 11% of current.

Fix: a PMOS cascode over every mirror device, whose gate sits a narrow diode's VSG below VDD, and an NMOS cascode over xn2 and over the PBIAS copy, whose gate is the core level plus a cascode VGS. The unit current now moves 0.62, 0.55 and 0.52% over the supply range (block deck with the line's load, unit drain at 0.45 V). The NMOS cascodes' gate line is fed from the PMOS mirror, which carries nothing in the zero state, so a second injector on the kick line lifts it until the core runs. The cascoded mirror carries less at the same resistor, and xr1 went from 52 to 44.5 um, which also centres the tanh scale over the corners.

## Drawn core

Symptom: a string of failures while the fold_core script was brought up. The kit's cap_cmim generator drew 30 um where 36 um was asked; LVS reported the rppd without its EXTBlock layer; the resistor landed 0.5 um off with its end open; KLayout reported metal4 width and spacing at the summing-line risers; IA and IAN coupled by 17.9 fF.

Cause: the generator's default wmax and lmax of 30 um; Magic writes no EXTBlock shapes for rppd; a Tcl integer division (1/2 is 0); 0.2 um risers 0.2 um apart; summing lines 0.5 um apart.

Fix: wmax and lmax passed to the generator; an EXTBlock mask hint drawn over the resistor with Magic's own commands; every division in floating point; risers 0.3 um wide and 0.7 um apart; summing lines 3.3 um apart, which cut the IA to IAN coupling to 5 fF.

## Metastable latch in the clocked offset run

Symptom: one of ten budget samples (preamplifier mismatch only, tt, sample 2) stopped with 'timestep too small' at 702 ns of the clocked run, 2 ns after the decision edge of the staircase's middle step.

Cause: the middle step put exactly the track balance found by the DC sweep on the comparators, so a latch with almost nothing at its inputs was asked to decide and stayed metastable.

Fix: the steps sit half a step (50 nA) off the balance, 24 steps from -1.15 to 1.15 uA.

## Offset budget of the redesigned blocks

`make budget` (benches/budget.py, the static bench on the schematics with the kit's mismatch on in one group of cells at a time, 10 samples at tt, the StrongARM latch of the first redesign) gave the table below. The comparator group is transimpedance and latch, preamp is preamp and averaging, other is ladder, bias, coarse_pair and clock_driver. One preamplifier sample stopped in its clocked run (see the metastable latch above). The whole converter with all mismatch on gave INL of 0.45 to 1.34 LSB and an offset sigma of 1.85 mV (mean of the 20 CI samples at tt, `signoff sim signoff/putfold.toml static --corner tt --samples 20`).

| Block with mismatch | Samples | Comparator path, sigma (LSB) | Fold to fold, sigma (LSB) | Rms about the line (LSB) | Worst INL (LSB) | Worst missing codes |
|---|---|---|---|---|---|---|
| comparator | 10 of 10 | 0.191 | 0.027 | 0.194 | 0.62 | 0 |
| preamp | 9 of 10 | 0.067 | 0.087 | 0.110 | 0.32 | 0 |
| other | 10 of 10 | 0.057 | 0.029 | 0.064 | 0.13 | 0 |
| fold_core | 10 of 10 | 0.162 | 0.101 | 0.191 | 0.50 | 0 |
| interpolator | 10 of 10 | 0.364 | 0.098 | 0.379 | 1.20 | 4 |

The interpolator's split is the largest share. Its cascodes divide about 25 uA of held remainder a node with 0.7 um by 0.15 um fingers, whose current error is that DC times their VT spread over n UT, and the signal at a comparator input is only 0.65 to 1 uA per LSB, because a full-weight crossing takes 17 of the 67 fingers on a node.

## Folding pairs in triode at ff_hot

Symptom: the summing nodes carried 744 fF at ff_hot against 485 fF at tt, and the folding bandwidth there was 92 MHz (bandwidth bench). With fast devices at 1.08 V and 70 C the on device of a saturated pair kept only 0.093 V of Vds (review T4), and crossings above about 0.87 V were lost.

Cause: the summing nodes were held at a fixed level near 0.8 V, while the preamplifier outputs, and so the pairs' gates and tails, ride on VDD. A saturated pair's on device then had its source close to the summing node, and its gate-channel capacitance loaded the node.

Fix: the summing-node level is one resistor drop below VDD (about 0.26 V at tt, fed from two NBIAS units in series), and the preamplifier's shared load drop grew to 0.11 V. Bleed PMOS sources take about a third of each preamplifier side's DC, so the loads drop less at the same gain. T4 now holds at 0.123 V or more in every case, and the ff_hot bandwidth rose to 113 MHz. The held remainder fell to 11 uA at ss_cold, which lowers the summing-node pole there.

## Top codes compressed with fast devices at 1.08 V

Symptom: static at ff devices, 1.08 V, 70 C gave no missing code but DNL 0.76 and INL 2.64 LSB, with the ten top codes 1.3 down to 0.2 LSB wide.

Cause: near the top of the input range the preamplifiers' input devices have about 0.37 V between VDD and their sources, which must hold the shared drop for T4, the load drop for the gain and their own Vds. They run into triode and the low side pulls the tail down.

Fix: not found in three attempts on the loads (shared drop 1.4 to 1.95 kohm, bleed sources, side loads 25 to 29 um). A PMOS-input or clamped preamplifier is the remaining lever; the case is listed in signoff/pending.

## Preamplifier stack re-centred

Symptom: with fast devices at 1.08 V and 70 C and VIN at 0.95 to 0.96 V, the input devices of the preamplifiers on the 0.94 and 0.96 V taps had 0.06 to 0.11 V of vds against 0.135 V of vdsat, while a saturated preamplifier's high output left 0.16 V of room to the folding pair's limit once the summing level is raised to 0.91 V.

Cause: the shared load drop (1.95 kohm, 0.11 V) lowered the input devices' drains and the high output alike, so it only moved the shortfall from one to the other, and it sat on the side that was short.

Fix: the shared drop is removed and the loads and bleed sources hang from VDD. A side that is switched off then stops at VDD, because its bleed source falls to zero vsd, so the bleed share no longer lifts the high output and only helps the input devices. The margins below come from the scale bench's circuit (block deck, operating points at VIN 0.95 and 0.96 V for the input devices, VIN 0.6 and 1.0 V for the saturated output, whose margin is the summing level less the folding pair's tail less 0.12 V):

| Corner | Summing level | Input device vds over vdsat | Saturated output margin |
|---|---|---|---|
| ss_cold | 0.873 V (present) | 0.213 V | 0.092 V |
| tt | 0.948 V (present) | 0.245 V | 0.016 V |
| ff_hot | 1.001 V (present) | 0.257 V | -0.066 V |
| ff_low_hot | 0.91 V (VDD - 0.17 V) | 0.029 V | 0.062 V |
| ff_low_hot | 0.776 V (present) | 0.029 V | -0.072 V |

Static at ff_low_hot with the present summing level gave DNL 0.028 and INL 0.122 LSB (2.60 LSB before). The saturated output needs the summing level near VDD - 0.17 V at every corner, not only at ff_low_hot: at the present levels the folding pairs of saturated preamplifiers enter triode at ff_hot and ff_low_hot, and their gate capacitance loads the summing nodes (summing-node stage 135 MHz at ff_hot against 233 MHz before, whole chain 93 against 101 MHz). A larger bleed share (12.5 uA) gave 16 mV more on the input devices but lowered the gain and moved the tanh scale at ff_low_hot from 27.35 to 28.35 mV, so it was not kept.

## Preamplifier output load

Symptom: preamplifier output 193 MHz and VIN node 332 MHz at ss_cold (stage ratios in one AC run of the converter).

Cause: at the output of a balanced preamplifier at ss_cold the input device's drain carries 26 fF of overlap and 12 fF of junction and the folding pair's gate about 49 fF before its source follows (operating-point capacitances of the kit's model), with the coarse or range pair's gate and the bleed source's drain on top. On VIN, each input of 32 um2 carries about 27 fF of gate-to-bulk capacitance and 54 fF of overlap, and the crossing preamplifiers' drain overlap is multiplied by their gain.

Fix (partial): coarse and range pairs of 4 by 0.5 um (pair sigma 3.9 mV, 1.1 mV at the input behind the preamplifier's gain, inside the 6 mV that the encoder's correction leaves after the coarse-to-fine skew at 3.5 sigma), bleed sources of one 8 um finger, and input devices of 48 by 0.67 um, the same 32 um2, with loads raised from 7.4 to 7.9 kohm to keep the gain. The output reached 273 MHz and VIN 346 MHz at ss_cold, the chain 81.8 MHz (80.7 MHz in the bandwidth bench). The input device's drain (about 29 fF) and the folding pair's gate (about 33 fF effective) alone exceed the 53 fF of a 400 MHz output, so the rest must come from the core's pair size and routing. Narrower input devices at the same area lowered the gain faster than they raised the VIN pole (32 by 1 um: gain 2.84 after averaging, VIN 363 MHz).

## Regulated split cascodes

Symptom: a regulated cascode on each summing node, meant to let the split carry less DC for its offset while raising the node's pole, reached 153 MHz of folding bandwidth at ss_cold in a block deck, but one of the four loops had no gain and another 26 degrees of phase margin.

Cause: a PMOS common-source amplifier with its gate on the node puts the node one VSG below VDD, 0.60 V at ss_cold, and the pairs go into triode. A common-gate sense keeps the level but takes its current from the held remainder, so at the bottom of a node's swing the mirror it feeds turns off, and raising the mirror ratio for gain makes it too slow.

Fix: not kept. The split cascodes were lengthened instead (0.7 by 0.4 um fingers), which cut the converter's offset sigma from 1.85 to 1.505 mV at the cost of the ss_cold bandwidth. An AC-coupled amplifier that leaves the gate lines on PCAS at DC is the next candidate.

## Transmission-gate latch

The comparator's decision is a transmission-gate latch with a NAND-latch output, as the source paper's current comparator has it (the StrongARM of the first redesign was replaced for that reason). Failures met while it was brought up (block decks on the comparator, 30 samples at tt where an offset is given):

- Symptom: outp sat 47 mV low during track, and a previous decision's offset was still there 24 ns later. Cause: the cross-coupled NMOS pair leaked about 1.4 uA with no footer and acted as a negative resistance across the transimpedance outputs. Fix: a footer device on CLK.
- Symptom: decisions alternated over 0.29 uA of input. Cause: the node between the stacked NMOS of the set and reset NAND gates kept charge from the last decision and coupled it into the latch at the next rising edge. Fix: the pull-down returns to CLKB, so there is no series node.
- Symptom: about 300 nA of offset sigma. Cause: the loop starts from the track level and trips near 0.48 V, where the weak-inversion NMOS pair has about ten times the PMOS pair's gm. Fix: a wide PMOS pair (8u by 0.5u) and a weak, long NMOS pair (1.5u by 1.5u); 122 nA in all, 91 nA of it the latch.
- Symptom: a systematic clocked offset of 230 nA with ss devices and bcs resistors. Cause: the pass NMOS barely conducted at the 0.35 to 0.47 V track level. Fix: pass NMOS of 0.5u by 0.5u, whose lower VT passes that level; 0 to 5 nA at every corner and crossed case.
- Symptom: CLKBI lagged CLKI by 48 to 91 ps at ss_cold. Cause: the set and reset pull-downs now return on CLKBI. Fix: a stronger complement path in the clock driver.

The latch loads each transimpedance output with about 21 fF in track, against 7 fF for the StrongARM, which costs the folding bandwidth about 8% at ss_cold.

## Offset budget of the final redesign

`make budget` on the design of the transmission-gate latch and the 0.7 by 0.4 um split cascodes (the design whose converter gave an offset sigma of 1.505 mV, schematic cells, 10 samples a group at tt, run 2026-12-20):

| Block with mismatch | Samples | Comparator path, sigma (LSB) | Fold to fold, sigma (LSB) | Rms about the line (LSB) | Worst INL (LSB) | Worst missing codes |
|---|---|---|---|---|---|---|
| comparator | 10 of 10 | 0.168 | 0.019 | 0.169 | 0.44 | 0 |
| preamp | 10 of 10 | 0.027 | 0.074 | 0.078 | 0.36 | 0 |
| other | 9 of 10 | 0.006 | 0.025 | 0.026 | 0.12 | 0 |
| fold_core | 10 of 10 | 0.145 | 0.090 | 0.171 | 0.45 | 0 |
| interpolator | 10 of 10 | 0.196 | 0.026 | 0.199 | 0.64 | 0 |

The longer split cascodes halved the interpolator's share (0.38 to 0.20 LSB), and the comparator with its transmission-gate latch, counted together, fell from 0.19 to 0.17 LSB. One LSB is 5.0 mV. The three largest shares are now within 0.03 LSB of one another. The missing sample of the group "other" is the failure below.

## Metastable decision on a staircase step

Symptom: sample 8 of the group "other" in `make budget` stopped with 'timestep too small' at 701.5 ns of its clocked run, 1.5 ns after the decision on the first step above the balance.

Cause: with the kit's mismatch only in the ladder, bias, coarse pair and clock driver, all 17 comparators are alike, and the clock driver's spread put their common clocked offset on that step (0.05 uA above the balance). Seventeen latches then started from nothing at once. A looser reltol (2e-3) passed the edge; 1e-12 of rshunt did not.

Fix: the static bench runs its clocked staircase once more, every step a quarter step (25 nA) higher, when the first run stops early; the record carries the applied drive, so the offsets are read on the steps that were used. That sample's deck with the retry added, run with ngspice and the bench's own post-processing outside signoff, took the retry, ran to its end and gave an offset sigma of 0.16 mV, in line with the group's other nine samples. The budget table above was not run again. Tolerances stay as they were.

## Offset budget of the lighter preamplifier

`python3 benches/budget.py --samples 10 --cores 2 preamp other` on the supply-insensitive bias, the preamplifier without its shared drop and the 4 um coarse pairs (schematic cells, tt) gave the preamplifier with averaging 0.085 LSB (comparator path 0.025, fold to fold 0.081, worst INL 0.32 LSB, 9 of 10 samples) and the group "other" 0.030 LSB (10 of 10, worst INL 0.14 LSB), against 0.078 and 0.026 LSB before. No sample had a missing code. The PBIAS line was brought back to its former current after this run (xp4 of four fingers), which moves only the coarse pairs' sources.

Sample 9 of the preamplifier group stopped with 'timestep too small' at 101.5 ns of its clocked run, 1.5 ns after the first rising edge, and the quarter-step retry stopped at 101.7 ns. It looks like the metastable decisions above, on the first step rather than a middle one; the bench's retry does not cover it.

## Comparator gain device

Symptom: offset sigma 1.505 mV against 1.5 (the converter, 20 samples at tt); the comparator's share 0.169 LSB, the second largest.

Cause: the transimpedance stage refers its gain device's VT spread to the input as a current, that spread over the feedback resistance (2.2 mV over 42 kohm), and the 3.2 um2 device gave 105 nA of the comparator's 127 nA of clocked offset sigma (block decks of the comparator with its real bias, 30 samples at tt).

Fix: the gain device doubled to 16 by 0.4 um (6.4 um2): 76 nA in track and 103 nA clocked over the same 30 samples, and the comparator's share in `make budget BLOCKS=comparator` 0.146 LSB. The converter's offset sigma fell to 1.420 mV and its INL to 0.41 to 1.03 LSB (`signoff sim signoff/putfold.toml static --corner tt --samples 20`, schematic cells with the extracted core). Two other sizes were tried and not kept: the latch's PMOS pair doubled as well gave 93 nA but loaded the transimpedance outputs and cost the folding bandwidth 10 MHz at ss_cold (68.9 MHz); the gain device at four times the area cost 5.6 MHz there (73.6 MHz). At twice the area the ss_cold bandwidth is 79.2 MHz, against 78.8 before; tt fell from 104.4 to 101.1 MHz and ff_hot from 113.3 to 106.1 MHz. The phase margin of the transimpedance loops is 63.4 to 69.7 degrees at the three corners (66.9 to 74.5 before).

## Comparator feedback resistor

Symptom: with the gain device doubled, a second mismatch draw (`--seed 2`, 20 samples at tt) gave an offset sigma of 1.467 mV, 2% under the row, and the latch was now the larger part of the comparator's offset (71 of 104 nA).

Cause: both the gain device's VT spread and the latch's offset reach the input divided by the feedback resistance, which had been cut to 42 kohm for the case of ff devices with wcs resistors (see the comparator input entry above).

Fix: 50 kohm (rppd 0.5 by 96 um). Over the same 30 block samples the comparator's clocked offset fell from 104 to 85 nA. The costs, each from `signoff sim` on the converter: folding bandwidth 78.1 MHz at ss_cold (79.2 before) and 90.0 MHz with ff devices and wcs resistors (94.7 before, far from the 47 MHz of the old failure); phase margin 61.1 to 67.7 degrees at the three corners; static at ss_cold and ff_hot without mismatch DNL 0.036 and 0.025 LSB. `make budget BLOCKS=comparator` then gave the comparator group 0.128 LSB (10 of 10 samples, comparator path 0.126, fold to fold 0.017, worst INL 0.38 LSB); the other groups were not run again, their cells did not change.

## Clocked run length

Symptom: a static run took about 6 minutes of one thread, over 4 of them in the clocked staircase, and the 20 samples made the static bench the largest share of CI.

Cause: 24 steps from -1.15 to 1.15 uA, while the clocked flips of 816 comparators (48 runs over the corners, the crossed cases and mismatch samples) lay within -0.30 to 0.30 uA of their balances.

Fix: 12 steps from -0.55 to 0.55 uA on the same grid, a 0.68 us run. At tt the transitions moved by at most 3.6 uV against the 24-step run, and the tran with its post-processing took 134 s in place of 242 s on a loaded machine. A flip outside the staircase still fails the bench.

## INL and offset sigma over mismatch, by attempt

The static bench with 20 samples at tt (the CI samples, clocked comparator offsets included from the redesign on; `signoff sim signoff/putfold.toml static --corner tt --samples 20`, schematic cells, core extracted from its drawing on):

| Attempt | What changed | INL over the 20 samples (LSB) | Samples above 1 LSB | Offset sigma, mean (mV) |
|---|---|---|---|---|
| 1 | first circuit, comparator input mirrors | 1.3 to 9.6 | 20 | not measured |
| 2 | redesign: StrongARM latch, 0.15 um split cascodes, averaging, 25 uA pairs | 0.45 to 1.34 | 6 | 1.85 |
| 3 | split cascodes 0.7 by 0.4 um, transmission-gate latch, summing nodes referred to VDD | 0.45 to 1.08 | 2 | 1.505 (clean-clone run) |
| 4 | comparator gain device doubled | 0.41 to 1.03 | 1 | 1.420 |
| 5 | comparator feedback resistor 42 to 50 kohm (final) | 0.41 to 0.97 | 0 | 1.335 |

A second draw of 20 samples (`--seed 2`) gave 0.44 to 0.98 LSB and 1.467 mV at attempt 4, and 0.44 to 0.85 LSB and 1.385 mV at attempt 5 (with the 12-step staircase). With attempt 5 both rows are met in both draws, the INL row on the CI samples by 0.03 LSB.

| Attempt | What changed | INL over the 20 samples (LSB) | Samples above 1 LSB | Offset sigma, mean (mV) |
|---|---|---|---|---|
| 6 | transimpedance loop near 250 MHz, replica at the summing level, core redrawn (cf3a976) | 0.46 to 0.95 | 0 | 1.607 (clean-clone run) |
| 7 | replica source 2% wide (27ce610) | 0.44 to 1.06 | 1 | 1.503 |
| 8 | split 0.8 um, feedback 75 kohm, 320 um2 sink, summing level from a source diode | up to 0.758 | 0 | 1.108 (clean-clone run) |

Attempt 8 gave 0.32 to 0.76 LSB and 1.140 mV on the second draw.

## Trapezoidal sndr run stopped at ff_hot

Symptom: in a clean-clone run of .ci/run on the final design, the sndr bench at ff_hot stopped with 'timestep too small' at 1.80 us of its record and gave no figure; tt and ss_cold converged.

Cause: the converter deck ran trapezoidal steps, chosen for speed. The stop fell 1.4 ns after a rising clock edge, inside the latches' decision, as the static bench's clocked run did before its retry; a sine input can put a comparator at its threshold at any edge and any input frequency.

Fix: the sndr bench runs gear steps (the ramp keeps the trapezoidal steps of the converter deck). The same ff_hot deck with gear, run with ngspice outside signoff, passed 1.80 us without a stop. The CPU time it costs is in the README's results section.

## Model fit deck found in place of a cell file

Symptom: the model bench's bandwidth run stopped with 'model name is not found' on the title line of the model's comparator fit deck.

Cause: the fit wrote its copies of the decks into the run folder under their own names, and the top's `.include comparator.sp` is searched in the working folder first, where the fit's comparator.sp now lay.

Fix: the fit writes each deck as run_NAME.sp.

## Transimpedance output pole of the model

Symptom: the four node poles that the bandwidth bench prints (290.8, 297.4, 204.5 and 2755 MHz at tt) give a chain of about 146 MHz, while the bench's own folding bandwidth is 100.4 MHz.

Cause: the bandwidth is read at the comparator's transimpedance outputs, whose pole no node probe reads (the comparator-input probe sees the loop's low input impedance).

Fix: the model carries a fifth pole at the transimpedance output, set so that the five poles give exactly the bench's bandwidth: 186 MHz at tt (`make model`, schematic cells with fold_core extracted).


## Codes out of order in one mismatch sample

Symptom: in the clean-clone CI run of commit ec91b80, static sample 14 of the 20 at tt has three inner codes of negative width (the worst -0.056 LSB, code 18), so the bench counts 3 missing codes and a DNL of 1.06 LSB in that sample. Its INL is 0.77 LSB and its offset sigma 1.83 mV. The other 19 samples have no missing code.

Cause: two neighbouring transitions come from two different fine comparators, so their offsets (0.37 LSB of sigma in that sample) can reverse the pair once in a while; a reversal by more than the code width removes the code. The specification judges missing codes and DNL at the corners without mismatch, and INL over the 20 samples, so no row is missed.

Fix: none yet. It is stated in the datasheet. A lower offset sigma is the lever, as for the INL stretch row.

## First conversion of the sndr record

Symptom: the sndr bench gave 35.08 to 35.33 dB at 2.34375 MHz over the three corners in the clean-clone run of commit 9f7f689, and `signoff sim` of the same bench at tt gave 29.1 dB at 9.84375 MHz, while the codes after the first lay within 0.30 to 0.33 LSB rms of a fitted sine (0.28 to 0.30 LSB for an ideal quantizer of the same sine).

Cause: the sine started at the first sampling edge, and the converter samples about 4.8 ns before its clock edge (tt), so the first of the 128 codes saw the DC level before the sine (code 32 in every record), 2 to 7.6 LSB off the sine. On that design, the same decks with the sine started at t = 0 gave 36.25 dB at 2.34375 MHz and 35.87 dB at 9.84375 MHz at tt, and 37.43 dB at 9.84375 MHz at ss_cold.

Fix: the sndr bench's sine runs from t = 0, 50 ns ahead of the first sampling edge after reset; the record stays coherent. The ramp, hold and overrange ramps pass their first level at the first sampling edge and are already moving before it, so every conversion sees the ramp.

## Clocked offset read off its own crossing

Symptom: the static bench found every comparator's clocked decision offset with VIN at 0.80 V, where 14 of the 17 comparators are not on a crossing. Their inputs were balanced by current that was only ever added, which lifted the input common mode by about 0.8 uA (fine comparator 4 at ss_cold) to 2.5 uA (the range comparators) and moved the latch's track level by 40 to 125 mV, so the offsets fed to the INL and offset sigma rows were taken at a track level the comparator never sees at its own transitions.

Cause: the sum of a comparator's two input currents does not change with VIN (each folder's two summing nodes, and each coarse pair's two outputs, carry a fixed total), but an add-only drive raises that sum by the drive.

Fix: the drive adds half to one input and draws half from the other, so a balanced comparator carries exactly the input currents of its own crossing, whatever VIN is. A clocked run with VIN on each comparator's own crossing would need 16 staircases in place of one, about 14 times the clocked run's 3 minutes at tt. At tt on the nominal die the transitions moved by at most 61 uV and the largest clocked shift went from 0.0216 to 0.0241 LSB (`signoff sim signoff/putfold.toml static --corner tt --samples 0`, schematic cells with the landed fold_core extracted, before and after).

## Stage poles from single-node admittance

Symptom: the bandwidth bench printed each node's pole from its admittance at 10 MHz (VIN 313, preamplifier output 274, summing node 141 MHz at ss_cold) while the chain reached 78 MHz, and the comparator input read 1689 MHz.

Cause: the averaging resistors couple each preamplifier output to its neighbours, and the comparator input is the virtual ground of its transimpedance loop, so a node's own admittance is not its stage's response.

Fix: the bench takes each stage as the ratio of its node's signal to the one before in one AC run of the whole chain (VIN node 325, preamplifier output 187, summing node 132, comparator input and transimpedance output 127 MHz, chain 78.4 MHz at ss_cold on the landed design), and fits the transimpedance loop's natural frequency and damping to its response to a differential input current (133 MHz and 0.72).

## Balance found where a drawn input starves

Symptom: with the smaller coarse pairs and coarse comparators, the static bench's balance sweep gave -7.7 uA for coarse comparator 4, which balances at 0.80 V, and -5.2 uA for comparators 5 to 7, and the clocked run then found no crossing of their track outputs.

Cause: the drive draws half its value from one input. Near the ends of the sweep the input it draws from starves, its stage's output folds back, and the two outputs cross again there, falling; the meas took the first crossing along the sweep.

Fix: the balance is the rising crossing of outp - outn (rise=1) on a sweep of -6.5 to 6.5 uA, which draws at most 3.25 uA from a side. The true balance of coarse comparator 4 then read 0.014 uA (design-time deck of the merged cells at tt).

## Clocked run stopped twice at its first decision

Symptom: in one sample of `make budget` (preamplifier group, sample 9), the static bench's clocked run stopped with 'timestep too small' 1.5 ns after its first rising edge, and the retry with the staircase a quarter step higher stopped at the same edge, so the sample gave no figure.

Cause: the first decision is 0.55 uA from every balance, so no comparator was near metastable; the stop comes from the time step through the regeneration at the default reltol of 1e-3.

Fix: a third try keeps the shifted staircase and sets reltol to 1e-4. Run on that sample's own deck, it completed, and the post script gave DNL 0.052 LSB, INL 0.215 LSB and no missing code.

## Stability bench broken on one side

Symptom: the stability bench gave 67.7, 61.5 and 61.1 degrees at ss_cold, tt and ff_hot, while the same stages driven in antiphase on both sides gave 63.9, 55.2 and 54.5 degrees.

Cause: the bench opened one stage at a time. The two stages share their tail, so the stage that was not driven degenerated the driven one's gain device, and the common-mode loop was never opened at all. The gate of the opened stage was also stood in for by a fixed capacitor.

Fix: benches/stability.sp opens both stages of a comparator at once between the input node and the gain device's gate, and finds each loop gain by voltage and current injection (Tian's method), which needs no replica of either side. Each comparator is measured in antiphase (differential mode) and in phase (common mode), fed by its real source: a fine comparator by the split cascodes on summing nodes that carry a 20 uA remainder and 433 fF each, a coarse comparator by one coarse pair and a range comparator by two. The differential current-injection run is also the closed loop driven by its input current. Its natural frequency is read where the output's phase has fallen by 90 degrees, and its damping as the dc transimpedance over twice the transimpedance there, which is exact for a second-order response.

## Transimpedance loop damped by the latch

Symptom: with the current in the gain device doubled, the fine comparator's loop reached a natural frequency of 299 MHz at ss_cold, but with a damping of 1.0 and a closed-loop bandwidth of only 212 MHz.

Cause: in track the transmission-gate latch loaded each transimpedance output with 39 fF in the differential mode, 24 fF of it from the cross-coupled PMOS pair, through pass gates of about 13 kohm. That branch is lossy near the loop's natural frequency and has its own pole near 320 MHz, on the path to the node that the latch decides on.

Fix: pass NMOS of 2 by 0.5 um, so that the latch is a plain capacitance, a PMOS pair of 3 by 0.5 um and an NMOS pair of 1 by 1 um, and a gain device of 12 by 0.4 um, whose gate-drain overlap (0.6 fF/um) bridges the feedback resistor. With the load at 1.8 times its old current, so that the eight fine comparators draw 0.32 mW, the loop has a natural frequency of 244 MHz, a damping of 0.59 and a bandwidth of 284 MHz at ss_cold. A block deck of the comparator with ideal current drive (20 mismatch samples at tt, the same seeds for both) gave a clocked offset sigma of 90 nA with the load at twice its old current, against 101 nA for the landed comparator. In the converter, `python3 benches/budget.py --samples 10 --cores 2 comparator` gave the comparator group (fine and coarse cells) 0.140 LSB about the line, 0.138 LSB on the comparator path, a worst INL of 0.40 LSB and no missing code, against 0.128 LSB for the landed comparator. Those are other mismatch draws, because new devices move the draw of every later one, and ten samples leave about 8% of sampling error, so the block deck's paired comparison is the firmer of the two. The offset target of 0.11 LSB is not met.

## StrongARM decisions out of order

Symptom: a StrongARM latch with PMOS inputs, which presents a plain 14 fF to each output in track and gave a natural frequency of 303 MHz at ss_cold, flipped 3 to 9 times along a 0.02 uA clocked staircase in half of 20 mismatch samples (block deck, tt). A first version also showed 3 mV of hysteresis.

Cause: the StrongARM builds its difference during the transient, on top of a common-mode swing of a full supply, and at ngspice's default reltol of 1e-3 the time-step error on that swing is as large as the difference that 1 mV at its inputs builds. The same sample flipped once at reltol 1e-4, and a weaker tail made it worse. The hysteresis came from the NOR output latch, whose gates on set and reset gave them a load that depended on the last decision. The static bench and the model's comparator fit run at the default tolerance and stop on a second flip.

Fix: not kept. The transmission-gate latch starts its regeneration from the tracked level, which the operating point gives exactly, and flipped once in every sample.

## Coarse comparator starved at ss_cold

Symptom: a first coarse stage with a 5.5 uA sink had 3.5 nA left in its gain device at ss_cold, with its output at 0.22 V.

Cause: a coarse pair delivers 2.6 uA to each comparator input at ss_cold and 4.7 uA at ff_low_hot, and a range input twice that. The sink took more than the input gave, and the rest came out of the gain device through the feedback resistor.

Fix: the sink carries about 2.8 uA for each coarse pair, the low end of that range, and the coarse comparator takes the number of pairs as a parameter, with its load, sink and tail scaled by it. With a feedback resistor of 30 kohm the outputs stayed within 90 mV of the inputs, but the coarse comparator's clocked offset was 0.21 uA sigma, about 2 mV at VIN and too close to the quarter fold that the encoder corrects. At 50 kohm it is 0.13 uA (block deck, 10 samples at tt), and with fast devices at 1.32 V and 70 C the outputs sit 100 mV (coarse) and 145 mV (range) below their inputs, which leaves the gain devices 0.15 V of Vds.

## Comparator-input probe reads a negative capacitance

Symptom: with the redesigned comparator, the bandwidth bench's comparator-input probe gave cmp_cap_ff = -79.4 and cmp_pole_mhz = -187 at ss_cold, against 5.1 fF and 1689 MHz before.

Cause: the probe reads the admittance of fp0 at 10 MHz, where the stronger transimpedance loop makes the input inductive. A virtual ground has no pole of its own, so the figure never meant a node pole.

Fix: the bandwidth bench no longer reads single-node admittance (see Stage poles from single-node admittance). model/fit.py carries the comparator input and transimpedance output as two equal poles fitted to the bench's own bandwidth.

## Replica off the summing level

Symptom: the held remainder spread 11.1, 19.9 and 35.4 uA over ss_cold, tt and ff_hot.

Cause: the replica source's drain sat a VSG below VDD plus a fixed resistor lift, so it had 0.40 to 0.45 V of vsd against the sources' 0.22 to 0.35 V.

Fix: the replica hangs from its own cascode (xrepc), on the split's gate line and at the split's current density, so its drain (LEVEL) sits where the split puts the summing nodes. The replica's vsd now matches the sources' within 2 mV at every corner (block deck of the converter at VIN = 0.8 V), and the remainder follows the tails (next entry).

## Remainder follows the tails

Symptom: with the replica at the summing level, the smallest held remainder is 17.9, 24.9, 34.6 and 30.1 uA at ss_cold, tt, ff_hot and ff_low_hot, boosters in place (`signoff sim signoff/fold_core.toml fold_core_remainder --corner tt,ss_cold,ff_hot,ff_low_hot --schematic`), against the 18, 20, 23 and 23 uA that would hold the split's gm.

Cause: the remainder is a fixed 3.3 tail fingers of the 29.3 that the sources carry, and the tails follow NBIAS, whose unit current is 8.5 uA at ss_cold and 17.3 uA at ff_hot (10.5 uA at tt).

Fix: not made. A remainder held in gm needs a current that does not follow the bias core's spread over process and resistor corners. With the sources back at 15 fingers (see Wide summing-node sources against offset) the remainder is the half tail that one source finger carries beyond the pairs' 6.5 tails.

## Summing level against source saturation

Symptom: with the level drop cut to 26 kohm (0.17 V at ff_low_hot, summing level 0.915 V there), the summing-node sources of 29 fingers of 8 by 1.2 um had 224 and 263 uS of output conductance at tt and ss_cold, against 36 uS in the landed design, and took about a third of the pairs' signal current.

Cause: the drop is NBIAS times an rppd, so it spreads from 0.11 V at ss_cold to 0.18 V at ff_low_hot, while the sources' vdss (PSP's vdss) runs from 0.12 to 0.16 V even at 44 fingers of 8 by 0.8 um. A level that meets 0.91 V at ff_low_hot puts the sources into triode at ss_cold.

Fix (partial, then not kept): 44 fingers of 8 by 0.8 um and a 30 kohm drop. The sources kept 0.14 to 0.24 V of vsd and 76 to 90 uS of output conductance, and the summing level was 0.868 V at ff_low_hot, 0.04 V short of 0.91 V. The wide sources cost offset (see Wide summing-node sources against offset), so the sources and the 49 kohm drop are back; the top-tap headroom at ff_low_hot comes from the re-centred preamplifier stack instead. A level that tracks the sources' vdss, rather than a resistor drop, is the remaining lever.

## Regulated split cascodes, second attempt

Symptom: a folded booster of about 10 uA (symmetric NMOS pair, pbias fold sources, PMOS cascodes on PCAS, NMOS mirror) on each summing node lowered the summing stage from 256 to 54 MHz at ss_cold (block deck with the pairs driven by ideal sources, ratio of the split's output current to the drive), with its loop crossing at 30 MHz. Four times its current gave 126 MHz.

Cause: the booster's unity-gain frequency, its gm over the gate line (about 100 fF, 67 split fingers and wire), was far below the summing-node pole, and above the crossing the gate line floats, so the split's gates follow their sources through Cgs and the cascodes give less conductance than with their gates held on PCAS. The pbias fold sources also sat at 0.19 V of vsd at ss_cold and left the fold branches 0.6 to 1.6 uA, whose cascodes put a pole near 30 to 200 MHz on the fold nodes.

Fix: the input device carries three quarters of the tail and a 2 pF MOS capacitor holds the tail, so that device alone drives the gate line at high frequency. The fold loads are rppd resistors, whose drop follows the summing level and whose capacitance is small. At 14.6 uA a booster (tt) the loops cross at 49 to 70 MHz with 67 to 68 degrees of phase margin. The node is then a virtual ground at low frequency, so the split receives about 2 dB more of the pairs' current than with its gates on PCAS (the node's other conductances, sources and pairs, take none), and the folding bandwidth at ss_cold rose from 87 to 93 MHz. The stage still falls faster above 100 MHz than with the gates held, so the ratio's own -3 dB point (the split's output current over the balanced pair's drive, in the whole chain at a crossing) is 107 MHz at ss_cold against 153 MHz with the gates on PCAS. A twofold boost at 400 MHz needs the loop to cross above the node pole, about four times the booster's current, and with the node's pole inside the loop that leaves under 45 degrees of margin.

## Operating point of the clocked run with boosters

Symptom: in `make budget` with the kit's mismatch in fold_core and the boosters (10 samples at tt), samples 2, 6 and 10 stopped before their clocked staircase, and so did sample 2 of the interpolator group: gmin stepping and source stepping failed at the clocked run's operating point (a singular matrix reported at a ladder node), and the transient operating point then failed with 'timestep too small'. The nominal static run at tt and the DC sweeps of those samples converged. The samples that ran gave fold_core with its boosters 0.173 LSB (7 of 10, comparator path 0.154, fold to fold 0.080, worst INL 0.48 LSB) and the interpolator 0.188 LSB (8 of 10, comparator path 0.185, fold to fold 0.029, worst INL 0.53 LSB; the run was stopped during sample 9), no missing code.

Cause: not found yet. The boosters are the new high-gain loops in that operating point, each closed through its summing node and the replica's LEVEL.

Fix: the boosters were not kept (next entry), and the operating point converges without them.

## Boosters not kept

Symptom: on the merged converter at ss_cold, the summing stage read 112.5 MHz with 8.1 dB of loss at 160 MHz with the boosters in place, and 138 MHz with 3.7 dB with the split's gates on PCAS (`signoff sim signoff/putfold.toml bandwidth --corner ss_cold`, schematic cells); the chain read 101.3 and 103.4 MHz.

Cause: as in the second attempt above, the boosters' loops cross at 49 to 70 MHz, below the summing node's own pole, and above their crossing the gate lines float. They also cost 0.07 mW and left some mismatch samples without an operating point.

Fix: the boosters, their cell and their stability deck are removed; the split's gates are on PCAS again. A faster summing node still needs a regulated cascode that crosses above the node's pole (signoff/pending, fold_bandwidth).

## Wide summing-node sources against offset

Symptom: on the merged converter with the 44-finger sources of 8 by 0.8 um, the first five of the 20 CI samples of the static bench at tt gave an offset sigma of 1.34 to 2.59 mV (mean 1.81 mV, limit 1.5 mV) and INL up to 1.18 LSB, with errors that repeat in every fold with alternating sign.

Cause: a summing-node source's current error is its gm times its VT spread, and it reaches the comparators undivided, as a current between the two nodes of a folder. The wide, short source runs in moderate inversion, about 2.2 mS at 187 uA against 1.1 mS for 15 fingers of 8 by 1.6 um, for only 1.5 times the area, so its current spread is about 1.7 times larger (0.29 against 0.18 uA a source, by the kit's sigma(VT)).

Fix: the sources are 15 fingers of 8 by 1.6 um again, with the replica on the split's gate line kept (one source finger), and the level drop back at 49 kohm.


## Replica fingers with open gates

Symptom: in the first redraw for the new replica, LVS found 10 PMOS devices against 8 with two unmatched gate nets, and the held remainder read 107 to 224 uA.

Cause: the kit's PMOS generator joins the gates of a multi-finger device only when asked (conn_gates 1); the replica's fingers got a gate contact on one finger only, and the others floated in the extraction.

Fix: conn_gates 1 on the replica's source and cascode.

## Tail line shorted by the pair dummies

Symptom: after the dummy gates were added at the ends of the folding pairs, LVS lost ntail and VSS carried 27 extra NMOS gates.

Cause: the dummy columns reached VSS through a metal2 strap that touched the ntail riser beside the centre column.

Fix: the dummies' outer diffusion reaches VSS through metal1 to the gate line, clear of the riser. A metal1 spacing error at the new dummy straps followed and was fixed with them. A Magic extraction that hung for over ten minutes on a 0.05 um metal1 notch, which DRC also flagged, was cleared by drawing the dummy gate line over the full width.

## Odd source count against the centroid table

Symptom: with 15 fingers a source, the centroid check of the common-centroid drain table (a tenth of the 1.18 um finger pitch) could not pass, and each node was left with a one-finger drain at a row end.

Cause: the table had row 1 as row 0 reversed, which gives every node an even count, and the check weighted every drain as two fingers at its column.

Fix: a 16-column table in which each node takes one row end and the two folders lean to opposite rows, so IA and IAN (and IB and IBN) share a centroid along the rows; the check uses the true finger centres and allows the 0.281 um along the rows that one finger of row imbalance brings.

## Failures of the first clean-clone run of this design

The first `.ci/run` of this design on a clean clone (fold_core drawn and extracted) stopped four benches, each a bench fault rather than a circuit one:

- Symptom: static at ff_hot and ff_low_hot gave no figure ('measure balunder out of interval'). Cause: the range comparators take two coarse pairs, whose tails grow with NBIAS at the fast corners, and balance near 7.1 uA of drive at ff_hot, beyond the 6.5 uA sweep. Fix: the sweep runs to 12 uA; static at ff_hot then gave DNL 0.028 LSB and both range thresholds (`signoff sim`, no samples).
- Symptom: sndr at ff_hot stopped with 'timestep too small' 1.5 ns after its first clock edge. Cause: as in the clocked static run, the time step through a decision at the default reltol. Fix: one retry at reltol 1e-4 when the record stops early.
- Symptom: the model and encoder benches stopped in the fit's split deck. Cause: that deck still gave the split four gate lines, from the boosters that were not kept. Fix: the one PCAS line.
- Symptom: with that mended, the model fit found no bandwidth figures. Cause: the bandwidth bench now computes its stage figures in its post script, which the fit did not run. Fix: the fit runs benches/bandwidth.py on the deck's AC records.

## Summing level between the pairs' and the sources' limits

Symptom: with the level one 49 kohm drop below VDD, the folding bandwidth was 94.6, 104.8, 77.9 and 69.8 MHz at ss_cold, tt, ff_hot and ff_low_hot, and the summing stage of path A 125.3, 147.0, 105.0 and 91.7 MHz (`signoff sim signoff/putfold.toml bandwidth`, fold_core extracted). At ff_hot and ff_low_hot the on device of a saturated folding pair kept 39 and 34 mV of vds against 163 mV of vdss.

Cause: the drop is NBIAS times an rppd, so it rose from 0.21 V at ss_cold to 0.32 V at ff_hot. The two limits it must respect move the other way from each other. A saturated pair's on device stays saturated below a drop that follows the NMOS vt, while the sources' vdss follows their current, which is 134 uA at ss_cold and 253 uA at ff_hot. The table gives both at the summing nodes (operating points of the converter with schematic cells, VIN at 0.68 V, the kit model's vdss). At the fast corners the window is negative, so no level keeps both saturated there, and a vdsat generator with a 50 mV margin would have left the drop near 0.33 V at ff_hot, where the resistor already had it.

| Corner | Largest drop for the pairs | Sources' vdss | Resistor drop at the nodes |
|---|---|---|---|
| ss_cold | 0.30 V | 0.195 V | 0.224 V |
| tt | 0.25 V | 0.228 V | 0.269 V |
| ff_hot | 0.19 V | 0.275 V | 0.338 V |
| ff_low_hot | 0.17 V | 0.266 V | 0.325 V |

An ideal source in place of the resistor (drop at sumlevel, the nodes sit about 17 mV lower) gave the summing stage below, with the split's low-frequency current per volt of preamplifier output beside it. The stage keeps rising as the drop falls, but below the sources' vdss their output conductance takes the pairs' current away from the split, so the gain falls with it.

| Drop | ss_cold | tt | ff_hot | ff_low_hot |
|---|---|---|---|---|
| 0.16 V | 129.8 MHz, 19.5 uA/V | 161.4 MHz, 17.4 uA/V | 201.6 MHz, 13.3 uA/V | 180.5 MHz, 12.6 uA/V |
| 0.20 V | 125.7 MHz, 23.1 uA/V | 152.0 MHz, 22.8 uA/V | 178.1 MHz, 18.1 uA/V | 156.1 MHz, 17.0 uA/V |
| 0.24 V | 124.0 MHz, 24.4 uA/V | 148.7 MHz, 25.7 uA/V | 158.0 MHz, 22.5 uA/V | 130.3 MHz, 20.7 uA/V |
| 0.28 V | 122.0 MHz, 24.9 uA/V | 139.6 MHz, 26.9 uA/V | 130.1 MHz, 25.1 uA/V | 103.5 MHz, 22.4 uA/V |
| 0.32 V | 116.4 MHz, 25.1 uA/V | 116.1 MHz, 27.3 uA/V | 104.4 MHz, 25.8 uA/V | 86.3 MHz, 21.8 uA/V |

Fix: sumlevel is taken from a divider of two equal rppd across a diode of eight source fingers (8 by 1.6 um) that runs at a fifth of the sources' density from three NBIAS units. The diode's vsg falls by 62 mV from ss_cold to ff_low_hot, half of it by 31 mV, and the divider's load from the cascode line adds about 30 mV that rises 13 mV, so the drop at sumlevel runs from 0.257 to 0.239 V. The drop sits at the sources' saturation edge at the fast corners, keeps tt where it was, and gives the sources 80 mV at ss_cold. It moves 6 mV from 1.08 to 1.32 V (the resistor drop moved 14 mV), and the bias core current still moves 0.50 to 0.62% over that range. The diode's sink adds 36 uA at tt, and the power bench reads 3.487 mW at tt against 3.445 mW before.

| Corner | Drop at the nodes | Sources' vsd over vdss | Pairs' vds over vdss | Summing stage | Split current per volt | Folding bandwidth |
|---|---|---|---|---|---|---|
| ss_cold, before | 0.224 V | 30 mV | 75 mV | 125.3 MHz | 23.5 uA/V | 94.6 MHz |
| ss_cold, after | 0.273 V | 79 mV | 28 mV | 123.3 MHz | 24.7 uA/V | 92.9 MHz |
| tt, before | 0.269 V | 41 mV | -18 mV | 147.0 MHz | 26.2 uA/V | 104.8 MHz |
| tt, after | 0.267 V | 39 mV | -16 mV | 147.4 MHz | 26.1 uA/V | 105.0 MHz |
| ff_hot, before | 0.338 V | 63 mV | -125 mV | 105.0 MHz | 25.8 uA/V | 77.9 MHz |
| ff_hot, after | 0.264 V | -14 mV | -68 mV | 155.6 MHz | 22.9 uA/V | 103.8 MHz |
| ff_low_hot, before | 0.325 V | 59 mV | -130 mV | 91.7 MHz | 22.4 uA/V | 69.8 MHz |
| ff_low_hot, after | 0.262 V | -7 mV | -84 mV | 131.3 MHz | 20.6 uA/V | 91.9 MHz |

With ss devices at 1.32 V and 0 C the sources keep 62 to 86 mV over vdss for VIN from 0.6 to 1.0 V (31 mV before, at 0.68 V), and the folding bandwidth there is 106.9 MHz (107.9 MHz before). The level costs 11% and 8% of the split's current at ff_hot and ff_low_hot, where each source has 157 and 130 uS of output conductance against 50 uS before.

The held remainder of the drawn core is 20.8, 15.7, 28.4 and 25.4 uA at tt, ss_cold, ff_hot and ff_low_hot (20.8, 15.5, 28.6 and 25.5 uA before). Over the four corners start-up settles in 0.265 to 0.665 us (0.255 to 0.665 us before), the worst phase margin is 61.1 degrees as before, the tanh scale is 21.31 to 27.36 mV (21.26 to 27.35 mV), and static without mismatch gives at most 0.031 LSB of DNL and 0.131 LSB of INL (0.031 and 0.125 LSB before) with no missing code and the same range thresholds. Static at tt over five mismatch samples gave an offset sigma of 1.426 mV mean against 1.414 mV on the former circuit. The two netlists draw different samples, so the figures differ by sampling alone, and the split's current per volt at tt did not change.

At ss_cold the level does not hold the summing stage. The split's fingers on one node give 358 uS (gm, gmb and gds at 15.7 uA of held remainder) against about 460 fF: 398 fF on the core side (`signoff run signoff/fold_core.toml`, drawn core, 321 fF on the schematic core), 49 fF on the split's sources and 10 fF of route. That is 124 MHz, as measured. At the fast corners the sources near the saturation edge now add drain capacitance (the core side reads 610 fF at ff_hot against 483 fF before, with the pairs balanced), and the saturated pairs are still 68 to 84 mV into triode.

A copy of the pairs' on device as a follower from VDD (40 fingers of 6 by 0.5 um at 5 uA, gate and drain on VDD) was tried first. It held the pairs within 22 mV of saturation at every corner, but its drop fell from 0.30 V at ss_cold to 0.17 V at ff_low_hot and left the sources 73 and 83 mV into triode at ff_hot and ff_low_hot, with 420 and 470 uS each (operating point only), so it was not kept.

## Offset margin from the split and the comparator

Symptom: with the replica source 2% wide (held remainder 20.8 uA at tt), the static bench over CI's 20 samples at tt gave an offset sigma of 1.503 mV mean (limit 1.5 mV) and INL of 0.44 to 1.06 LSB, one sample over 1 LSB (`signoff sim signoff/putfold.toml static --corner tt --samples 20`, fold_core extracted, commit 27ce610). The design before it, with 23.7 uA of remainder, gave 1.607 mV in its clean-clone run.

Cause: `python3 benches/budget.py --samples 8 interpolator comparator fold_core` on the same commit (schematic cells, tt) gave the interpolator split 0.204 LSB, the comparator with its latch 0.159 LSB and fold_core 0.139 LSB, which with the preamplifier's 0.085 and the rest's 0.030 from the earlier run add to 0.307 LSB against 0.309 LSB for the whole converter. Read by comparator, the split's error is 0.10 LSB at the full-weight crossings (fine comparators 0 and 4) and 0.32 LSB at the equal-weight ones (2 and 6): there each split device carries the DC of a node that sits half a fold off its own crossing, while the signal slope is the smaller sum of two folders away from their zeros. The comparator's share is the gain device's VT spread and the latch's offset, both divided by the feedback resistance, and the input sink's current spread, which is not.

Fix: the split's fingers are 0.7 by 0.8 um (the replica's cascode and the PCAS generator xp6 follow), the feedback resistor is 75 kohm, and the input sink is 20 by 16 um in two fingers on one drain. The replica source is back at one finger's width, which gives the remainder back (23.6 uA at tt, 17.5 uA at ss_cold on the drawn core) and about 4 MHz of folding bandwidth at ss_cold. Runs on the way, static at tt over CI's samples with the fold_core extracted (each netlist draws its own samples, so only the means compare):

| Step | Offset sigma, mean | Folding bandwidth, ss_cold and tt |
|---|---|---|
| replica 2% wide (27ce610) | 1.503 mV, 20 samples | 94.6 and 104.8 MHz |
| split 0.8 um alone | not run | 80.5 and 89.4 MHz |
| split 0.6 um, feedback 100 kohm | not run | 82.7 MHz at ss_cold; comparator stage 166 MHz |
| split 0.8 um, feedback 75 kohm, one-finger 20 by 16 um sink, replica 2% wide | 1.010 mV, first 7 samples | 77.3 and 94.3 MHz; comparator damping 0.74 at ss_cold |
| as above, replica one finger wide | 1.220 mV, 20 samples, worst INL 0.997 LSB | 81.4 and 99.0 MHz |
| as above, sink in two fingers | not run alone | 78.8 MHz at ss_cold with the 2% replica; damping 0.68 |

The final design adds the summing level of the previous entry and keeps the PCAS generator at 0.4 um (next entry). Over CI's 20 samples its clean-clone run gave 1.108 mV mean and INL of at most 0.758 LSB, and a second draw (`--seed 2`) 1.140 mV and at most 0.756 LSB, both under the 1.15 mV target. Its folding bandwidth is 83.9, 96.8, 98.4 and 92.0 MHz at ss_cold, tt, ff_hot and ff_low_hot.

The long split fingers cost about a fifth of the summing-node pole, as the ss_cold rows show, and the feedback resistor moves the comparator loop from about 240 to 180 MHz at ss_cold with damping 0.63, which costs the chain little because the loop no longer peaks. The summing level of the previous entry then gives the fast corners back.

## Coarse comparator without a flip at ss_cold

Symptom: with the split at 0.8 um and the PCAS generator xp6 lengthened to match it, the static bench at ss_cold gave no figure: coarse comparator 5 never flipped in the clocked staircase, and its DC balance read -10.4 uA against about -1.9 uA for coarse comparators 1 to 3 (`signoff sim signoff/putfold.toml static --corner ss_cold --samples 0`).

Cause: the coarse pairs' cascodes (10 fingers of 0.7 by 0.15 um) hang from the same PCAS line, and a longer xp6 lowers PCAS by its larger vsg. That keeps the summing nodes at the level but moves the short coarse cascodes' sources down with it. Their operating point was not read; the comparator flips again with the former PCAS.

Fix: xp6 stays at 0.4 um, so the summing nodes sit that vsg difference above the level. Static at ss_cold and tt then gave DNL 0.029 and 0.030 LSB with both range thresholds in their rows, and the folding bandwidth was 83.9, 96.8, 98.4 and 92.0 MHz at ss_cold, tt, ff_hot and ff_low_hot against 83.5, 95.6, 92.8 and 84.8 MHz with the long xp6 (`signoff sim`, fold_core extracted).

## Converter transients stopped at decisions

Symptom: in the clean-clone run of commit cf3a976 the ramp at ff_low_hot stopped with 'timestep too small' (302.295 ns, step 1.25e-21 s, 'cause unrecorded') and the sndr record at ss_cold gave no figure. On commit 27ce610 the same ramp ran to the end, but the sndr record on gear steps did not finish within signoff's 30-minute time-out at tt or at ss_cold (29.5 CPU minutes each, no stop). Run with ngspice alone on the deck that signoff wrote, the tt record took 33.5 CPU minutes.

Cause: the ramp stopped 2.3 ns after a rising clock edge, while the 17 latches regenerated and fine comparator 2 resolved slowly from near its threshold. Newton then spent 1414 iterations on the next time point, about 14 attempts at its limit of 100, while the step was cut by eight each time down to the minimum of 1e-20 s, so the step size did not matter. No node was named because the one flag that kept Newton going was XSPICE's own. It holds every code model input to a quarter of its value or 0.1 V of movement per iteration and counts each hold as non-convergence without a node, and the bridge samples CLKI and every comparator output. The same deck passed that edge with KLU, with gear steps, with that limit lifted, or with xmu = 0.4. Because any change to the arithmetic carried the run past it, the stop is taken to be numerical rather than a property of the circuit, but its origin was not found. The cf3a976 sndr deck at ss_cold, run alone, failed earlier still, at its operating point: under Sparse 1.3, gmin stepping met a singular matrix at the ladder, source stepping failed, and the transient operating point went to NaN. The retry at reltol 1e-4 that the sndr bench gained after the first clean-clone run could not have helped. The co-simulated encoder cannot run a second transient in one ngspice session ('This VVP simulation has already run and can not be reused'), so a retry would run without an encoder. The run time came from the 1541 PSP transistors, whose evaluation takes nine tenths of the CPU time at about 20 ms a Newton iteration, and from the 1 ns step ceiling that the 1 ns print step sets.

Fix: the converter deck uses KLU and lifts the input limit (`.option klu convabsstep=10`). The sndr bench runs trapezoidal steps as the ramp and overrange benches do, and the ramp, sndr and overrange benches set a 2 ns step ceiling (`tran 1n T 0 2n`). The sndr retry is removed. With these settings the cf3a976 ramp at ff_low_hot ran to the end with 64 codes and 1 LSB of worst error, and the cf3a976 sndr record at ss_cold gave 36.79 dB (with a 5 ns ceiling). Whole sndr records at tt on commit 27ce610, run with ngspice alone on the deck that signoff wrote, on a machine shared with other runs:

| Integration, solver, input limit, step ceiling | CPU (s) | Newton iterations | Time points | SNDR (dB) | Codes unlike the old deck |
|---|---|---|---|---|---|
| gear, Sparse, limit held, 1 ns (old deck) | 2012 | 69311 | 18183 | 36.846 | 0 |
| gear, KLU, limit lifted, 1 ns | 1537 | 69135 | 18186 | 36.846 | 0 |
| gear, KLU, limit lifted, 2 ns | 1376 | 62055 | 15711 | 36.719 | 1 |
| gear, KLU, limit lifted, 5 ns | 1228 | 59726 | 14538 | 36.495 | 4 |
| trapezoidal, KLU, limit lifted, 1 ns | 1335 | 57430 | 14888 | 36.846 | 0 |
| trapezoidal, KLU, limit lifted, 2 ns (kept) | 1112 | 49739 | 12346 | 36.846 | 0 |
| trapezoidal, KLU, limit lifted, 5 ns | 1024 | 46877 | 11139 | 36.427 | 7 |
| trapezoidal, KLU, limit lifted, 5 ns, reltol 2e-3 | 809 | 38771 | 9160 | 35.948 | 16 |
| trapezoidal, KLU, limit lifted, 5 ns, reltol 1e-4 | 1865 | 89649 | 23569 | 36.719 | 1 |

KLU and the lifted limit together changed no code. KLU cut the factor and solve time from 515 to 97 s, and the lifted limit saved under 1% of the iterations on a 0.6 us piece. The time points that the ceiling adds lie in the hold and track phases, where the truncation error control alone allowed steps long enough to move codes, so 5 ns moved up to seven codes and was not kept. reltol 2e-3 moved 16. On 0.6 us pieces of the same deck, vntol 1e-5 and abstol 1e-10 saved 1% and 5% of the iterations and were not kept. The hold bench keeps its gear steps, reltol 1e-4 and the 1 ns ceiling, and gains KLU and the lifted limit through the converter deck.

## Replica finger that could not join the source array

Symptom: the replica's one source finger was its own diffusion island beside the source array, so it saw neither the sources' neighbours nor their place on any gradient across the array.

Cause: in a row of shared diffusion, a drain column between two fingers always serves both, so a net with an odd finger count needs a row end. The four sources have 15 fingers each and take all four ends of the two rows; a one-finger replica would have been a fifth odd count.

Fix: the replica is two source fingers, one drain column in the middle of the lower row, and its tail a whole tail (24 by 8 um, 25 uA) in the centre column of the tail row, so the sources still carry 7.5 tails. The tail diode moved to the top rows of the two end columns, whose other rows are dummies on the tails' gate line; the upper source row's middle column is a dummy on VDD, so both rows keep 32 fingers. The cascode that holds the replica at the summing-node level carries twice the current at the split's density, as two cells of 42 fingers of 0.7 by 0.8 um, one each side of the array. The drain table was searched again for the new column (centroids 0.066 um across and 0.281 um along, as before). The 12.5 uA more costs 15 uW: 3.515 mW at tt (`signoff sim signoff/putfold.toml power --corner tt`, schematic with the core extracted). The drawn core (`signoff run signoff/fold_core.toml`): DRC and LVS clean with 93 devices, held remainder 23.4, 17.8, 31.1 and 27.9 uA at tt, ss_cold, ff_hot and ff_low_hot, as before the change; folding bandwidth 83.9 MHz at ss_cold with the summing stage of path A at 107.3 MHz, as before (`signoff sim signoff/putfold.toml bandwidth --corner ss_cold`). The remainder bench's capacitance at 10 MHz rose from 505 to 572 fF a node at tt: the sources return part of the node's signal through their common gate line, and the replica, with twice the conductance on that line, turns more of that return into quadrature. The extracted netlists carry the same device and wire capacitance on each summing node before and after the change.

## Start-up bench loads behind the cells

Symptom: the start-up bench gave 0.265 to 0.665 us, with PCAS loaded by 270 split fingers of 0.7 by 0.4 um and NBIAS by a 10 by 8 um input sink in each fine transimpedance stage.

Cause: the split fingers went to 0.8 um and the sink to 20 by 16 um in two fingers for offset margin, and the bench's load copies were not changed with them.

Fix: the bench loads PCAS with the interpolator's 268 split fingers of 0.7 by 0.8 um and the replica's two cascode cells, and NBIAS with the 20 by 16 um sinks. Start-up is 1.025 us at tt and 1.315 us at ss_cold (`signoff sim signoff/putfold.toml startup --corner tt,ss_cold`), against the row's 5 us.

## Operating point of the sndr record at ss_cold

Symptom: in the clean-clone run of commit 3dddee5 the sndr record at ss_cold gave no figure: under KLU, dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed ('timestep too small', trouble with node reft), and the transient never started. The ramp at ss_cold, which starts from another input level, ran.

Cause: numerical. The same deck with the operating point alone (`op` in place of `tran`) completed gmin stepping under Sparse 1.3, and failed under KLU with or without the code models' input limit and with 40 gmin and source steps. An earlier design's sndr record at ss_cold had failed the other way round, under Sparse and not under KLU (Converter transients stopped at decisions). On the circuits with the replica inside the source array the same operating point completes under KLU with the default settings. Which node or pivot stops KLU's gmin stepping was not found.

Fix, first try: 1 pS from every node to ground (`.option rshunt=1e12`). The failing operating point completed, and the sndr record at ss_cold gave 36.117 dB. With ff devices and wcs passives (a crossed case) the sndr record then stopped at 3.15154 us, 1.5 ns after a rising clock edge, with 'timestep too small, cause unrecorded' and singular-matrix warnings at KN2 and the under-range comparator's output; under Sparse it stopped at the same instant. The same deck without the shunt ran to the end. The shunt is not kept.

Fix, kept: dynamic gmin stepping with a factor of 3 in place of 10 (`.option gminfactor=3`), which acts on the operating point only. The operating point that failed on the circuits of commit 3dddee5 completes with it under KLU. It is not a cure: in the clean-clone run of commit 43ba15e the sndr record at tt failed dynamic and true gmin stepping with that factor (singular-matrix warnings at an internal node of an averaging resistor and at tap 6) and found its operating point by source stepping; the records at the other three corners completed dynamic gmin stepping.

## Transients stopped at a comparator's crossing

Symptom: with the gmin stepping factor in place, the sndr record with ss devices and bcs passives (a crossed case) stopped at 251.601 ns with 'timestep too small, cause unrecorded'. With the 1 pS shunt of the first try, the record with ff devices and wcs passives had stopped the same way at 3.15154 us. Both stops lie 1.5 to 1.6 ns after a rising clock edge, where a fine comparator's output was crossing VDD/2 (fine comparator 0 in the first case, read from a rerun of the deck to 251.6 ns).

Cause: not found. The stop follows the comparator output's crossing of the adc_bridge threshold, whose output event was due 10 ps later. Hysteresis at the bridge (0.4 and 0.6 of VDD) and the code models' input limit did not move the first stop; gear steps and a 100 ps bridge delay both carried it past.

Fix, first try: the adc_bridge that passes the comparator outputs to the co-simulated encoder has 100 ps of rise and fall delay in place of 10 ps (benches/converter.sp). The encoder takes those outputs at the falling clock edge, 25 ns after the decision, so the delay cannot move a code. With it, both decks ran past their stops, the first to the end of the record with 36.677 dB (README, longer runs). The delay is kept. In the clean-clone run of commit 43ba15e, which had it, the sndr record at ff_hot then stopped the same way at 2.65 us, at a rising clock edge. On trapezoidal steps these stops move with any change to the arithmetic, and four have now been seen in sndr records (69d169c at ff_hot, and the three above).

Fix, kept: the sndr bench runs gear steps (benches/sndr.sp sets them after the converter deck), which carried the ss_fast_passives deck past 251.6 ns, the ff_slow_passives deck to the end of its record, and the ff_hot deck of the 43ba15e run past 2.65 us (to 2.8 us, where that check ended; 612 CPU seconds, ngspice alone). No gear record has been seen to stop; gear costs about a quarter more CPU (Converter transients stopped at decisions, table). The ramp and overrange benches stay on trapezoidal steps: the ramp ran at the four locked corners and the three crossed cases without a stop. The static bench keeps its own 10 ps bridge; no stop has been seen there.
