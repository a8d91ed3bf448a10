# Putfold

Putfold is a 6-bit, 20 MS/s current-mode folding and interpolating ADC on IHP SG13G2, for one element of a wearable ultrasound receive array. It runs from a 1.2 V core supply (1.08 to 1.32 V, 0 to 70 C) and converts a single-ended input from 0.64 to 0.96 V, so one LSB is 5 mV. Its folders use arithmetic folding: parallel NMOS pairs on ladder taps 40 mV apart, whose drain currents are added and subtracted on four summing nodes, so that a folding rate of 8 needs only 13 pairs a folder.

Only kit devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) are used in the blocks. The encoder is synthesisable SystemVerilog.

## Block diagram

```
REFT (100 ohm) --> ladder, 26 taps 0.54 to 1.04 V, 20 mV apart, 1 pF a tap
                     |
VIN (200 ohm) ----> preamp x26 (gain about 3.6), outputs joined by the averaging network
                     |-- folder A, 13 pairs on 0.56 .. 1.04 V --+
                     |-- folder B, 13 pairs on 0.54 .. 1.02 V --+--> summing nodes IA IAN IB IBN
                     |-- coarse pair x7 on 0.68 .. 0.92 V --> comparator x7 --> T[7:1]
                     |-- range pairs on 0.62+0.64 and 0.96+0.98 V --> comparator x2 --> U, O
IA IAN IB IBN --> interpolator (split PMOS cascodes, 12:5 weights) --> comparator x8 --> C[7:0]
C, T, U, O --> encoder --> D[5:0]
bias: constant-gm reference with start-up (NBIAS, PBIAS, PCAS)
clock driver: CLK to the 17 comparators and the encoder
```

| Block | File | Function |
|---|---|---|
| ladder | cells/ladder.sp | 52 rppd units of 400 ohm from REFT to VSS, taps decoupled to VSS |
| bias | cells/bias.sp | cascoded beta multiplier on one rppd with start-up injectors, NBIAS, PBIAS, the summing level from a low-density source diode, and PCAS |
| preamp | cells/preamp.sp | NMOS pair, 56 uA tail, rppd loads from VDD with PMOS bleed sources |
| averaging | cells/averaging.sp | rppd between neighbouring preamplifier outputs |
| fold_core | cells/fold_core.sp, layout/fold_core.tcl | both folders' 26 pairs with 25 uA tails, and the summing-node sources fed from a replica of the folders' DC; drawn, checked and extracted |
| coarse_pair | cells/coarse_pair.sp | NMOS pair with folded PMOS current outputs |
| interpolator | cells/interpolator.sp | 28 PMOS cascodes of 0.7 by 0.8 um fingers that divide the summing-node currents among the fine comparators |
| transimpedance | cells/transimpedance.sp | comparator input stage, resistive-feedback transimpedance amplifier |
| latch | cells/latch.sp | comparator decision, transmission-gate latch and NAND-latch output |
| coarse_transimpedance, coarse_latch | cells/coarse_transimpedance.sp, cells/coarse_latch.sp | the smaller input stage and latch of the coarse and range comparators |
| comparator | cells/comparator.sp | two transimpedance stages and the latch (75 kohm feedback), and the coarse comparator, not listed cells |
| clock_driver | cells/clock_driver.sp | CLK to CLKI and CLKBI |
| encoder | rtl/encoder.sv | circular fine code, coarse thermometer and range flags to registered binary |
| top | cells/putfold.sp | the converter, not a listed cell |

## Ports

| Port | Direction | Range |
|---|---|---|
| VIN | input | 0.64 to 0.96 V full scale, driven through 200 ohm |
| REFT | input | 1.04 V at the top tap, 1.045 V source through 100 ohm |
| CLK | input | 20 MHz, 100 ps edges |
| RST_N | input | active-low reset of the encoder |
| D[5:0] | output | binary code, registered on the rising CLK edge, one cycle after the sample |
| VDD, VSS | supply | 1.08 to 1.32 V |

The comparators sample on the rising edge of CLK and hold their decision until the next rising edge. The encoder captures the comparator outputs on the falling edge and registers D on the following rising edge, so the output belongs to the sample taken one cycle earlier.

## Results

The table between the markers is written by `make datasheet` from a run's spec/table.md. It is the table of the clean-clone `.ci/run` of commit bc0eaa9 (2026-12-21, beside ../shared, empty HOME, CI=true; fold_core drawn and extracted, every other block on its schematic with estimated wire loads). That run exited 0 with SIGNOFF OPEN: every row passed at its corners except the folding bandwidth, which stands in signoff/pending, and the three planted faults were caught. It took about 53 minutes on 8 cores. It printed: 145 pytest tests passed; signoff/fold_core.toml SIGNOFF PASS with held remainder 23.4, 17.8, 31.1 and 27.9 uA at tt, ss_cold, ff_hot and ff_low_hot; ramp 64 codes and 1 LSB of worst error at the four corners; static DNL 0.028 to 0.031 LSB with no missing code; INL over CI's 20 samples 0.30 to 0.85 LSB and offset sigma 1.187 mV mean; SNDR at 2.34375 MHz 36.08, 36.15, 36.41 and 36.19 dB at tt, ss_cold, ff_hot and ff_low_hot; folding bandwidth 96.8, 83.9, 98.5 and 92.1 MHz (missed); power 3.515 mW at tt; start-up 0.795 to 1.315 us; worst phase margin 61.1 to 63.3 degrees; tanh scale 21.31 to 27.36 mV and switching range 60.7 to 75.6 mV; model against the transistors 0.168 LSB at tt and model SNDR at 9.84375 MHz 37.35 dB at ss_cold; encoder bench 0 failures and 0 unknown bits after reset; flow 0 violations, 8.913 ns of setup slack and 0.299 ns of hold slack; range thresholds -1.84 to -1.83 and 65.62 to 65.74 LSB; no comparator output moved while CLK was low and no foldback code. The rows that are missed or have no figure are listed in signoff/pending.

<!-- results: generated by doc/datasheet.py -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 clocked conversions of a full-scale ramp, distinct output codes (transistors, core extracted once drawn) | at least 64 | 64 |  | tt | 64 | 64 | met on the schematic |
| 128 clocked conversions of a full-scale ramp, worst output code error against the ladder's own end taps | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| static \|DNL\| at typical (transistors, core extracted once drawn) | at most 0.5 | 0.0304 | LSB | tt | 0.0304 | 0.0304 | met on the schematic |
| static missing codes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| static \|DNL\| | at most 0.8 | 0.0305 | LSB | ff_low_hot | 0.028 | 0.0305 | met on the schematic |
| static \|INL\| against the best-fit line, in each of 20 mismatch samples at typical | at most 1 | 0.8542 | LSB | tt sample 11 | 0.2997 | 0.8542 | met on the schematic |
| static \|INL\| against the best-fit line, in each of 20 mismatch samples at typical, stretch | at most 0.5 | 0.8542 | LSB | tt sample 11 | 0.2997 | 0.8542 | missed on the schematic (stretch) |
| input-referred offset sigma of the transitions, rms of the transitions about the best-fit line, mean over 20 mismatch samples at typical | at most 1.5 | 1.1873 | mV | tt, mean of 20 samples | 1.1873 | 1.1873 | met on the schematic |
| input span over which one preamplifier and folding pair moves from 5 to 95 percent of its tail current on one side, at least one fold | at least 40 | 60.687 | mV | ss_cold | 60.687 | 75.561 | met on the schematic |
| SNDR, coherent 128-point record, fin = 2.34375 MHz at 20 MS/s, -0.5 dBFS | at least 33 | 36.08 | dB | tt | 36.08 | 36.406 | met on the schematic |
| folding-current -3 dB bandwidth, VIN through 200 ohm to a comparator input (core extracted once drawn) | at least 160 | 83.938 | MHz | ss_cold | 83.938 | 98.507 | missed on the schematic |
| total power from the supply and the ladder reference, 20 MS/s, 1.2 V, 27 C | at most 4 | 3.5147 | mW | tt | 3.5147 | 3.5147 | met on the schematic |
| bias start-up, supply ramp end to bias current within 2 percent of final, worst of a 1 us and a 100 us ramp | at most 5 | 1.315 | us | ss_cold | 0.795 | 1.315 | met on the schematic |
| worst phase margin of every feedback amplifier in the IP (today the comparators' transimpedance stages), each with its real load | at least 45 | 61.123 | deg | tt | 61.123 | 63.291 | met on the schematic |
| model against transistors, worst code transition difference | at most 0.3 | 0.1683 | LSB | tt | 0.1683 | 0.1683 | met on the schematic |
| model SNDR at fin = 9.84375 MHz, slow corner, stretch | at least 33 | 37.349 | dB | ss_cold | 37.349 | 37.349 | met on the schematic (stretch) |
| encoder self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| encoder reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| encoder through the sg13g2_stdcell flow, routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| encoder worst setup slack at slow and fast corners, 5 percent derate, 50 ns clock | at least 0 | 8.9132 | ns | tt | 8.9132 | 8.9132 | met |
| encoder worst hold slack at slow and fast corners, 5 percent derate | at least 0 | 0.2993 | ns | tt | 0.2993 | 0.2993 | met |
| input-referred tanh scale of one preamplifier and folding pair | at least 20, at most 28 | 27.36 | mV | ff_low_hot | 21.314 | 27.36 | met on the schematic |
| comparator outputs that move while CLK is low, 32 conversions over the first folds | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| codes other than 0 or 63 for inputs more than 1 LSB outside the full scale, ramp from 0.5 to 1.1 V | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| under-range threshold in LSB from the bottom of the full scale, between the corrections' turning points | at least -3.5, at most -0.5 | -1.8282 | LSB | ff_hot | -1.8365 | -1.8282 | met on the schematic |
| over-range threshold in LSB from the bottom of the full scale, between the corrections' turning points | at least 64.5, at most 67.5 | 65.623 | LSB | ff_low_hot | 65.623 | 65.736 | met on the schematic |

<!-- end of results -->

Longer runs are make targets or design-time `signoff sim` runs, and their results are recorded here, misses too. Each names the design it ran on.

| Command | Date | Figure | Source |
|---|---|---|---|
| `make sndr FIN=9.84375e6 CORNER=tt` | 2026-12-20 | SNDR 27.6 dB at fin = 9.84375 MHz, tt, first circuit | schematic |
| `signoff sim signoff/putfold.toml sndr --corner tt --at fin=4.84375e6` | 2026-12-20 | SNDR 35.4 dB at fin = 4.84375 MHz, tt; the run converged (gear, default tolerances), on the redesign before its last latch and split-cascode change | schematic, core extracted |
| `signoff sim signoff/putfold.toml static --corner tt --samples 20` | 2026-12-20 | the design of that date: INL 0.41 to 0.97 LSB (none above 1), offset sigma 1.335 mV (mean), the CI samples; with the gain device doubled but the feedback resistor at 42 kohm 0.41 to 1.03 LSB and 1.420 mV | schematic, core extracted |
| `signoff sim signoff/putfold.toml static --corner tt --samples 20 --seed 2` | 2026-12-20 | the design of that date, a second draw of 20 samples: INL 0.44 to 0.85 LSB, offset sigma 1.385 mV (1.467 mV with the feedback resistor at 42 kohm) | schematic, core extracted |
| `signoff sim signoff/putfold.toml sndr --corner tt --at fin=7.34375e6` | 2026-12-20 | SNDR 31.6 dB at fin = 7.34375 MHz, tt, on the design with the comparator's gain device doubled and its feedback resistor still at 42 kohm (31.9 dB before the gain device change); each run converged with the converter deck's trapezoidal steps of that time and default tolerances, in 15 to 18 minutes of one thread on a loaded machine; not run again since the sndr bench moved to gear steps. Below the 33 dB that the row asks at 2.34375 MHz, because the folding bandwidth is short (signoff/pending) | schematic, core extracted |
| `make budget` | 2026-12-20 | offset share by block, first redesign: interpolator 0.38 LSB, comparator 0.19, fold_core 0.19, preamplifier with averaging 0.11, the rest 0.06 (table in doc/design_notes.md) | schematic |
| `make budget` | 2026-12-20 | offset share by block, transmission-gate latch and 0.7 by 0.4 um split cascodes: interpolator 0.199 LSB, fold_core 0.171, comparator with its latch 0.169, preamplifier with averaging 0.078, the rest 0.026 (9 of 10 samples, one stopped at a metastable edge before the bench's retry was added) | schematic |
| `make budget BLOCKS=comparator` | 2026-12-20 | comparator gain device doubled: comparator with its latch 0.146 LSB (the other groups not run again, their cells unchanged) | schematic |
| `make budget BLOCKS=comparator` | 2026-12-20 | the design of that date, feedback resistor raised to 50 kohm as well: comparator with its latch 0.128 LSB | schematic |
| `make budget` | 2026-12-20 | the design of that date (commit 42a7adc, 10 samples a group at tt, 39 minutes on 5 cores): comparator with its latch 0.127 LSB, interpolator 0.198, fold_core 0.172, preamplifier with averaging 0.079, the rest 0.026; no sample of any group has a missing code | schematic |
| `make model` | 2026-12-20 | model against the transistors 0.107 LSB at tt and 0.094 LSB at ss_cold; model SNDR at 9.84375 MHz 37.82 dB at tt and 36.42 dB at ss_cold (section Real-number model) | model, schematic with the core extracted |
| `make encoder` | 2026-12-20 | encoder bench 0 failures in 4995 checks, reset test 0 unknown bits, flow 0 violations, setup slack 8.913 ns, hold slack 0.299 ns (4.5 minutes wall) | logic, standard-cell layout |
| `make delays` | 2026-12-20 | comparator output delays from the rising edge of CLKI: 1.128 ns least (ff_hot), 3.788 ns greatest (ss_cold) | schematic, core extracted |
| `make crossed` | 2026-12-20 | the design of that date: tanh scale 19.83 to 27.94 mV (19.83 mV, under 20, with ss devices at 1.32 V and 0 C); static with ff devices at 1.08 V and 70 C: no missing code, DNL 0.73, INL 2.60 LSB, and in the three other cases DNL of at most 0.053 and INL of at most 0.121 LSB; start-up 0.015 to 0.175 us; phase margin 60.0 to 64.1 degrees; folding bandwidth 90.0 to 100.3 MHz | schematic, core extracted |
| `signoff sim signoff/putfold.toml sndr --corner tt` | 2026-12-21 | the landed circuits (commit 442a080) with the sine started at t = 0: SNDR 36.14 dB at 2.34375 MHz, against 35.12 dB in the clean-clone run with the sine started at the first sampling edge | schematic, core extracted |
| `signoff sim signoff/putfold.toml static --corner tt --samples 20` | 2026-12-21 | the merged circuits with summing-node sources of 44 fingers of 8 by 0.8 um (not kept): 11 of the 20 CI samples gave offset sigma 1.27 to 2.59 mV (mean of the first five 1.81 mV) and INL up to 1.18 LSB; with the sources back at 15 fingers of 8 by 1.6 um the first 11 samples gave 0.86 to 1.90 mV (mean 1.43 mV) and INL up to 0.93 LSB before the run was stopped for the clean-clone run | schematic |
| `signoff sim signoff/putfold.toml bandwidth --corner ss_cold,tt,ff_hot,ff_low_hot` | 2026-12-21 | this design: folding bandwidth 112.0, 122.0, 95.3 and 86.7 MHz; with the boosters (not kept) 101.3 MHz at ss_cold, and without them but with the wide sources 103.4 MHz at ss_cold | schematic |
| `signoff sim signoff/fold_core.toml fold_core_remainder --schematic --corner tt,ss_cold,ff_hot,ff_low_hot` | 2026-12-21 | design of commit cf3a976: held remainder 23.7, 17.6, 32.7 and 29.2 uA, replica level within 7 mV of the summing nodes | schematic |
| `signoff sim signoff/putfold.toml static --corner tt --samples 20` | 2026-12-21 | commit 27ce610 (replica source 2% wide): INL 0.44 to 1.06 LSB, one sample above 1 LSB, offset sigma 1.503 mV mean (missed) | schematic, core extracted |
| `python3 benches/budget.py --samples 8 --cores 3 interpolator comparator fold_core` | 2026-12-21 | commit 27ce610: interpolator 0.204 LSB (0.10 at the full-weight crossings, 0.32 at the equal-weight ones), comparator with its latch 0.159, fold_core 0.139; the preamplifier and the rest not run again (0.079 and 0.026 in the earlier run) | schematic |
| `signoff sim signoff/putfold.toml static --corner tt --samples 20` | 2026-12-21 | split at 0.8 um, feedback 75 kohm, one-finger 20 by 16 um sink, resistor level: offset sigma 1.220 mV mean, worst INL 0.997 LSB; the same with the replica 2% wide, 1.010 mV over the first 7 samples (stopped) | schematic, core extracted |
| `signoff sim signoff/putfold.toml static --corner tt --samples 20 --seed 2` | 2026-12-21 | the circuits of commit 7e3ce73, a second draw of 20 samples: INL 0.32 to 0.76 LSB, offset sigma 1.140 mV mean, DNL 0.030 LSB, no missing code | schematic, core extracted |
| `signoff sim benches/crossed.toml scale startup stability bandwidth static --samples 0` | 2026-12-21 | the circuits of commit 7e3ce73 at ss devices 1.32 V 0 C, ff devices with wcs passives, ss devices with bcs passives: tanh scale 20.80, 25.63 and 21.87 mV; start-up 0.455, 0.415 and 0.485 us; phase margin 60.3, 63.3 and 60.7 degrees; folding bandwidth 97.9, 86.8 and 102.6 MHz; static DNL 0.031 and 0.029 LSB, INL 0.102 and 0.109 LSB, no missing code in the first two (the third not finished when this was written); ramp and sndr not run there (signoff/pending) | schematic, core extracted |
| ngspice alone on the ramp and sndr decks that `signoff sim signoff/putfold.toml ramp sndr --corner tt` wrote | 2026-12-21 | the circuits of commit 7e3ce73 with the transient settings of that commit: ramp 64 codes and 1 LSB of worst error, and sndr 36.08 dB at 2.34375 MHz (benches/ramp.py and benches/sndr.py on the records of the two decks, each run alone after its 20-minute signoff run had timed out) | schematic, core extracted |
| `signoff sim signoff/putfold.toml bandwidth --corner ss_cold,tt,ff_hot,ff_low_hot` | 2026-12-21 | the circuits of commit 7e3ce73: folding bandwidth 83.9, 96.8, 98.4 and 92.0 MHz, summing stage of path A 106.9, 127.3, 148.3 and 131.1 MHz | schematic, core extracted |
| `signoff sim signoff/putfold.toml static --corner tt --samples 20 --seed 2 -j 2` | 2026-12-21 | final circuits (commit 282ebe2, replica inside the source array), a second draw of 20 samples: INL 0.27 to 0.86 LSB, offset sigma 1.146 mV mean, DNL 0.030 LSB, no missing code | schematic, core extracted |
| `python3 benches/budget.py --samples 8 --cores 2 fold_core` | 2026-12-21 | commit 282ebe2: fold_core 0.129 LSB rms about the line (comparator path 0.095, fold to fold 0.086), worst INL 0.44 LSB, no missing code, against 0.139 LSB on commit 27ce610; the other groups not run again | schematic |
| `make delays` | 2026-12-21 | commit 282ebe2: comparator output delays from the rising edge of CLKI 1.141 ns least (ff_hot) and 3.277 ns greatest (ss_cold); flow/input_delays.tcl written from them | schematic, core extracted |
| `signoff sim benches/crossed.toml scale startup stability bandwidth static --samples 0 -j 2` | 2026-12-21 | final circuits (commit 43ba15e) at ss devices 1.32 V 0 C, ff devices with wcs passives, ss devices with bcs passives: tanh scale 20.80, 25.63 and 21.87 mV; start-up 1.145, 1.025 and 1.025 us; worst phase margin 60.3, 63.3 and 60.7 degrees; folding bandwidth 97.9, 86.9 and 102.7 MHz (missed, as at the locked corners); static DNL 0.031, 0.029 and 0.033 LSB, INL 0.102, 0.109 and 0.108 LSB, no missing code, range thresholds -1.82 to -1.83 and 65.68 to 65.74 LSB | schematic, core extracted |
| `signoff sim benches/crossed.toml ramp --corner C --samples 0 -j 1`, one run a case | 2026-12-21 | final circuits with the converter deck of commit a80ce39 (comparator-output bridge at 10 ps, the ramp's own trapezoidal steps as now): 64 codes and 1 LSB of worst error at all three crossed cases, 828 to 857 CPU seconds a run | schematic, core extracted |
| `signoff sim benches/crossed.toml sndr --corner C --samples 0 -j 1`, one run a case | 2026-12-21 | the same deck on the trapezoidal steps that the sndr bench then ran: SNDR 36.545 dB with ss devices at 1.32 V and 0 C and 36.079 dB with ff devices and wcs passives at 2.34375 MHz (1029 and 1030 CPU seconds); with ss devices and bcs passives the record stopped at 251.6 ns (design notes, Transients stopped at a comparator's crossing). That deck, written by signoff, with the bridge at 100 ps and run with ngspice alone on trapezoidal steps: 36.677 dB (1058 CPU seconds, read by benches/sndr.py) | schematic, core extracted |
| `signoff sim signoff/putfold.toml sndr --corner C --at fin=F --samples 0 -j 1`, as `make sndr FIN=F CORNER=C` runs it | 2026-12-21 | final circuits with the converter deck of commit a80ce39 (trapezoidal steps, the comparator-output bridge at 10 ps): at tt 36.628, 36.393 and 35.861 dB at 4.84375, 7.34375 and 9.84375 MHz; at ss_cold 36.565, 36.56 and 37.881 dB; each run converged, in 1096 to 1175 CPU seconds. The records at 2.34375 MHz are the clean-clone run's. The same six runs with the 1 pS shunt of commit 282ebe2 gave the same figures to the last digit printed, and ss_cold at 2.34375 MHz gave 36.117 dB there | schematic, core extracted |


CPU time of each bench at tt, one ngspice thread a run, measured with /usr/bin/time around `signoff sim signoff/putfold.toml BENCH --corner tt --samples 0 -j 1` (user and system seconds, on a machine running other simulations beside it; the final circuits):

| Bench | CPU (s) | Run |
|---|---|---|
| ramp | 837 | converter deck of commit a80ce39 |
| sndr | 1099 | the 4.84375 MHz record on the converter deck of commit a80ce39, on trapezoidal steps; the 2.34375 MHz record has the same length, and the bench now runs gear steps, about a quarter more (design notes, Transients stopped at a comparator's crossing) |
| hold | 609 | commit 282ebe2, converter deck with the 1 pS shunt since removed |
| overrange | 500 | commit 282ebe2, as hold |
| static, nominal | 323 | commit 282ebe2 |
| static, 20 mismatch samples and the nominal run | 7711 | commit 282ebe2, `--seed 2 -j 2` |
| model | 606 | commit 282ebe2 |
| encoder and flow | 680 | commit 282ebe2, one command |
| power | 125 | commit 282ebe2 |
| bandwidth | 105 | commit 282ebe2 |
| scale | 54 | commit 282ebe2 |
| stability | 43 | commit 282ebe2 |
| startup | 25 | commit 282ebe2 |

No binding row applies at 9.84375 MHz on the transistors. The specification asks 33 dB of the model there, at the slow corner, as a stretch row. The crossed cases and their misses are listed in signoff/pending.

## Drawn core

fold_core is drawn by layout/fold_core.tcl (`make core-layout`, Magic with the kit's device generators) and signed off on its own by `make core` (signoff/fold_core.toml: KLayout DRC, netgen LVS, C-only extraction and its row on the held remainder). The converter's benches simulate its extraction in place of the schematic.

The 26 pairs stand in tap order (OP0 to OP25) in one row, each an eight-finger device in ABBA order on its own tail node with a dummy gate at each end, and the four summing lines run the whole row in mirrored order (IA IAN VDD IBN IB). The tails form one row of identical columns under the pairs. The centre column is the replica tail, a whole tail, and the tail diode's two fingers are the top rows of the two end columns, whose other rows are dummies on the tails' gate line; the turn-around mirror has dummy fingers at both ends. The four summing-node sources are two rows of 32 fingers of 8 by 1.6 um with a dummy at each row end. The replica's two source fingers are the middle drain column of the lower row, between source fingers like every other finger, and the upper row's middle column is a dummy on VDD. Their drains are handed out from a literal table in the script, and the build stops unless each node's centroid lies within a tenth of a finger pitch of the array centre across the row (the one-finger row imbalance that 15 fingers a node cannot avoid is allowed along it; the build prints the offsets, 0.066 um across and 0.281 um along). The replica's cascode is two cells of 42 split-size fingers on PCAS, one on each side of the source array, joined by a LEVEL line and a PCAS line on metal4 over the band. The core is 284.8 by 75.3 um (21,460 um2).

![fold_core as drawn](doc/fold_core.png)

| Figure (extracted core, `signoff run signoff/fold_core.toml` in the clean-clone run of commit bc0eaa9) | tt | ss_cold | ff_hot | ff_low_hot |
|---|---|---|---|---|
| held remainder, smallest of the four summing nodes | 23.4 uA | 17.8 uA | 31.1 uA | 27.9 uA |
| summing-node capacitance of the core at 10 MHz, IA / IAN / IB / IBN | 572 / 577 / 572 / 577 fF | 439 / 445 / 439 / 445 fF | 889 / 895 / 889 / 894 fF | 827 / 832 / 827 / 832 fF |

The capacitance includes the sources' drains, which grow at the fast corners because the summing level holds the sources at the edge of saturation there (design notes, Summing level between the pairs' and the sources' limits). The figure is the node's admittance at 10 MHz, so it also holds the part of the node's signal that the sources return through their common gate line; with the replica's two fingers that line is held with twice the conductance, and the figure rose from 505 to 572 fF at tt while the extracted device and wire capacitance on each node stayed the same (design notes, Replica finger that could not join the source array).

The drawing of the earlier circuit, with odd taps on its left half and even taps on its right and the replica on a lift resistor, gave 20.2, 11.7 and 35.3 uA of remainder at tt, ss_cold and ff_hot and about 420 fF a node. Pairs in tap order cost about 25 fF a summing node, because all four lines now run the whole pair row.

## Real-number model

model/putfold_model.sv is a real-number SystemVerilog model of the converter, run in Verilator. Its equations follow the circuit: the ladder taps, each preamplifier and folding pair as I tanh((VIN - tap - offset)/a), the two folders' alternating sums on IA - IAN and IB - IBN, the interpolator's weights into each fine comparator, each comparator's track threshold and clocked decision offset in current, the coarse and range pairs, and rtl/encoder.sv itself. The folding chain carries five first-order poles (VIN node, preamplifier output, summing node, and the comparator's input and transimpedance output as two equal poles for their one loop) and an input-referred noise term drawn once a decision from a seeded generator.

No parameter is typed in. The model bench (`model`, a command bench, model/run.py) fits them at its corner from block runs through the corner's models and netlists (model/fit.py): the ladder's operating point, the scale bench's sweep of one preamplifier and folding pair (a tanh fit, with the coarse pair the same preamplifier drives), the interpolator's split into eight tracking comparators, one fine and one coarse comparator's track balance and clocked decision on a 0.02 uA staircase, the bandwidth bench's stage figures along the signal path (the comparator's two equal poles are set so that the five poles give the bench's own bandwidth), and a `.noise` run of the chain. The noise is an estimate, because ngspice has no periodic noise analysis. The bench then runs the static bench on the transistors at the same corner and compares the 63 transitions.

| Figure (`make model`, commit cbe2c2c, schematic cells with fold_core extracted) | tt | ss_cold |
|---|---|---|
| worst transition difference, model against transistors (row model_agreement, at most 0.3 LSB at tt) | 0.107 LSB | 0.094 LSB |
| model SNDR, 128 points, fin = 9.84375 MHz (stretch row model_sndr_slow at ss_cold) | 37.82 dB | 36.42 dB |
| model SNDR, 128 points, fin = 2.34375 MHz (transistors in the CI run: 35.12 and 35.08 dB) | 37.20 dB | 37.84 dB |
| model SNDR, 4096 points, 2017 cycles (9.8486 MHz) | 37.37 dB | 36.72 dB |
| code-density DNL and INL, 65536-point sine histogram | 0.020 and 0.017 LSB | 0.065 and 0.053 LSB |
| input-referred noise of the chain, estimate from `.noise` | 280 uV rms | 310 uV rms |
| fitted tanh scale | 22.06 mV | |
| fitted transimpedance output pole | 186 MHz | 136 MHz |

The model leaves out mismatch, the comparators' regeneration, memory and kickback, supply and substrate coupling and clock jitter. At 2.34375 MHz it is about 2 dB better than the transistors, whose excess error is dynamic (the static transitions are within 0.04 LSB at tt), so its Nyquist figure is an upper bound. With one preamplifier load resistor halved (tests/faults/preamp_load_halved.patch), the fit at tt gave a tanh scale of 29.88 mV in place of 22.06 mV, centred 21.3 mV above the tap, and the scale bench's tanh_scale row read 30.37 mV against its 28 mV bound. The whole transfer moved by about 4 LSB, so both the static bench's post script and the model's transition search stopped without figures there.

## Encoder

The encoder bench (`encoder`, benches/encoder.py) fits the model's dc parameters at tt, builds benches/encoder_bench.sv around the model and rtl/encoder.sv in Verilator, and checks every registered code, one cycle after its sample, against the number of the model's own transitions at or below the input. The input is a 1 mV ramp from 0 V to VDD, points 10 uV each side of every transition, sweeps with one fine comparator inverted (the code must stay within one LSB) and sweeps with every coarse threshold moved by 9.5 mV either way (the code must be exact). The reset test (benches/encoder_reset_tb.sv, Icarus) holds RST_N low with the inputs unknown, then floating, releases it between clock edges and counts output bits that are X or Z. A run on the fitted tt parameters made 4995 checks with 0 failures and found no unknown output bit (benches/encoder.py run outside signoff, about 1 minute of one thread with the block fits). With the coarse correction inverted (tests/faults/encoder_correction.patch) the bench fails.

## Encoder layout

The encoder is taken through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2, sg13g2_stdcell) by flow/run.py and flow/config.mk, with a 50 ns clock and timing repaired at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. Synthesis reads the SystemVerilog through slang. The flow bench (`flow`) runs it in its run folder and then times the routed database with the flow's parasitics in OpenSTA, once with each corner's Liberty, with flow/encoder.sdc read again so that the 5% early and late derate applies (the flow's own write_sdc drops the derate). The comparator outputs get input delays from flow/input_delays.tcl, which `make delays` (benches/delays.py) writes from the hold bench's comparator output delays at the three corners, counted from the rising edge of CLKI; the encoder captures them on the falling edge 25 ns later.

| Corner of the hold bench (`make delays`, on the landed comparators before the transimpedance loop was sped up) | Least output delay | Greatest output delay |
|---|---|---|
| ss_cold | 1.864 ns | 3.788 ns |
| tt | 1.261 ns | 3.071 ns |
| ff_hot | 1.128 ns | 2.349 ns |

flow/input_delays.tcl still holds these delays: `make delays` was not run again on the present comparators, whose hold bench at tt gave 1.39 to 2.64 ns while they were designed (`signoff sim`, 32 conversions). The encoder captures 25 ns after the edge, so the setup slack is far from these figures.

A run of the flow bench (`signoff sim` with the bench alone, 5.5 minutes of CPU on two threads) gave 0 violations, a setup slack of 8.913 ns (the bound on the asynchronous RST_N; the worst register path, fine_q to code across half a period, has 14.05 ns at slow) and a hold slack of 0.299 ns (the code outputs against their zero minimum output delay, fast corner). The block has 989 instances, 23 of them registers, on a 57,145 um2 die. The violations figure counts the router's markers, antenna violations and the markers of the kit's KLayout deck except its 14 density and coverage rules (AFil, the metal and top-metal density rules), which apply to a whole die after fill; the script prints those on stderr. There is one parasitic extraction for both corners, from the platform's rules, with no split of minimum and maximum RC.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it runs |
|---|---|
| `make typ` | the ramp and the static transitions at the typical corner |
| `make test` | the measurement tests, then `signoff run` on signoff/fold_core.toml and signoff/putfold.toml |

Other targets: `make corners` (every bench at the four locked corners), `make mc SEEDS=N` (static transitions over N mismatch samples), `make sndr FIN=F CORNER=C` (a coherent 128-point record at another input frequency or corner), `make core` (the drawn core and its own sign-off), `make budget` (the offset share of each block, 10 samples each, about 4 CPU hours), `make crossed` (static, ramp, sndr, bandwidth, scale, startup and stability at the three crossed cases of benches/crossed.toml), `make model` (the model bench at tt and ss_cold, into build/model), `make encoder` (the encoder bench and the flow, into build/encoder), `make delays` (the comparator output delays for the flow, from the hold bench at tt, ss_cold and ff_hot) and `make datasheet` (doc/datasheet.md, its plots and the results table above, from the last `signoff run`).

The project needs these tools: ngspice 45 with XSPICE and the Icarus Verilog co-simulation library (ivlng), Icarus Verilog, Verilator, Magic, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every bench against the locked limits in signoff/putfold.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending, with its reason.
