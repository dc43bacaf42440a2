# Static phase error read over the window, three cycles a skew

The offset deck held vi at 0.6, 0.9, 1.2 and 1.5 V and ran four cycles at each skew. In lock vi
now stays inside the vi monitor's window, so points below it measured an error that no locked
loop sees: the worst sample of the CI run of fb6a2b3, sample 4, gave 64.3 ps at vi 0.6 V. The
monitor's trips, read in the drift bench's filter deck in the same run (V):

| Corner | bottom at 125, 27, -40 C | top at 125, 27, -40 C |
|---|---|---|
| tt | 0.792, 0.891, 0.968 | 1.396, 1.457, 1.506 |
| ss | 0.818, 0.916, 0.994 | 1.367, 1.428, 1.477 |
| ff | 0.769, 0.866, 0.943 | 1.426, 1.488, 1.535 |

The window spans 0.77 to 1.53 V over corners and temperatures, so the deck now holds vi at 0.8, 1.2
and 1.5 V, one instance of the bias cell, pfd and both pumps each.

## Fewer cycles, with the settling checked

The deck's cost goes with its instances and cycles, and a mismatch sample runs it alone. Each skew
now runs three cycles: the first after a step is left out as before, and the other two must agree
within a limit, or the bench refuses the record and names it. The limit was 0.05 fC (0.55 ps of skew
on the 90 uA slope) at first and is now 0.1 fC (below).
The charge is the last cycle's; the geometric extrapolation over three cycles that the reader used
before is gone.

The first run of that deck (pump bench at tt with four samples, outside CI, on c37ccad with the
three-cycle deck and no warm cycles) refused sample 2: its first skew moved by 0.0512 fC from its second to its third cycle.
The same sample's deck run again with five cycles a skew gave, for the integral pump at vi 0.8 V
(fC a cycle):

| Skew | cycles 1 to 5 |
|---|---|
| -60 ps, first in the deck | 2.3735, 2.3857, 2.4369, 2.5685, 2.5670 |
| 0 ps | -2.9377, -2.6825, -2.6831, -2.6830, -2.6824 |
| +30 ps | -5.2599, -5.2616, -5.2616, -5.2609, -5.2600 |

Every pump of that sample showed the same: the first skew rose by 0.13 to 0.19 fC over its first
four cycles and then held, while the later skews settled within a cycle of their step. Only the
first skew starts from an operating point with the pfd off; later steps start from a pulsing state.
Which node of the pumps or the bias takes those four cycles, and how much of the rise the integration
itself adds (see the last section), has not been traced. The first skew therefore
runs two warm cycles before its three counted ones, eleven cycles in all against twelve in the
four-cycle deck, with three instances in place of four.

In the five-cycle run the integral pump at vi 1.5 V still moved by 0.02 fC a cycle at +30 ps
(-4.4918 to -4.5639 fC over five cycles), inside the limit; from the third cycle to the fifth
that is 0.04 fC, 0.4 ps of skew at that one point of the line.

## Run with the warm cycles

Pump bench at tt with four samples, outside CI, on 6bf3c82 (settling limit 0.05 fC), every sample finished
and none was refused (ps, div after ref; a negative zero is div ahead):

| Run | vi 0.8 V | vi 1.2 V | vi 1.5 V | CPU minutes |
|---|---|---|---|---|
| nominal | -8.2 | -3.3 | -7.0 | 2.61 with the DC decks |
| sample 1 | -30.6 | -0.4 | +8.1 | 2.07 |
| sample 2 | -30.6 | -12.0 | -17.7 | 2.29 |
| sample 3 | -10.2 | -39.4 | -5.5 | 2.05 |
| sample 4 | +43.3 | +20.4 | -18.9 | 3.24, a second deck around the zero at 0.8 V |

Sample 4 still misses the specification's 40 ps, at vi 0.8 V. The five decks ran side by side;
sample 2's deck alone took 75 s against 137 s beside the others, so the CPU minutes of a run
depend on what runs with it.

The nominal pump at ss and ff on 6bf3c82 (outside CI, no samples) finished without a refused
record: zeros at vi 0.8, 1.2 and 1.5 V of +1.1, +4.0 and -10.2 ps at ss and -4.8, -16.0 and -3.6 ps
at ff, 2.28 and 2.39 CPU minutes with the DC decks. The worst residual, 0.383 fC at ff and 1.2 V,
is 3.8% of the charge span that the line covers, as in the note on the line fit.

## The settling limit and the integration

In the CI run of 8b2c2b2 the bench refused mismatch sample 7 at tt: the integral pump at vi 1.2 V
moved by +0.0527 fC from its fourth counted cycle to its fifth at the first skew. Every instance of
that sample moved alike in that cycle (+0.033 to +0.053 fC), so the cause is common to the deck, not
one pump. The same deck with a step of at most 12.5 ps in place of 25 ps held that skew flat
(3.9130, 3.9135 fC at vi 0.8 V), but its charges lay 0.2 to 0.3 fC above those at 25 ps and its +30
ps skew moved by up to 0.1 fC a cycle (-3.8413, -3.7502, -3.8522 fC). The integration alone thus
moves a cycle's charge by about 0.05 fC at 25 ps and 0.1 fC at 12.5 ps, as the 2.5 ps by which
integration settings move a zero suggested (note on the stalled offset deck at ss). Over the other
twelve records of that CI run (nominal tt, ss, ff and samples 1 to 10 but 7), the kept cycles agreed
within 0.0146 fC (sample 8) and mostly within 0.008 fC.

The limit is therefore 0.1 fC, 1.1 ps of skew. It still refuses a pump that moves like sample 2's
first skew before the warm cycles (0.132 fC from its third cycle to its fourth). Read with it, sample
7's record of that run gives zeros of -14.7, -0.7 and -25.8 ps at vi 0.8, 1.2 and 1.5 V.

In the CI run of 85938ce, with the 0.1 fC limit, every record was read: the nominal pump gave 8.2,
10.2 and 16.0 ps at tt, ss and ff, and the ten samples at tt 8.3 to 43.3 ps, sample 4 over the
specification's 40 ps at vi 0.8 V and sample 3 next at 39.4 ps at vi 1.2 V. The samples took 1.1 to
1.8 CPU minutes each, and sample 4, with its second deck, 3.0.
