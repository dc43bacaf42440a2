# Trim mirror lost current into a small pfet diode

The second trim stage first used a 20 um pfet diode, which needed 1.31 V of source-gate voltage at 70 uA in the proportional pump, so the nfet feeding it ran at 0.49 V drain voltage against 0.8 V in its reference and the code 9 current came out 7% low. The diode and its mirror were widened three times and the segment widths were then set from the measured step ratios. The proportional and integral pumps still differ by about 4% at the same code, because the mirrors run at 6.7 times different current densities.

Shown by the trim loop of `benches/pump.py --corner tt` (codes 0 to 15 at 0.9 V).
