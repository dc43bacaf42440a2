# Search level of the band search

The band search counts the oscillator with vi held at its preset, and the band it keeps must then
reach the target with vi inside the window. With the preset at vcm the search counted at the lower
end of the window's span, because the window below vcm is the shorter side (0.889 to 1.457 V about a
vcm of 1.114 V at tt). The preset now comes from a tap of the monitor's own threshold string, so the
search level and the four trips are ratios of the same like resistors.

## Choice of the tap

In every band the level that centres the band's frequency span between the two exit trips lies above
vcm. Measured as a fraction of vdd - vcm above vcm it is:

| Corner | Bands 0 to 7 | Span of the fraction |
|---|---|---|
| tt, 27 C | 0.118, 0.120, 0.122, 0.123, 0.125, 0.127, 0.128, 0.130 | 0.12 to 0.13 |
| ss, 125 C | 0.146, 0.149, 0.152, 0.156, 0.159, 0.164, 0.169, 0.178 | 0.15 to 0.18 |
| ff, -40 C | 0.101, 0.103, 0.104, 0.106, 0.107, 0.108, 0.109, 0.110 | 0.10 to 0.11 |

The tap is placed at vcm + (vdd - vcm)/8, which splits the 210 kohm segment above vcm into 150 and
60 kohm of the same width. The smaller of the two margins, from the search level up to the bottom
exit or down to the top exit in frequency, over all eight bands, then grows as follows:

| Corner | Search at vcm (MHz) | Search at vcm + (vdd - vcm)/8 (MHz) |
|---|---|---|
| tt | 42.7 | 62.6 |
| ss | 30.8 | 53.2 |
| ff | 48.2 | 62.4 |

Both tables were computed with `model_blocks.frequency` at vp = vcm from the block tables
tests/cases/blocks_tt.json, blocks_ss.json and blocks_ff.json (written by `benches/model.py
--write-blocks` at each corner's own temperature), working tree of 2026-12-24 on 01cdab1. A ratio
per corner would centre each corner better, but one ratio of like resistors holds over process and
temperature, which a trimmed or corner-dependent level would not.

## Buffer

The tap is a high-impedance node of the string, so a unity-gain buffer drives the new port vpre and,
through the filter's preset switch, Ci. It is a single-stage OTA on a 30 uA vbn tail, with each
input device a self-cascode (note on the buffer's systematic error). While bias_en is low the buffer
is off and vpre is tied to vcm, so a closed preset keeps vi within about 0.1 V of the search level
and the buffer starts close to it.

| Point | Search level, fraction of vdd - vcm | Error against the tap (mV) | Settling from the bottom / top exit (ns) |
|---|---|---|---|
| tt, 27 C | 0.1233 | -0.65 | 363 / 277 |
| ss, 1.71 V, 125 C | 0.1234 | -0.53 | 604 / 492 |
| ff, 1.89 V, -40 C | 0.1235 | -0.51 | 252 / 288 |
| ss, 1.71 V, 27 C | 0.1222 | -1.13 | 477 / 339 |
| ff, 1.89 V, 27 C | 0.1239 | -0.32 | 262 / 216 |
| ss, 1.71 V, -40 C | 0.1211 | -1.44 | 434 / 294 |
| ff, 1.89 V, 125 C | 0.1246 | +0.39 | 316 / 280 |

Settling is timed from the preset's edge until vi stays within 5 mV of the tap, with vi starting at
the exit tap of the string (each exit trip less its comparator's offset of a few millivolts). The figures come from `python3 benches/viwin.py` (tt, ss,
ff) and `python3 benches/viwin.py --corner C --temp T` for the other points, working tree of
2026-12-24 on 01cdab1. Over the tap's range of 1.05 to 1.30 V the error stays within 2.5 mV
(figure range_error_mv, largest at ss and 125 C on 1.71 V at the top of that range).

Over 20 mismatch samples at tt (`python3 benches/viwin.py --corner tt --mismatch 20 --jobs 2`, same
working tree) the search level has a sigma of 2.6 mV (1.1954 to 1.2071 V), of which the buffer's
error is 0.67 mV (-2.02 to +0.31 mV). The exit trips have sigmas of 5.0 mV (bottom) and 7.6 mV
(top), so the search level's spread is small against the window's own.

The closed loop from the tap to vpre has no peaking with the preset open or closed, and its
bandwidth is 9 to 17 MHz open and 2.1 to 3.6 MHz with Ci on the output (ac runs of a copy of the
cell with the tap opened by a source, at tt, at ss, 1.71 V, -40 C and at ff, 1.89 V, -40 and 125 C,
same working tree). A 2 pF capacitor on vpre, tried against a loop-gain reading that left the
input devices' gate capacitance off the output, made the response peak by 0.3 to 0.7 dB and was
removed. The follower's output resistance is about 4.4 kohm at tt (8.8 mV for a 2 uA step), so
leakage on vi during a count moves the search level by a few millivolts per microampere.
