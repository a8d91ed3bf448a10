# Measurement scripts

The `measure` package turns simulation output of the 6-bit, 20 MS/s folding and interpolating ADC into figures of merit. Full scale is 0.64 V to 0.96 V, so 1 LSB is 5 mV, and the converter has 64 codes and 63 transitions. The scripts need Python 3 and NumPy only. Testbenches call them as post-processing steps, and every figure is printed on its own line as `name = number`.

## Static linearity

Transition k (1..63) is the input at which the output code first reaches k or more. From a DC sweep of codes, `transitions_from_sweep` places each transition midway between the last sweep point below it and the first point at or above it, so the sweep step sets the resolution. A code that never appears has zero width. From comparator outputs, `transitions_from_comparators` takes the zero crossing of the comparator that makes each transition, by linear interpolation, in the direction given for that comparator. A sample of exactly zero counts as below the threshold, and a comparator output with no crossing or with more than one crossing in its direction is rejected.

`dnl_inl` computes the figures below. The code width of inner code k (1..62) is W_k = T_{k+1} - T_k.

| Figure | Definition |
| --- | --- |
| `dnl_lsb` | max over k of abs(W_k / mean(W) - 1) |
| `inl_lsb` | max over k of abs((T_k - a - b k) / b), with a and b the least-squares line through T_1..T_63 |
| `missing_codes` | number of inner codes with W_k <= 0 |

A negative width means the transitions are not monotonic, and that code is counted as missing. The result also holds the DNL and INL arrays, the code at which each worst value sits, and the fitted LSB and offset. When an expected LSB is given, a fitted LSB outside 0.5 to 2 times that value is rejected.

```
python3 -m measure.static FILE [--lsb VOLTS]
```

FILE is a text file with one `k T_k` pair per line, k being the transition index and T_k its input in volts. Every index from 1 to 63 must appear exactly once, in any order. Text after `#` is a comment, and blank lines are ignored.

```
# k  T_k (V)
 1  0.645000
 2  0.650000
```

## Dynamic performance

`sndr` takes a coherent record of N samples, N being a power of two, with an input of `cycles` periods, where `cycles` is coprime with N and below N/2. The mean is removed and the record is transformed with a rectangular window. The signal is the power in bin `cycles`, and noise plus distortion is the power in every other bin from 1 to N/2. `enob` converts the result with ENOB = (SNDR - 1.76) / 6.02.

```
python3 -m measure.sndr FILE --cycles C [--column NAME]
```

FILE holds one integer code (0..63) per line, with `#` comments and blank lines allowed. With `--column`, FILE is instead a whitespace table whose first data line names the columns, and the codes are read from column NAME. The script prints `sndr_db` and `enob`.

## Code density

`sine_histogram_transitions` takes the codes of a sine that overdrives both ends of the full scale and returns the 63 transitions in units of the sine's amplitude about its centre. A sine spends the share arccos(-x)/pi of its time below level x, so with H the share of samples below code k, transition k is -cos(pi H). `dnl_inl` then gives DNL and INL on its own best-fit line, so the amplitude and centre need not be known. A record in which code 0 or code 63 never appears is rejected, because its end transitions are unknown.

## Errors

An unreadable or empty file, a line that cannot be parsed, a missing or repeated transition index, a missing column or a record that `sndr` rejects ends the script with exit status 1 and a message on stderr. No figure is printed in that case. Usage errors exit with status 2.
