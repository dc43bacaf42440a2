# Oscillator range read over the monitor's window

The range and overlap rows used to be read with vi from 0.3 to 1.5 V. The loop can only use vi
between the window monitor's exit thresholds, so the oscillator bench now measures those
thresholds first, with the filter deck at the tap level of the running tank, and reads every row
over them. fmin is the slowest band at the top threshold, fmax the fastest band at the bottom
threshold (vp at vcm in both), and the overlap is taken over the window. vi is also stepped to both
thresholds, so the window's ends are measured rather than interpolated. Kp's smallest gain is
still read over 0.3 to 1.5 V.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Window (V) | | 0.892 to 1.458 | 0.809 to 1.361 | 0.950 to 1.539 |
| vcm (V) | | 1.115 | 1.012 | 1.188 |
| Lowest frequency (GHz) | at most 3.90 | 3.680 | 3.540 | 3.808 |
| Highest frequency (GHz) | at least 4.10 | 4.323 | 4.212 | 4.413 |
| Smallest overlap (%) | at least 30 | 91.9 | 92.1 | 104.5 |
| Band step (MHz) | | 71.4 | 73.9 | 66.1 |
| Ki at vcm, mean over bands (MHz/V) | | 255 | 266 | 245 |
| Smallest Ki in the window (MHz/V) | | 177 | 130 | 188 |
| Peak across a terminal pair (V) | at most 1.95 | 1.841 | 1.752 | 1.924 |

The window costs range compared with 0.3 to 1.5 V, but every corner still covers 3.90 to 4.10 GHz
with 112 MHz to spare at the top of ss and 92 MHz at the bottom of ff. The overlap stays above
90%, because the window spans 0.55 to 0.59 V and Ki over it is close to its vcm value.

The oscillator deck now starts its operating point with gmin stepping, because the bias cell's
resistor string made the first Newton pass overflow at ff. The tt and ss figures were run just
before that option was added. The figures come from
`python3 benches/vco.py --corner tt`, `--corner ss` and `--corner ff` on the extracted core.
