# DC sweeps of the pump restart gmin stepping at every point

A `.dc` sweep of the held output took about 2 s a point, because ngspice fell back to dynamic gmin stepping at nearly every point (14,484 iterations for five points and one operating point). The bench therefore holds one pump at each output voltage and takes a handful of operating points, which cut the run from 160 s to about 25 s for a mismatch sample.

Shown by build/runs/pump/tt/prof3.sp (tt) with `rusage all`.

The fallback comes from the kit's xhigh_po resistor, whose value is an expression of its own
terminal voltages. A `.dc` sweep of one pump on an ideal 67 uA reference, held at 0.7 to 0.9 V,
starts gmin stepping at all five points with the pump's 0.87 Mohm sense resistor (XR1) as drawn, and at
the first point only when that resistor is replaced by a plain 870 kohm one. A bias cell alone, whose
resistors are kit resistors too, does the same. In the forced-point deck a larger iteration limit
(itl2 = 400) did not help, and in the compliance deck a smaller one slowed the gmin steps, which use
the same limit.
The compliance deck therefore still takes 87 operating points from gmin stepping, about 35 s at each
corner. The currents deck now holds one bias cell and one pump of each kind and steps the held
output through its five points, five small operating points in place of one of five pumps and five
bias cells. It took 2.4 s in place of 17.6 s at tt, and the sink currents agree to every printed
digit while the up excess moves by under 1 fA.

Shown by one-pump and bias-cell decks at tt and 1.71 V, and by the pump bench at tt and sf before and
after the change, on the working tree of 2026-12-24 on 22a7417.
