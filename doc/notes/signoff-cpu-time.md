# Sign-off over its CPU budget

The CI run of fb6a2b3 summed 206.8 CPU minutes over the benches' own `cpu_minutes`, against the 180
that fit CI's 120 minutes on two cores. It took 48 minutes of wall time on eight cores.

| Part | CPU minutes |
|---|---|
| drift bench, three corners | 45.5 |
| pump bench, three corners and ten mismatch samples at tt | 41.0 (28.9 in the samples) |
| loop bench, three corners | 38.3 |
| whole bench at tt | 25.5 |
| model bench, three corners | 13.8 |
| vco bench, three corners | 12.5 |
| fit and logic benches | 0.5 |
| Cp fault (model bench at three corners) | 14.8 |
| bank fault (vco bench at three corners) | 13.2 |
| logic fault | 1.0 |
| drawn core's configuration | 0.6 |

The sum was 94.6 in the CI run of d2e21eb. Since then the drift bench has been added, and the whole
bench now runs on until its error has stayed inside 40 ps after the undershoot (note on the plateau
of the whole loop's error), 0.60 us of the top level against 0.25 us.

## Time step of the pump decks

Each mismatch sample spends about 160 s in the offset deck, four instances of the bias, pfd and both
pumps over twelve reference cycles at a step of at most 25 ps. The zeros were read again on the same
decks with other steps (outside CI, on the decks that the pump bench of a859988 wrote at tt, schematic pump and pfd):

| Deck | 12.5 ps | 25 ps | 50 ps | 100 ps |
|---|---|---|---|---|
| nominal, zeros at vi 0.6, 0.9, 1.2, 1.5 V (ps) | +4.1, -13.9, -3.9, -5.8 | +3.8, -13.2, -3.3, -7.1 | two lines refused, -4.6, -9.7 | all four lines refused |
| sample 1 | -14.2, -14.8, +12.6, -45.6 | -14.2, -13.2, +12.1, -45.6 | -13.5, -11.2, one refused, -52.2 | three refused, -30.3 |
| CPU seconds | 256 to 261 | about 160 | 89 to 103 | 84 to 94 |

At 25 ps the zeros lie within 1.6 ps of those at 12.5 ps. At 50 ps they move by up to 6.6 ps and the
line fit refuses some of them, so the step stays at 25 ps. The pulse-gain deck, whose six pulse
trains run at a step of at most 20 ps, takes 61 s at tt. At 100 ps it takes 30 s, but its charges
move by up to 7%, so it is not changed either.

## Next attempts

The cost lies in what the benches measure, not in their settings. A mismatch sample already runs
the offset deck alone, so a cheaper sample needs fewer cycles a skew (each skew runs four cycles and
the first is left out) with the charge shown to have settled. The drift bench could take the pulse
gains once a corner if they hold over temperature, as the model bench's 1.273 to 1.286 at tt and
27 C, ss and 125 C and ff and -40 C suggest, which would save about 6 CPU minutes. The whole bench
could start from a tank already in its steady state, whose slow drift now holds the error outside
40 ps for about 130 ns.

## Cuts made, and the sum after them

Two decks were cut, each with its figures checked (notes on the static error read over the window
and on the pulse-gain run length). The offset deck of the pump bench holds vi at 0.8, 1.2 and 1.5 V,
which span the vi monitor's window, in place of four points from 0.6 V, and runs three cycles a skew
with two warm cycles before the first in place of four, with the last two cycles checked to agree.
The pulse-gain deck runs 14.5 ns a train in place of 48 ns and reads the second pulse.

The CI run of 85938ce summed 163.5 CPU minutes, against 180, in 41 minutes of wall time on eight
cores:

| Part | CPU minutes |
|---|---|
| drift bench, three corners | 31.6 |
| pump bench, three corners and ten mismatch samples at tt | 23.9 (16.5 in the samples) |
| loop bench, three corners | 41.6 |
| whole bench at tt | 25.1 |
| model bench, three corners | 10.0 |
| vco bench, three corners | 10.4 |
| fit and logic benches | 0.5 |
| Cp fault (model bench at three corners) | 9.3 |
| bank fault (vco bench at three corners) | 9.8 |
| logic fault | 0.8 |
| drawn core's configuration | 0.5 |

The CI run of 8b2c2b2, one revision before, summed 162.6 without the mismatch sample that its
settling limit refused (note on the static error read over the window). The parts that the two cuts
do not touch moved between runs as well: the drift bench read 45.5 in the run of fb6a2b3 and 31.6
here, of which the pulse deck's three runs a corner explain about 4 to 6, and the bank fault's vco reruns
13.2 and 9.8 on an unchanged bench. A bench's CPU time depends on what runs beside it: one offset
deck took 75 s alone and 137 s beside four others, and five copies of it run at once took 87 to
100 s each. The sum of one CI run is therefore known to about ten percent.

## Bands swept in full

The model and drift benches swept every band over all seven control points of the tuning deck at
each temperature, although only a few bands can reach 3.90 to 4.10 GHz there. The deck runs 33.2 ns
and took 12.3 to 13.2 s a band at tt when run alone on one core, so the eight bands were about half
of the model bench and of the drift bench at each temperature. The block measurement now runs the
same deck in two lengths. Stopped after its 8 ns start-up, it gives a band's count point (vp and vi
at vcm) in 3.5 to 4.0 s. Run in full, it gives the band's tuning curves, and its first segment is
the same count point to every printed digit.

A band is swept in full at a temperature when one of these holds:

- Its count point lies within half the largest band step plus two counts of the search (16 MHz at
  4.10 GHz) of 3.90 to 4.10 GHz at any of the bench's temperatures, so the search can end in it.
  The drift bench trims at one end of the range and reads the same band at the other, so such a
  band is swept at every temperature.
- It is band 7 with its count point above 3.90 GHz, or band 0 with its count point below 4.10 GHz,
  either within two counts, where the calibration reads vi at the window's end.
- Its frequency over the vi monitor's window can touch 3.90 to 4.10 GHz. Its rise to the bottom trip
  and fall to the top trip are taken from the nearest swept band, scaled by the cube of the ratio of
  their count points and by a margin of 10%.
- A bench reads it by number (band 3 for Kp Ip Rp and the window shares).

Bands 0 and 7 are counted first, the other count points are predicted linearly in 1/f^2 between
them, and the choice is made again from the measured count points and spans until no band is
added. Every band is swept when the count points do not fall with the band, or when the spans of
adjacent swept bands depart from their f^3 scaling by more than the margin. They departed by 2.2%
at tt, 3.3% at ss and 1.7% at ff. A block set written with `--write-blocks` (the sets in
tests/cases that the logic bench shifts for its die cases) always has every band swept.

| Run | Swept in full | Count point alone |
|---|---|---|
| model bench, tt | 1 to 5 | 0, 6, 7 |
| model bench, ss | 0 to 3 | 4 to 7 |
| model bench, ff | 2 to 7 | 0, 1 |
| drift bench, tt, at -40 and 27 C | 1 to 5 | 0, 6, 7 |
| drift bench, tt, at 125 C | 0 to 5 | 6, 7 |

A band measured at its count point alone gives the model its frequency at vp = vi = vcm and nothing
else. Any other point, and its Kp or Ki, fails with an error rather than being extrapolated from
another band. The model bench therefore prints kp and ki only for the swept bands and names the
others. No limit row of the model, loop or drift bench reads a figure of one band, so no row loses
its figure, and the loop bench fits its own oscillator and does not use these sweeps.

Every other figure of the model bench at tt, ss and ff and of the drift bench at tt was printed to
the same digits before and after the change. These are the rows' figures:

| Figure | Model, tt | Model, ss | Model, ff | Drift, tt |
|---|---|---|---|---|
| Lowest bandwidth (MHz) | 3.00386 | 2.83066 | 2.93056 | 2.49286 |
| Highest bandwidth (MHz) | 3.0905 | 2.97207 | 3.04511 | 3.38538 |
| Phase margin (deg) | 66.7829 | 70.6003 | 63.9227 | 63.3459 |
| Lock time (us) | 8.768 | 9.08488 | 8.76308 | |
| Lock held along the ramps | | | | 1 |
| Calibration misses | | | | 0 |

The bench scripts were run alone with `--corner C`, pinned to two cores beside other runs, on the
working tree of 2026-12-24 on 22a7417 with the block measurement as committed (before) and as
changed (after):

| Run | CPU minutes before | CPU minutes after |
|---|---|---|
| model bench, tt, first pair | 3.084 | 3.061 |
| model bench, tt, second pair | 3.009 | 2.648 |
| model bench, ss | 2.664 | 2.431 |
| model bench, ff | 3.593 | 3.519 |
| drift bench, tt, first pair | 12.399 | 10.546 |
| drift bench, tt, second pair | 11.742 | 10.007 |

The machine was loaded by other runs, so a bench's CPU time moved by up to 0.4 minutes between
repeats, and the first pair of model runs at tt shows almost none of the saving. The deck times
give it more steadily. At tt the model bench runs three full decks fewer and four short ones more,
0.39 minutes less, at ss 0.54 and at ff 0.18 minutes less. The drift bench at tt runs eight full
decks fewer and twelve short ones more, 0.95 minutes less at the deck times of a run alone. It
saved 1.7 and 1.9 minutes in the two pairs, because its three temperatures share two cores and
every deck then takes longer. Over a sign-off that comes to about 1.1 minutes in the model bench,
1.1 in the Cp fault, which reruns it, and 3 to 5.5 in the drift bench, some 5 to 8 of the 163.5
CPU minutes. The rest of the model bench and of each temperature of the drift bench is the
pulse-gain deck (about 23 s at tt), the node deck (11 s), the pump and filter decks and two pilots,
which this change leaves alone.

## With the jitter, spur and flow benches

The sign-off run of 22e2888 on eight cores summed 228.6 CPU minutes over the benches' own
`cpu_minutes` and the bank and Cp faults, 48.6 over the 180 of the budget. Its spec stage took 42
minutes of wall time and its faults 8.4.

| Part | CPU minutes | In the CI run of 85938ce |
|---|---|---|
| drift bench, three corners | 41.6 | 31.6 |
| loop bench, three corners | 53.0 | 41.6 |
| pump bench, three corners and ten samples at tt | 35.1 | |
| whole bench at tt | 28.5 | 25.1 |
| vco bench, three corners | 15.4 | 11.4 |
| model bench, three corners | 13.1 | 10.0 |
| flow bench | 7.2 | |
| spur bench, three corners | 6.0 | |
| jitter bench at ss | 5.1 | |
| fit and logic benches | 0.7 | |
| bank fault (vco bench at three corners) | 12.5 | |
| Cp fault (model bench at three corners) | 10.4 | |

The three new benches add 18.4 minutes. The rest grew by 20 to 40% against the run of 85938ce,
although the band selection took sweeps out of the model and drift benches: the model bench at tt
took 4.4 CPU minutes here and 2.9 run alone on the same tree, and the whole bench, which runs alone
at the end, moved least. Up to 13 processes ran on the eight cores in this run, because the model
and drift benches run two ngspice jobs each beside the other benches, and the CPU time a process
needs grows when the cores are shared. The sum on a two-core machine, where the sign-off runs fewer
benches at once, has not been measured. The next levers are fewer jobs at once in the model and
drift benches, the tuning decks that still sweep bands no target can reach at some temperatures,
and the ten pump samples.

The CI run of b847fec, with only the ten-cycle reading and the fault patch changed, summed 211.8 CPU
minutes (188.0 in the benches, 23.8 in the faults), so the same sign-off varies by about 17 minutes
from run to run on this machine. It passed on a clean clone and ended SIGNOFF OPEN.

## Deck times of the loop and vco benches

The loop bench (`python3 benches/loop.py loop --corner tt`) and the vco bench
(`python3 benches/vco.py --corner tt`) were run alone on a copy of the working tree of 2026-12-24
on d00a141, with each deck's CPU time taken from the children's rusage around its ngspice run.
Other runs shared the machine (five to six busy cores of eight), so the same deck took 48 to 84 s
in two runs (the ten-cycle pilot), and the step counts show a change more steadily than the times.
The second column is the vco bench with its windows opened 0.5 ns after each ramp (a trial) and
the loop bench with the hybrid run's step at 50 ps (a trial). Neither trial was kept as it ran.

| Deck | Before (CPU s) | Trial (CPU s) |
|---|---|---|
| loop: operating points (open loop, resting filter, hybrid) | 11.7 | 11.9 |
| loop: band pilot and three open-loop pilots, 20 ns each | 264.8 | 259.4 |
| loop: varactor load | 7.3 | 6.9 |
| loop: hybrid pilot, four cycles | 17.8 | 15.5 |
| loop: hybrid run to 0.64 us | 289.5 | 190.6 |
| loop: node, pump and pulse decks | 75.1 | 63.6 |
| loop: ten-cycle pilot, 20 ns | 83.8 | 47.7 |
| loop: ten cycles on transistors, to 100 ns | 250.8 | 278.1 |
| loop bench, `cpu_minutes` | 16.68 | 14.56 |
| vco: tap and filter decks | 11.7 | 10.7 |
| vco: eight band decks | 247.2 | 174.0 |
| vco bench, `cpu_minutes` | 4.32 | 3.08 |

Each window of the vco bench's band sweep now opens 1 ns after its control's ramp in place of
1.5 ns, so a band deck runs 72 ns in place of 80 ns. The core bench keeps 1.5 ns. Windows opened
at other times were read from the band 7 record of each run before the change. At tt the frequency
is within 0.15 MHz of the measured one when the ramp ends. At ss it is 2.9 MHz away after the step
from a rail to near vcm, 1.4 MHz 0.5 ns later and 0.4 MHz 1 ns later, and still 0.3 MHz away
1.25 ns later, so even 1.5 ns leaves a small tail there. The check that a window's halves agree to
0.2% is unchanged. The vco bench was run at tt and ss with windows at 1.5 ns (before), 0.5 ns and
1 ns (after):

| Figure | tt, 1.5 ns | tt, 0.5 ns | tt, 1 ns | ss, 1.5 ns | ss, 0.5 ns | ss, 1 ns | Tenth of the margin at tt |
|---|---|---|---|---|---|---|---|
| vco.fmin_ghz | 3.67999 | 3.67997 | 3.67998 | 3.54009 | 3.53989 | 3.54001 | 0.022 |
| vco.fmax_ghz | 4.32322 | 4.32318 | 4.32319 | 4.21136 | 4.21135 | 4.21136 | 0.022 |
| vco.overlap_pct | 91.601 | 91.586 | 91.595 | 91.886 | 91.887 | 91.890 | 6.2 |
| vco.vpeak_v | 1.84078 | 1.84090 | 1.84092 | 1.75217 | 1.75216 | 1.75216 | 0.011 |
| vco.kp_min_mhz_per_v | 4.537 | 4.542 | 4.551 | 5.679 | 5.603 | 5.652 | |
| vco.ki_min_mhz_per_v | 177.19 | 176.83 | 177.14 | 129.99 | 117.52 | 125.94 | |
| vco.kp_mhz_per_v | 303.31 | 303.35 | 303.31 | 314.31 | 316.88 | 315.24 | |
| vco.ki_mhz_per_v | 255.46 | 255.37 | 255.47 | 265.79 | 267.85 | 266.49 | |
| vco.ki_mean_mhz_per_v | 256.87 | 256.85 | 256.86 | 273.81 | 273.89 | 273.84 | |
| vco.tap_spread_mv | 16.741 | 16.746 | 16.750 | 5.387 | 5.393 | 5.390 | |
| vco bench, `cpu_minutes` | 4.32 | 3.08 | 3.40 | 3.93 | 3.25 | 3.18 | |

The vco bench's vcm, window, band step, slope sign and power were printed to the same digits in
every run. At 0.5 ns the smallest vi gain at ss fell by 10% and both gains at vcm moved by 0.8%,
where the slow tail enters the window after a step from a rail, so the window opens at 1 ns, where
they move by 3.1% and 0.3%. The eight band decks took 222.6 CPU s at ss before and 181.5 s at 1 ns,
and 247.2 s at tt before and 193.0 s at 1 ns, in runs beside other work whose load varied.

The hybrid run's step limit of 25 ps was tried at 50 ps. Its record to 0.64 us held 19228 points
against 28634 at tt, and 20632 against 30726 to 0.72 us at ss, but the figures moved too far:

| Figure | tt, 25 ps | tt, 50 ps | ss, 25 ps | ss, 50 ps |
|---|---|---|---|---|
| loop.hybrid_lock_error_ps | 3.786 | 3.334 | 24.162 | 22.724 |
| loop.model_vs_hybrid_pct | 1.071 | 2.167 | 9.815 | 12.348 |
| loop.hybrid_settle_us | 0.272 | 0.264 | 0.504 | 0.488 |
| loop.hybrid_lock_flag, ten_cycle_ratio, ten_cycle_sign | 1, 32, 1 | 1, 32, 1 | 1, 32, 1 | 1, 32, 1 |
| loop bench, `cpu_minutes` | 16.68 | 14.56 | 14.97 | 14.83 |

At ss the model's agreement moved by 2.5 points against a tenth of its margin of 1.0, and the lock
error by 1.4 ps against 1.6, so the step stays at 25 ps. At ss the hybrid run took 248 CPU s at
25 ps and 270 s at 50 ps with a third fewer points, while both ss runs shared the machine with
other runs, so whether the longer step saves time there was not settled either.

These were left as they were. The open-loop pilots, the ten-cycle pilot and the ten-cycle run
simulate the whole transistor loop at 5 ps, 50 steps a cycle of the tank, and make up about 60% of
the loop bench. The ten-cycle run repeats the first 17 ns of its pilot, up to the pfd enable, which
ngspice's `snsave` could carry over, but that was not tried. Each open-loop pilot's initial solution
takes 4 to 16 s, the longest where dynamic gmin stepping fails and true gmin stepping follows. A vco
bench with a 6.667 ps step (33 steps a cycle) moved fmin and fmax by 4.2 and 6.6 MHz, inside the
tenth of their margins, and was not adopted, because frequency decks keep 50 steps a cycle. The
node, pump and pulse decks are the block measurement's and were not changed.

## Four benches at a time

`make signoff` now runs `signoff run -j 4`, so that each bench's own ngspice runs (two to three for
the model and drift benches) keep a core of their own on eight cores. The CI run of 5d49a09 summed
194.7 CPU minutes over the benches' own `cpu_minutes`, against 211.8 in the CI run of b847fec with
every bench started at once. The user time of the whole `.ci/run`, from `time bash .ci/run`, was
194.6 minutes with 2.1 minutes of system time, in 56.3 wall minutes.

| Part | CPU minutes, CI run of 5d49a09 | Sign-off run of 22e2888 |
|---|---|---|
| loop bench, three corners | 42.9 | 53.0 |
| drift bench, three corners | 35.2 | 41.6 |
| pump bench, three corners and ten samples at tt | 27.4 | 35.1 |
| whole bench at tt | 26.1 | 28.5 |
| vco bench, three corners | 11.6 | 15.4 |
| model bench, three corners | 10.5 | 13.1 |
| flow | 9.1 | 7.2 |
| spur bench, three corners | 4.5 | 6.0 |
| jitter bench at ss | 4.1 | 5.1 |
| fit and logic benches | 0.6 | 0.6 |
| bank fault (vco bench at three corners) | 11.3 | 12.5 |
| Cp fault (model bench at three corners) | 10.2 | 10.4 |
| logic fault | 1.1 | 0.9 |

The sign-off run of 22e2888 is the last with the figures of every part on record; it summed 228.6.
The sum of the CI run of 5d49a09 is still 14.7 over the 180.

## The CI run of cba0c5b on a slower machine

The CI run of cba0c5b ran the same circuits and benches as the CI run of 5d49a09, with four benches
at a time on eight cores, and printed the same figures. It summed 362.1 CPU minutes over the
benches' and faults' own `cpu_minutes` (328.0 in the benches, 34.1 in the faults), 182.1 over the
180. The user time of the whole `.ci/run` was 364.8 minutes in 104.0 wall minutes, of which the spec
stage took 84.6 and the faults 16.6. Each part took 1.45 to 2.22 times its CPU time in the run of
5d49a09, so the machine, not a bench, moved the sum.

| Part | CPU minutes, CI run of cba0c5b | CI run of 5d49a09 | Ratio |
|---|---|---|---|
| loop bench, three corners | 79.3 | 42.9 | 1.85 |
| drift bench, three corners | 73.0 | 35.2 | 2.07 |
| whole bench at tt | 51.0 | 26.1 | 1.95 |
| pump bench, three corners and ten samples at tt | 46.4 | 27.4 | 1.69 |
| vco bench, three corners | 23.8 | 11.6 | 2.05 |
| model bench, three corners | 23.3 | 10.5 | 2.22 |
| flow | 13.7 | 9.1 | 1.51 |
| spur bench, three corners | 9.1 | 4.5 | 2.02 |
| jitter bench at ss | 7.5 | 4.1 | 1.83 |
| fit and logic benches | 0.9 | 0.6 | 1.50 |
| bank fault (vco bench at three corners) | 16.4 | 11.3 | 1.45 |
| Cp fault (model bench at three corners) | 15.7 | 10.2 | 1.54 |
| logic fault | 2.0 | 1.1 | 1.82 |

On such a machine the whole bench, one ngspice run of 51 CPU minutes, and the loop bench's three
corners set the spec stage's wall time, and the 104 wall minutes leave 16 of CI's 120.
