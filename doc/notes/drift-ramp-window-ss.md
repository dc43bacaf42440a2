# Ramp at ss reaches the window's bottom

The drift bench at ss (`python3 benches/drift.py --corner ss`, blocks at -40, 27 and 125 C with the
kit's coefficients on xhigh_po) holds lock along every ramp, but one ramp touches the monitor's
bottom trip. The target with the largest search residual at 27 C is 4.03 GHz, which calibrates
into band 2 at -40 C. As the die warms, vi falls from 1.079 V to 0.860 V, and it comes within
0.1 mV of the bottom trip (window_low_margin_v = -0.00011, and -0.000096 after the trim table was
re-centred at 3.0 MHz). The row needs vi inside the window at
every cycle, so lock_drift reads 0 at ss.

The other ramps (4.00 GHz from either end, 4.03 GHz from 125 C) hold with vi between 0.94 and 1.40 V.
With the re-centred trim table the bandwidth after drift reads 2.41 to 3.41 MHz and the phase margin
67.6 deg at ss, and no target
from 3.90 to 4.10 GHz fails to calibrate at any of the three temperatures.

## Cause

At ss and -40 C the window reaches only about 48 MHz below vcm in band 3 (note on the window
thresholds), which is the size of the largest search residual. vcm falls by about 0.22 V from -40
to 125 C and the bottom trip follows it at 0.80 of vcm, but the frequency that band 2 gives at a
fixed vi - vcm rises as the die warms, so the loop pulls vi further below vcm to hold 4.03 GHz.

## Next attempts

A search that picks the band by the count at vcm leaves this residual. Moving the bottom trip
lower gives little, because Ki is below a third of its vcm value under about 0.27 V below vcm at
ss. The candidates are a smaller band step (more overlap, a finer bank) or a band re-search when
vi nears a trip, which the window exit already does after lock at the cost of a recalibration.
This is the first recorded attempt on the row with the window in place.
