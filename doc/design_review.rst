Design review of the plan
=========================

The plan was reviewed before design, and reviewed again later from the specification and the plan alone. Each finding below is a failing case of the plan; the table gives its severity, what the design does about it, and the run that covers it with what that run showed. The figures come from simulations of the schematic cells with estimated wire loads and of fold_core as drawn and extracted. A bench named beside a figure means its run in the clean-clone `.ci/run` whose table is in the README; the few figures from design-time decks or `signoff sim` runs say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Bare pairs 40 mV apart have a tanh scale of about 71 mV, so a crossing keeps only 1 to 2% of one pair's slope and each neighbour's offset counts 50 to 70 times.
     - serious
     - A preamplifier of gain near 4 ahead of every folding pair.
     - ``scale`` bench (one preamplifier and folding pair among the 26 with averaging, real bias): row tanh_scale (20 to 28 mV) at the three corners, see the results table. In the crossed case of ss devices at 1.32 V and 0 C the scale is 19.83 mV (`make crossed`, listed in signoff/pending).
   * - R2
     - Folding pairs near inversion coefficient 0.5 and 11 pairs a folder lose the top crossings at ff_hot.
     - serious
     - 13 pairs a folder with two guard pairs beyond each end, folding pairs of 24 um by 0.5 um near weak inversion at 12.5 uA a side, whose own scale follows the preamplifier gain over corners.
     - ``scale`` as for R1, and ``static`` at ff_hot (no missing code, see the results table).
   * - R3
     - An even number of pairs never lets the differential current cross zero.
     - serious
     - 13 pairs in each folder.
     - ``static`` at tt: all 63 transitions found, see the results table.
   * - R4
     - The offset budget summed device sigmas without the slope lost at a crossing or the DC terms, so 20 seeds pass INL of 1 LSB only 12 to 33% of the time.
     - serious
     - Budget each transition with every DC term, aim at 1.1 mV.
     - ``static`` with CI's 20 samples at tt, clocked comparator offsets included, rows inl_mismatch and offset_sigma (see the results table). The shares by block and the U4 target are in the third review.
   * - R5
     - Diode mirrors that copy a folder's DC current either cost offset or put a 5 MHz pole on the summing node.
     - serious
     - Matched PMOS sources out of the signal path supply most of the DC, split PMOS cascodes hold each summing node and divide the rest.
     - ``bandwidth`` at every corner, read at a fine comparator's transimpedance outputs, with each stage's own pole: not met against 160 MHz, the summing node is the lowest pole (see the results table and T2). Listed in signoff/pending.
   * - R6
     - A 36 uA preamplifier tail with the folding pair's gate load puts the preamplifier pole at 135 to 235 MHz at ss_cold.
     - serious
     - 56 uA tails (the power budget allows it) and 1 pF decoupling on each ladder tap, which the first bandwidth run showed to be needed because the preamplifiers' tails pull the taps along with VIN.
     - ``bandwidth`` prints the preamplifier output's own pole, 275 MHz at ss_cold (`signoff sim`, see T2). The row for the whole chain is not met, see R5.
   * - R7
     - Linear weights of 3:1 leave 0.19 LSB at every quarter point, and the stated interpolation ring crosses in the wrong order.
     - minor
     - Weights of 12:5 (cascodes of 12 and 5 one-micron fingers), ring IA, IBN, IAN, IB.
     - ``static`` at tt: INL 0.033 LSB over all 63 transitions.
   * - R8
     - A 100 ohm REFT source drops 5 mV across the ladder, so the scale shrinks.
     - serious
     - REFT source of 1.045 V so that the top tap sits at 1.04 V with the typical ladder, SNDR at -0.5 dBFS around 0.80 V, INL on the best-fit line, ramp judged against the ladder's own end taps.
     - ``static`` and ``sndr`` at tt: DNL 0.015 LSB, SNDR 34.7 dB.
   * - R9
     - A 128-cycle ramp with latency never registers its last samples.
     - serious
     - 128 conversions after reset, read one cycle later.
     - ``ramp`` at tt: 64 codes, last code 63 from conversion 127.
   * - R10
     - Registering the comparators on the rising edge takes some bits from the next sample.
     - serious
     - The encoder captures C, T, U and O on the falling edge and registers D on the rising edge.
     - ``ramp`` at tt with the encoder in Icarus: 64 codes, worst error 1 LSB. ``flow`` times the encoder's inputs from the comparators' output delays measured by the ``hold`` bench.
   * - R11
     - Inputs outside the full scale fold back into mid codes.
     - serious
     - Two range comparators, and the encoder forces 0 and 63.
     - ``overrange`` at tt, a ramp from 0.5 to 1.1 V, row overrange_clamp. ``encoder`` sweeps the model with rtl/encoder.sv from 0 V to VDD and checks every code against the model's own transitions, 0 and 63 outside the full scale included (row encoder_bench).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - S1
     - The comparators start to track on the falling edge on which the encoder captures them, and a plain NAND latch follows the tracking latch, so a late encoder clock mixes old and new bits.
     - serious
     - The NAND latch is set and reset only while CLK is high, so Q holds through the whole track phase.
     - ``hold`` at every corner, 32 conversions at reltol 1e-4, counts comparator outputs that move while CLK is low: none (row track_hold). The same bench measures the comparators' output delays from the rising edge of CLKI (1.128 ns at least, ff_hot, and 3.788 ns at most, ss_cold, `make delays`), and the encoder's flow constrains its inputs with them (rows flow_setup_slack and flow_hold_slack).
   * - S2
     - The preamplifier area needed for offset puts several picofarads on VIN, a pole below the required bandwidth.
     - serious
     - Resistive averaging (cells/averaging.sp, 2.6 kohm rppd between neighbouring outputs on both sides) halved the preamplifier's offset share, so the input devices stay at 32 um2. The ends are left open, because the guard preamplifiers beyond each end are saturated alike whenever a crossing is in range.
     - ``bandwidth`` prints the VIN node's own pole (290 MHz at tt, 313 MHz at ss_cold in `signoff sim` runs); ``make budget`` gives the preamplifier with averaging 0.11 LSB (design notes).
   * - S3
     - The static bench reads the comparators in track and leaves out the offset added at the latching edge.
     - serious
     - The static bench finds every comparator's clocked decision offset in a clocked run on the same instances, in current, and moves each track output by it before the transitions are taken.
     - ``static`` prints clocked_shift_lsb, the largest transition shift it causes; tests/test_bench_post.py holds its known-answer tests (see T5).
   * - S4
     - Range comparators on the 0.62 and 0.98 V taps sit exactly where the coarse correction changes direction, so a 2 mV offset gives code 11 for an input below the full scale.
     - serious
     - Each range comparator is driven equally from two neighbouring preamplifiers (0.62 and 0.64 V, 0.96 and 0.98 V), so it trips at 0.63 or 0.97 V, and the encoder clamps corrected folds of -1 and 8 to codes 0 and 63.
     - ``static`` at every corner reads both thresholds, rows range_under and range_over (-2.0 and 66.0 LSB at tt).

Review of the revised budgets
-----------------------------

After the first circuit the budgets were rewritten from its measurements and reviewed once more. The runs below were made on the redesigned converter (schematic cells, fold_core drawn and extracted).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - T1
     - The comparator's offset target sat below its own floor once the two inputs and the latch are counted.
     - serious
     - Transimpedance input stages whose offset is the gain device's VT spread over the transimpedance, and a latch counted in the share. The static bench adds every comparator's clocked decision offset to its transitions.
     - ``make budget`` (10 samples a group at tt, schematic cells, design notes): on the first redesign (StrongARM latch) the comparator with its latch gave 0.19 LSB against 0.14 targeted, and the interpolator's split 0.38 LSB. On the transmission-gate latch with 0.7 by 0.4 um split cascodes: comparator with its latch 0.169 LSB, interpolator 0.199, fold_core 0.171, preamplifier with averaging 0.078, the rest 0.026; converter offset sigma 1.505 mV. With the comparator's gain device doubled the comparator group gave 0.146 LSB (``make budget BLOCKS=comparator``; the other groups were not run again, their cells did not change) and the converter 1.420 mV (``static``, 20 samples at tt). With the feedback resistor raised to 50 kohm as well (the final design) the comparator group gave 0.128 LSB, inside the 0.14 LSB targeted. A whole `make budget` on the final design gave the comparator with its latch 0.127 LSB, the interpolator 0.198, fold_core 0.172, the preamplifier with averaging 0.079 and the rest 0.026, every sample without a missing code.
   * - T2
     - The summing nodes could not reach 450 MHz with the comparators' DC held.
     - serious
     - Summing-node sources fed from a replica, pairs at 24 um, stage poles reported by the bandwidth bench from each node's own admittance.
     - ``bandwidth`` at ss_cold on the final design (`signoff sim`, extracted core): VIN node 313 MHz (2.55 pF), preamplifier output 274 MHz (238 fF), summing node 141 MHz (437 fF), whole chain 78.1 MHz. The comparator input reads 1689 MHz and 5 fF there; that probe reads the net admittance of the transimpedance input, whose loop makes it partly inductive, so since the gain device was doubled it is no longer a device capacitance (545 MHz and 16 fF before). The summing node is the lowest pole, and 160 MHz is not met (signoff/pending).
   * - T3
     - A preamplifier output at 450 MHz needs about twice the preamplifier current.
     - serious
     - Preamplifier gain near 3.8 with a shared load drop and bleed sources, poles re-allocated.
     - ``power`` at tt: 3.47 mW, beside the pole table of T2.
   * - T4
     - A saturated preamplifier drives its folding pair's on device into triode with fast devices at 1.08 V and 70 C.
     - serious
     - The summing nodes are referred to VDD, and a shared load drop bounds the preamplifier's high output.
     - Operating point of every pair at ff devices, 1.08 V, 70 C (design-time deck on the converter): the on device of a saturated pair keeps 0.125 V of Vds at worst (0.123 V with wcs resistors), and 0.226 V at a crossing. The bandwidth there was 97 MHz before the split cascodes were lengthened and is 92.4 MHz on the final design (``make crossed``, case ff_low_hot); the pairs' operating point was not measured again after the comparator changes, which do not touch them. The top ten codes compress there (see the crossed cases in the design notes).
   * - T5
     - A comparator's clocked offset is a current, so it moves its transitions with alternating sign from fold to fold.
     - serious
     - The static bench finds each comparator's clocked offset in current and converts it at each crossing with that crossing's signed slope.
     - tests/test_bench_post.py plants 0.1 uA on fine comparator 3 and checks that its eight transitions move by 0.127 mV up in even folds and down in odd folds, and no other transition moves.

Review of the bandwidth plan
----------------------------

The landed redesign met the offset rows with little margin and reached half the specification's folding bandwidth, so the budgets were rewritten from its stage table along the signal path and reviewed once more. The runs below were made on the converter that followed (schematic cells with estimated wire loads, fold_core simulated from its schematic because its drawing is of the earlier circuit).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - U1
     - The transimpedance stage is not a separate pole; the comparator input and its output form one loop, near 118 MHz of natural frequency and 0.6 damping, against a target of 280 MHz.
     - serious
     - The loop is budgeted and measured as one: the gain device carries about twice its current, the latch's pass devices load the output as a plain capacitance, the comparators sit 20 um from the interpolator, and a smaller coarse and range comparator of the same topology pays for part of the current.
     - ``bandwidth`` fits the loop's natural frequency and damping at each corner (`signoff sim`, fold_core extracted): 180, 191, 210 and 204 MHz at ss_cold, tt, ff_hot and ff_low_hot, damping 0.59 to 0.64, with the 75 kohm feedback resistor that the offset needed; the comparator stage's own -3 dB point is 197 to 230 MHz. Before that resistor the loop reached 239 to 282 MHz with damping 0.58 to 0.61 and peaked. 280 MHz is missed at every corner. ``stability`` breaks each comparator in its differential and its common mode (fine, coarse and range): 61.1 to 63.3 degrees over the four corners.
   * - U2
     - The summing node cannot reach 400 MHz by capacitance alone, and the remainder spreads with the replica's Vsd.
     - serious
     - The replica hangs from its own cascode on the split's gate line, so its drain sits at the summing-node level; a regulated cascode on each node was built and measured and not kept (design notes, Boosters not kept).
     - ``fold_core_remainder`` on the drawn core (`signoff run signoff/fold_core.toml`): remainder 17.8, 23.4, 31.0 and 27.9 uA at ss_cold, tt, ff_hot and ff_low_hot (row held_remainder 15 to 35 uA). Summing stage of path A 107, 127, 148 and 131 MHz (`bandwidth`, 0.8 um split fingers); with the boosters it fell to 112.5 MHz at ss_cold on the earlier split. The folding bandwidth row stays in signoff/pending with the stage table.
   * - U3
     - With fast devices at 1.08 V and 70 C, the top-tap preamplifiers' input devices run in triode and the top codes compress.
     - serious
     - The preamplifier loads hang from VDD without the shared drop, with narrower bleed sources and longer input devices of the same area, so the input devices keep their Vds; the plan's raised summing level was built with wide sources and not kept for its offset.
     - ``static`` at ff_low_hot, now a locked corner, in the clean-clone run: DNL 0.031 and INL 0.127 LSB with no missing code, against 0.73 and 2.60 LSB for the landed design (`make crossed` then). The saturated folding pairs' on devices are still 68 to 84 mV into triode at ff_hot and ff_low_hot; the summing level from a low-density source diode (design notes, Summing level between the pairs' and the sources' limits) halved that and gave those corners' summing stage 148 and 131 MHz against 118 and 103 MHz with the resistor drop.
   * - U4
     - The shares added to more than their own target, and 1.3 mV holds a draw of 20 samples only 85% of the time; the target is 1.15 mV.
     - serious
     - Shares measured by comparator as well as by block: the split's error is three times larger at the equal-weight crossings. The split's fingers are 0.8 um long, the comparator's feedback resistor 75 kohm and its input sink 320 um2 (design notes, Offset margin from the split and the comparator); sources kept at 15 fingers of 8 by 1.6 um after the wide sources raised the offset.
     - ``static`` over CI's 20 samples at tt (see the results table) and over a second draw (`--seed 2`, README, longer runs); the design before this change gave 1.503 mV and one sample at 1.06 LSB.
   * - U5
     - A 600 MHz VIN node lowers the preamplifier gain; the levers' power was not tabled.
     - serious
     - VIN node budgeted at 450 MHz with the input pair's area kept; gain at least 3.5; power paid in part by the smaller coarse and range comparators.
     - ``bandwidth``: VIN node 343, 322, 296 and 284 MHz at ss_cold, tt, ff_hot and ff_low_hot. ``scale``: tanh scale 21.1 to 27.4 mV over the four corners (20.8 mV with ss devices at 1.32 V and 0 C). ``power`` at tt: see the results table.
   * - U6
     - The sndr bench started its sine at the first sampling edge, about 4.8 ns after the converter's aperture, so its first code saw the DC level.
     - serious
     - The sine runs from t = 0 and the ramps pass their first level at the first sampling edge already moving.
     - ``sndr`` at every corner (see the results table); on the landed design the change alone took tt from 35.12 to 36.14 dB (`signoff sim`); at 4.84375, 7.34375 and 9.84375 MHz at tt and ss_cold, and at the three crossed cases, 35.86 to 37.88 dB on the final circuits (README, longer runs).
   * - U7
     - The static bench found every comparator's clocked offset at 0.80 V with a drive that only added current, which lifted the input common mode by up to 2.5 uA away from the comparator's own crossing.
     - serious
     - The drive adds half to one input and draws half from the other, which leaves the comparator at its own crossing's input currents; the balance is the rising crossing, clear of a starved input; a third clocked try at reltol 1e-4.
     - ``static``; design notes, Clocked offset read off its own crossing.
   * - U8
     - The stability bench injected on one side, the start-up bench's NBIAS load left out the transimpedance stages' bias devices, and the summing nodes, preamplifier outputs and bias lines carried no wire load.
     - serious
     - Differential and common-mode breaks of every comparator; every gate on NBIAS and PCAS counted in the start-up bench, at the sizes the cells now have (design notes, Start-up bench loads behind the cells); estimated wire loads in cells/putfold.sp.
     - ``stability`` and ``startup`` at every corner (see the results table); with the loads at the present sizes start-up takes 1.025 us at tt and 1.315 us at ss_cold, against 0.455 and 0.665 us with the stale loads.
   * - U9
     - In the drawn core the replica's source finger was its own diffusion island outside the source array, every pair's two end fingers belonged to one device with no dummy gate, the four sources were not common-centroid, IAN and IB were neighbours in both source rows, and the core took odd taps on its left half and even taps on its right.
     - moderate
     - Pairs in tap order with a dummy gate at each end; the sources' drains from a literal table with a centroid check that stops the build; summing lines mirrored with a VDD line between the folders in the pair row and in both source rows; the replica's two fingers as the middle drain column of the source array (design notes, Replica finger that could not join the source array).
     - ``make core-layout`` prints each source's centroid (0.066 um across, 0.281 um along, within the check); ``signoff run signoff/fold_core.toml``: DRC and LVS clean, 93 devices, held remainder 17.8 to 31.1 uA over the four corners, the planted contact fault caught by LVS.
