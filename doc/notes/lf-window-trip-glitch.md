# Window trips misread on a coarse time step

The filter deck used to read the monitor's four trips with `meas ... when` along one slow ramp of vi
from 0 V to vdd and back, at a maximum step of 50 ns. Two operating points outside CI stopped on it.
At ff, 1.71 V, with res and cap high, the drift bench's −40 °C filter run gave a top release of
1.4078 V above a top exit of 1.4077 V and failed with "window trips out of order". vi_high had risen,
dropped and risen again within 10 ns at its exit, and the first falling edge was taken as the
release. At ss, −40 °C, 1.71 V, 0.855 V tap supply and low passives, vi_low toggled seven times
between 1.062 and 1.075 V on the rising ramp and vi_high three times at 1.496 V, so the model bench
stopped.

## Cause

Both are artefacts of the 50 ns step, not chatter of the comparators. The filter deck was run alone
at the ss point, at the 0.7658 V tank level of that crossing's pilot (working tree of 2026-12-24 on
01cdab1). With the 50 ns step vi_low changed level seven times between 1.0623 and 1.0728 V, about
one step apart. With a 5 ns step over the whole ramp each output switched once, and with 1 ns in the
resolved stretches described below each output again switched once and the trips moved by at most
0.2 mV. Changes one step apart are the trapezoidal rule ringing across a step that spans the
regenerative edge. The ff abort was not reproduced at tank levels from 0.780 to 0.795 V, since it
depends on where the steps fall, but its glitch is of the same kind.

The coarse step also misplaced the trips by up to 3.4 mV where no glitch showed. At tt and 27 °C the
bottom release read 0.9297 V with the 50 ns step and 0.9264 V with 5 ns.

## Fix

vi now runs from vcm down to 0 V, up to vdd and back to vcm, so each comparator exits on the way
out and releases after the turn. A search pass at four times the slow rate (vdd per 25 µs, 50 ns
step) finds each trip on its own leg. A second pass follows the same path with a 5 ns step. It moves
at vdd per 2 µs between the trips and at vdd per 100 µs from 20 mV ahead of each search trip to
5 mV past it. The search trips lag by 2 to 5 mV in every run below, so each trip falls well
inside its slow stretch.

lacus/blocks.py reads the trips from that pass's record (filter_window.txt). A leg holds a trip when
an output ends it at the other level from the one it started at, and the trip is the last crossing of
mid-supply on that leg, so a glitch before it is passed over. The reading fails when a trip is
missing, found on two legs or on a leg of the wrong direction, when a comparator releases before it
exits, or when the crossing lies on the fast ramp or between samples more than 0.5 mV apart. Both
outputs are then checked along the whole path against comparators with the measured hysteresis.

| Run (filter deck alone, tt, 27 °C, tank 0.7795 V) | vi_low (V) | vi_low_release (V) | vi_high_release (V) | vi_high (V) | Time points | Newton iterations |
|---|---|---|---|---|---|---|
| one ramp, 50 ns step | 0.8900 | 0.9297 | 1.4134 | 1.4569 | 4138 | 11476 |
| one ramp, 5 ns step | 0.8904 | 0.9264 | 1.4135 | 1.4567 | 40821 | |
| search and resolved passes | 0.8904 | 0.9264 | 1.4134 | 1.4566 | 3001 | 8319 |

The three rows use the same cells (working tree of 2026-12-24 on d00a141). The whole filter run took
9.1 s of CPU with the one coarse ramp and 9.0 s with the two passes, on a loaded machine.

At the ss point the new deck gives 1.0233, 1.0634, 1.4681 and 1.4952 V in the table's order. The drift bench completes at
both crossings (`python3 benches/drift.py --corner ff --vdd 1.71 --vosc 0.855 --passives high` and
`--corner ss --vdd 1.71 --vosc 0.855 --passives low`, working tree of 2026-12-24 on d00a141). Their
windows run from 0.8457 to 1.3839 V at ff and −40 °C and from 1.0182 to 1.4921 V at ss and −40 °C.
