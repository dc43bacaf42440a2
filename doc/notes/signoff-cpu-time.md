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
