# Systematic error of the search level buffer

The first buffer was a plain five-transistor OTA in unity gain: an lvt nfet pair of 8 x 2 um on a
20 uA tail and an lvt pfet mirror of 4 x 2 um. At the operating point with vi inside the window, its
output sat below the tap by 3.9 mV at tt, 6.4 mV at ss and 27 C and 10.1 mV at ss, 1.71 V and -40 C.

The cause is the mirror's diode. Its level is vdd less a pfet's gate-source voltage, 0.72 V at ss and
-40 C, while the output sits at the tap, 1.31 V. The reference-side device of the pair then has only
0.13 V across it against 0.7 V on the output side, and the two mirror devices differ by as much in
their drain voltages. Longer devices did not cure it: with every device 8 um long the error at ss and
-40 C was still 3.6 mV, because the reference-side pair device sat just above its saturation knee
(output conductance 1.38 uS against 0.43 uS on the output side).

Each input device is now a self-cascode: a standard nfet of 32 x 4 um under a wide lvt nfet of
32 x 1 um on the same gate. The lvt device holds the drains of both standard devices a few tenths of
a volt above their sources, wherever the mirror's diode and the output sit, and the standard
threshold leaves the lvt device its drop. The mirror is an lvt pfet of 16 x 4 um, wide for a low
gate-source voltage. The error is now within 1.5 mV:

| Point | Error (mV) |
|---|---|
| tt, 27 C | -0.65 |
| ss, 27 C | -1.13 |
| ff, 27 C | -0.32 |
| ss, 1.71 V, -40 C | -1.44 |
| ff, 1.89 V, 125 C | +0.39 |

The first cut and the longer devices were measured with an operating-point deck of the bias, filter
and monitor with vi at 1.15 V (scratch deck, working tree of 2026-12-24 on 01cdab1). The final
figures come from `python3 benches/viwin.py` at the points named (figure buffer_error_mv), same
working tree.
