# Whole loop stopped on a plateau of its error

With the ratio-referenced bias and the window monitor in the top level, the whole transistor loop
at tt printed 47.4 ps and then 50.1 ps against the 40 ps limit (`whole` bench at tt on the cells of
7385732). Neither figure is a static error.

The phase errors of a run held to its full 125 reference cycles (a copy of the whole bench of c9da254
with the early stops taken out, on the extracted core, outside CI) show a staircase. From the 300 ps step the error falls through zero, and at
-50 ps it stops moving for about 16 cycles. It then moves on to a second plateau near -18 ps and
ends at -8.5 ps after 0.8 us, steady to within 0.5 ps. On the first plateau vi still rises by
about 1 mV every 40 ns, which is what the integral pump gives for 50 ps a cycle. The loop is
tracking a slow rise of the tank's free-running frequency after its start, about 6 MHz/us, and a
type-II loop holds a constant error against a frequency ramp. The model, which has no such drift,
undershoots to -75.7 ps and then decays without plateaus.

Two rules in the bench stopped the run early. It ended one check after the error first stayed
inside 40 ps for ten cycles, even when the undershoot then took it out again, and it took two
steady checks outside the limit for a loop stuck at a static error.

Fix: the run now goes on when the error leaves the limit again, until it has been inside for ten
cycles once more, and a loop is taken as stuck only after five steady checks in a row. The figure
is still the largest error over the last ten cycles where the run stops, on a tail that is still
moving. The tank's start from a state that is not quite its steady state is not changed here.
