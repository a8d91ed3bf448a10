# Putfold

Putfold is a 6-bit, 20 MS/s current-mode folding and interpolating ADC on IHP SG13G2, for one element of a wearable ultrasound receive array. It runs from a 1.2 V core supply (1.08 to 1.32 V, 0 to 70 C) and converts a single-ended input from 0.64 to 0.96 V, so one LSB is 5 mV. Its folders use arithmetic folding: parallel NMOS pairs on ladder taps 40 mV apart, whose drain currents are added and subtracted on four summing nodes, so that a folding rate of 8 needs only 13 pairs a folder.

Only kit devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) are used in the blocks. The encoder is synthesisable SystemVerilog.

## Block diagram

```
REFT (100 ohm) --> ladder, 26 taps 0.54 to 1.04 V, 20 mV apart, 1 pF a tap
                     |
VIN (200 ohm) ----> preamp x26 (gain about 4)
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
| bias | cells/bias.sp | beta multiplier on one rppd, start-up injector, NBIAS, PBIAS and PCAS lines |
| preamp | cells/preamp.sp | NMOS pair with rppd loads, 55 uA tail |
| fold_core | cells/fold_core.sp | both folders' 26 pairs, their tails and the summing-node DC sources |
| coarse_pair | cells/coarse_pair.sp | NMOS pair with folded PMOS current outputs |
| interpolator | cells/interpolator.sp | 32 PMOS cascodes that divide the summing-node currents among the fine comparators |
| comparator | cells/comparator.sp | differential current subtraction, transmission-gate latch, clock-gated NAND latch |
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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it runs |
|---|---|
| `make typ` | the ramp and the static transitions at the typical corner |
| `make test` | the measurement tests, then `signoff run signoff/putfold.toml` |

Other targets: `make corners` (every bench at the three corners), `make mc SEEDS=N` (static transitions over N mismatch samples), `make sndr FIN=F CORNER=C` (a coherent 128-point record at another input frequency or corner).

The project needs these tools: ngspice 45 with XSPICE and the Icarus Verilog co-simulation library (ivlng), Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every bench against the locked limits in signoff/putfold.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending, with its reason.
