# False operating point in the monitor's string

The first cut of the threshold string had 160 kohm above vcm and 300 kohm below it, with the
hysteresis segments of 10 and 9 kohm drawn as xhigh_po of 1.65 and 1.47 um. In the filter deck its
operating point was false at tt and 125 C with vi at 1.0 V and at ff and 125 C with vi at 0 V or at
vcm. The top taps came out at 24 V and -7.5 V, vcm dropped by 47 mV, and the run drew 25 mA from
vdd without any warning, because the first Newton pass converged to that point. The kit writes the
xhigh_po body as a resistance that depends on the voltage across it, with a quadratic term scaled by
1/l^2, and the short segments make that term strong. With plain resistors in place of the two
short segments the same decks found the right point.

The string was therefore scaled up three times (480 kohm above vcm, 720 kohm below, the shortest
segment 4.6 um). Its ratios stay the same and it draws 1 to 2 uA instead of 3 to 6 uA. With it the
operating point was right at all nine corner and temperature points, each with vi at 0, 0.5, 1.0,
1.3 V and vcm, 45 cases.

The bias cell's own xhigh_po string can still throw the first Newton pass far enough that ngspice
prints an overflow error and then recovers through gmin stepping, which the bench harness counts as
a failed run. The filter deck therefore starts its operating point with gmin stepping
(`.option noopiter`), which gave the right point in all 45 cases. Any deck that includes the monitor
and meets such a point should do the same.

The checks were run with a copy of the filter deck reduced to one operating point, at tt, ss and ff
at -40, 27 and 125 C.
