# Block benches at the crossings

The sign-off corners pair the slow process with 125 C and high passives and the fast process with
-40 C and low passives. The crossings below take each block's shortest bench to the other ends of
the specification's ranges. Each bench moves off its corner with `--temp`, `--vdd`, `--vosc` and
`--passives high|low`, which go into the corner header of `lacus.corners.header_text`, and the
bias, pfd and buffer benches run all four crossings with `--crossings`. Without these options
every bench runs as before.

| Crossing | Process | vdd (V) | vosc (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| A, slow and cold | ss | 1.71 | 0.855 | -40 | high |
| B, fast and hot at low supply | ff | 1.71 | 0.855 | 125 | low |
| B', oscillator stress | ff | 1.89 | 0.945 | 125 | low |
| C, passives against transistors | ss | 1.71 | 0.855 | 125 | low |
| D, passives against transistors | ff | 1.89 | 0.945 | -40 | high |
| A', slow and cold with low passives | ss | 1.71 | 0.855 | -40 | low |

Every run below is from the working tree of 2026-12-24 on fc8ac80, on the drawn core's merged
extraction, with one ngspice thread a run and two runs at a time. The oscillator and model figures
were run before the divider's loads changed (note on the second CML stage with low passives), and
the divider and buffer figures on the new loads. At B' the oscillator bench gives the same range
and stress on either load, and at tt, ss and ff on the new loads it matches the CI run of 85938ce
within 1 MHz. The model figures were also run before its tuning deck's preset net was mended (note
on the buffer tied to the preset source), which moved the tt figures by under 0.1%.

## Results

| Block | Bench command | Crossing | Figures | Result | CPU minutes |
|---|---|---|---|---|---|
| oscillator | `benches/vco.py --corner ss --temp -40 --vdd 1.71 --vosc 0.855` | A | range 3.575 to 4.222 GHz over the window 1.002 to 1.482 V, overlap 42.2%, peak 1.744 V | pass | 4.5 |
| oscillator | `benches/vco.py --corner ff --temp 125 --vdd 1.71 --vosc 0.855` | B | range 3.802 to 4.446 GHz, overlap 158.1%, peak 1.761 V | pass | 4.4 |
| oscillator | `benches/vco.py --corner ff --temp 125` | B' | range 3.781 to 4.419 GHz, overlap 158.6%, peak 1.948 V on the bank switch of bit 0 | pass, 2 mV inside 1.95 V | 4.7 |
| oscillator | `benches/vco.py --corner ss --passives low` | C | range 3.839 to 4.461 GHz, overlap 142.7%, peak 1.753 V | pass | 4.2 |
| oscillator | `benches/vco.py --corner ff --passives high` | D | range 3.516 to 4.181 GHz, overlap 62.7%, peak 1.925 V | pass | 4.6 |
| oscillator | `benches/vco.py --corner ss --temp -40 --vdd 1.71 --vosc 0.855 --passives low` | A' | range 3.880 to 4.470 GHz over 1.026 to 1.497 V, overlap 84.1%, peak 1.744 V | pass, 20 MHz below 3.90 GHz | 4.3 |
| model | `benches/model.py --jobs 1` with the options of A | A | bandwidth 2.80 to 3.00 MHz, phase margin 71.8 deg, lock 9.06 us | pass | 3.5 |
| model | the same with B | B | 3.15 to 3.19 MHz, 63.0 deg, 8.94 us | pass | 3.4 |
| model | the same with C | C | 3.30 to 3.55 MHz, 62.6 deg, 8.96 us | pass | 3.2 |
| model | the same with D | D | 2.48 to 2.61 MHz, 72.9 deg, 9.24 us | pass | 3.7 |
| model | the same with A' | A' | no figure: the window monitor's outputs toggle repeatedly at their release trips | miss | 0.3 |
| pumps | `benches/pump.py` with the options of A | A | no figure: the offset deck's first skew moves by 0.108 fC between its kept cycles, over the 0.1 fC limit; with div from the top level's TSPC stage the static phase error fails 40 ps at the window's bottom and top | miss | 3.0 |
| pumps | the same with B | B | static error 4.9 ps, forced points 0.25 V inside the balanced range | pass | 3.5 |
| pumps | the same with C | C | static error 16.6 ps, forced points 0.028 V inside the balanced range | pass | 3.1 |
| pumps | the same with D | D | static error 7.2 ps, forced points 0.26 V inside the balanced range | pass | 3.1 |
| op-amp | the pump bench's currents and replica loop decks, in the runs above | A to D | up and dn within 0.005, 0.21, 0.14 and 0.0002%, loop phase margin 78.9, 71.5, 71.8 and 75.6 deg | pass | in the pump runs |
| divider | `benches/divider.py --vco` with the options of each crossing | A to D | divides by 32 at 3.5, 4.0 and 4.5 GHz and from the oscillator in bands 0 and 7 | pass after the mend, C gave no div edge before | 3.5, 3.0, 3.6, 2.9 |
| bias | `benches/bias.py --corner tt --crossings` | A to D | Ip Rp spread over -40 to 125 C in the kit's reading 7.7, 5.9, 7.5 and 8.1%, Ii spread 8.0, 6.0, 17.8 and 6.7%, start-up at most 593 ns | pass | 0.6, 1.6, 0.6, 0.6 |
| start-up | `benches/bias.py --startup --corner tt --crossings` | A to D | bias, vcm and vi settled after 1.15, 0.33, 0.62 and 0.88 us, inside the 2.0 us wait | pass | 0.5, 1.6, 0.6, 0.7 |
| filter | `benches/lf.py --corner ss`, then `--corner ff --vdd 1.71 --vosc 0.855`, `--corner ss --passives low`, `--corner ff --passives high` | A to D | vcm 1.016 to 1.252, 0.859 to 1.087, 1.031 to 1.263 and 0.936 to 1.169 V over -40 to 125 C, preset settled within 62 ns | pass | 0.1 each |
| clock gate | `benches/clock_gate.py --corner ss --temp -40 --vdd 1.71`, `--corner ff --temp 125 --vdd 1.71` | A, B | no cut pulse, shortest high 0.53 and 0.51 ns | pass | 0.5, 0.6 |
| buffer | `benches/outbuf.py --corner tt --corner ss --corner ff --crossings --vco` | A to D | smallest swing into 200 fF from a 0.8 V tank 512, 527, 430 and 384 mV, from the oscillator 431, 496, 359 and 379 mV | pass, at least 300 mV | 1.7 with the corners |

Filter crossing A is the ss corner itself, since the filter deck steps its own temperatures at the
corner's supplies. The pfd bench was not run again. Crossings A and B are on record on 045e6c5 with
the present cell (pending row crossing_pfd_skew), and crossings C and D are the ss and ff corners for
the pfd, which holds no kit resistor or capacitor. The clock gate holds none either, so its C and D
are the corners of the sign-off.

## Oscillator stress case at the fast corner, kept as a row

The thin-oxide row is read at the fast corner with the 0.945 V tap, and ff at 125 C with high
passives had not been run. The oscillator bench keeps that case as a row of its own:
`benches/vco.py --corner ff --temp T --passives P --stress B` runs band B alone, vi ramped from
0.3 V to vdd - 0.03 V at vp = vcm, then vp 0.85 V below and above vcm (stopped at a rail) with vi
at 0 V and at vdd, at the deck's 4.444 ps step and then at halved steps until the peak moves by
less than 0.1 mV, five steps at most. It prints the peak and the terminal pair at each step. The
rows with the full sweep are `benches/vco.py` with the same crossing options and no `--stress`.
The rows below were run on the working tree of 2026-12-25, on the extracted core in three states (note on
the band switch gate to plate at ff and 125 C): as drawn on 8a3c87e; with the bank switches
widened and the capacitors as they were (22c2124); and with the switches widened and the unit and
fixed capacitors re-balanced (b300bc8). Neither change is adopted, and the core as it stands is
that of 8a3c87e.

| Core | Case | Figures | Result | CPU minutes |
|---|---|---|---|---|
| 8a3c87e | `--corner ff --temp 125 --passives high --stress 1` | 1.9488 V at 1.111 ps, bit-0 switch, b0 to its plate | pass, 1.2 mV inside 1.95 V, too thin | 3.8 |
| 8a3c87e | `--corner ff --temp 125 --passives low --stress 1` | 1.9479 V at 2.222 ps, the same device | pass, 2.1 mV inside | 2.3 |
| 8a3c87e | `--corner ff --temp 125 --passives high --stress 2`, `--stress 4` | 1.9448 and 1.9369 V, bit-1 and bit-2 switches | pass, 5.2 and 13.1 mV inside | |
| 22c2124 | `--corner ff --temp 125 --passives high --stress 1`, `--passives low` | 1.9225 and 1.9213 V, bit-0 switch | pass, 27.5 and 28.7 mV inside | |
| 22c2124 | `--corner ff --temp 125 --passives high`, full sweep | range 3.483 to 4.121 GHz, overlap 117.7%, peak 1.922 V | pass, 21 MHz above 4.10 GHz, 28 mV inside 1.95 V | |
| b300bc8 | `--corner ff --temp 125 --passives high --stress 1` | 1.9264 V at 2.222 ps, bit-0 switch | pass, 23.6 mV inside | |
| b300bc8 | `--corner ff --temp 125 --passives low --stress 1` | 1.9250 V at 2.222 ps, bit-0 switch | pass, 25.0 mV inside | |
| b300bc8 | `--corner ff --temp 125 --passives high --stress 2`, `--stress 4` | 1.9237 and 1.9189 V, bit-1 and bit-2 shunts | pass, 26.3 and 31.1 mV inside | |
| b300bc8 | `--corner ff --temp -40 --passives high --stress 1` | 1.9261 V at 0.556 ps, tank node tp to the varactors' n-well on vdd | pass, 23.9 mV inside | |
| b300bc8 | `--corner ff --temp -40 --passives low --stress 1` | 1.9433 V at 0.556 ps, tank node tp to the varactors' n-well on vdd | pass, 6.7 mV inside | |
| b300bc8 | `--corner ff --temp 125` (B'), full sweep | range 3.784 to 4.426 GHz, overlap 153.3%, peak 1.925 V | pass, 116 MHz below 3.90 GHz, 25 mV inside 1.95 V | |
| b300bc8 | `--corner ff --temp 125 --passives high`, full sweep | range 3.492 to 4.195 GHz, overlap 98.8%, peak 1.926 V | pass, 95 MHz above 4.10 GHz, 24 mV inside 1.95 V | |
| b300bc8 | `--corner ss --temp -40 --vdd 1.71 --vosc 0.855 --passives low` (A'), full sweep | range 3.885 to 4.474 GHz, overlap 83.0%, peak 1.732 V | pass, 15 MHz below 3.90 GHz | |

CPU minutes are given only for the two runs that had the machine's cores to themselves; the others
shared them with more runs than cores. The B' row of the results table above and the paragraph on
B' below are of the core as it stands.

## Misses

**Divider at C.** The second CML stage stopped regenerating. The latch loads were lengthened, and
the divider bench now seeds the second stage (note on the second CML stage with low passives).

**Pump bench at A.** The integral pump's charge at the first skew was +2.164, +2.174, +2.173,
+2.066 and +2.173 fC in the five cycles at vi 1.5 V, and the other two vi points dipped in the same
cycle, so one time step moved the charge rather than a pump that still settles. The bench refuses
the record, so no static error was read. The same deck with plain trapezoidal steps, the bench's own
second setting for a crawling deck, settles within 0.006 fC and gives zeros of -9.1, -12.3 and
-23.4 ps at vi 0.8, 1.2 and 1.5 V with residuals of at most 3.3% of the span (a scratch run of the
bench's deck and fit, not the bench). The replica loop and currents decks of the bench run finished
and give the op-amp figures above. The pump bench drives ref and div through identical inverter
chains, so its figures at A to D hold for matched edges. At ss, 1.71 V and -40 C the static phase
error fails 40 ps at the window's bottom and top with div from the top level's TSPC stage and ref
from the loop bench's 100 ps ramp through 50 ohm; no bench of the project reads that case yet.

**Model at A'.** The filter deck ramps vi up and down through the window monitor. On the way up the
low output toggled seven times between 1.062 and 1.075 V and the high output three times at 1.496 V,
while on the way down each switched once. The trips then read out of order (vi_low 1.0649 V against
vi_low_release 1.0630 V) and the bench stopped. The oscillator bench's filter deck at the same
crossing, on a tap level of 0.770 V against the model's 0.766 V, read clean trips with 45 mV of
hysteresis at the bottom and 27 mV at the top. The toggling was the filter deck's 50 ns step. With the
trips read on a resolved ramp each output switches once, and the model bench runs to its end there
(note on window trips misread on a coarse time step).

**pfd at A.** The complement skew of 35.8 ps against the 20 ps target is on record (note on the pfd
skew at the cold crossing).

## Margins that moved

At B' the oscillator's bank switch sees 1.948 V, the closest of any run to 1.95 V, against 1.924 V
at the ff corner (stress case above). At C the pumps run at 80 uA from a bias core on low resistors, so the forced
points of the gain count sit only 28 mV inside the range where the pumps' currents agree, against
at least 0.17 V at the corners, and the top trim codes compress (code 15 gives 107 uA against 125 uA
on the geometric line). The model at C picks code 11 and meets its rows. Ii moves by 17.8% over
temperature at C against 8% at ss. The drift bench, which reads the blocks at -40, 27 and 125 C,
was not run at any crossing.
