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

## Second attempt: the band choice and the trips

The blocks at ss (drift bench at ss on 3936792's cells, blocks at -40, 27 and 125 C with the kit's
coefficients on xhigh_po) were read band by band, at the monitor's bottom trip, at vcm and at its top
trip (GHz):

| Temp | band 0 | band 1 | band 2 | band 3 |
|---|---|---|---|---|
| -40 C | 4.224 / 4.162 / 4.089 | 4.133 / 4.075 / 4.005 | 4.043 / 3.989 / 3.922 | 3.963 / 3.912 / 3.847 |
| 27 C | 4.221 / 4.163 / 4.071 | 4.130 / 4.076 / 3.987 | 4.042 / 3.990 / 3.906 | 3.962 / 3.913 / 3.831 |
| 125 C | 4.199 / 4.146 / 4.031 | 4.111 / 4.061 / 3.949 | 4.024 / 3.977 / 3.869 | 3.946 / 3.901 / 3.796 |

The band step near 4.0 GHz is about 86 MHz and the count's least step 7.8 MHz. The span that band 2
holds at every temperature is 3.922 to 4.024 GHz, 102 MHz, against a band step plus two count steps
of 101.6 MHz: a search that picks the nearest band at one end of the range leaves no margin at the
other. 4.03 GHz at -40 C lies 41 MHz above band 2's centre and 45 MHz below band 1's, so band 2 is
taken, and band 2 cannot reach 4.03 GHz at 125 C (its top there is 4.024 GHz).

Three changes were worked through on these figures and none holds:

- Keeping the slower band only when its distance is under a fraction of the faster band's: a cold
  calibration of 4.03 GHz needs a fraction of at most 0.46, and a hot calibration near band 1's
  bottom needs at least 0.78. No fraction serves both.
- Moving the bottom trip to 0.78 of vcm: Ki at the trip falls to 0.32 of its vcm value in band 3 and
  0.22 in band 7 at ss and 27 C, under the third that the window's bottom is defined by.
- Raising the top trip: the pumps' balanced range at 1.71 V ends at 1.52 to 1.57 V, which gains 6 to
  13 MHz at the top of the band, not the 40 MHz that is missing at the bottom.

What would hold the row is a smaller band step against the same integral span (a fourth bank bit,
with its layout and twice the band pilots in every bench that sweeps the bands), or a wider integral
span. A longer count window does not help: the residual is set by the band step, not by the count.
The row stays unmet at ss with lock_held = 0 and window_low_margin_v = -0.000096.

## The row met on a changed band choice

In the sign-off run of 22e2888 the ramp held at ss (lock_held = 1, 0.122 V to the bottom trip and
0.081 V to the top one). The search now keeps band 1 for 4.03 GHz calibrated at -40 C, where vi
runs from 1.121 to 1.396 V, in place of band 2. The cause is the search's nearer-band choice, which
moved with the divider's new latch loads and the mended tuning deck of the model bench, not a wider
span. Band 2's span inside the window at ss is still 102 MHz, so a target that the search keeps in
band 2 near its lower boundary still runs out of window as before. The row left the pending list
because nothing fails under it, and the printed shortfall of each band's worst target is not yet a
figure of the bench.

## The ramp at ss with the search level

Once the band search counted at the search level, vcm + (vdd - vcm)/8, the kept bands moved. In the
CI run of 5d49a09 the ramp of 4.00 GHz calibrated at 125 C at ss kept band 1 and dropped lock on its
way to -40 C with vi at the window's top trip (window_high_margin_v -1.5 mV at the drop), while the
other three ramps at ss and all four at tt and ff held. The cause is the one above: a band's span
inside the window, taken in common over the three temperatures, is narrower than a band step plus
the count's error and the search point's own drift. The ramp stops at the first drop, so the printed
margin is not the shortfall. The fix is a wider integral span, not a different search point, and
lock_drift stands in `signoff/pending` until it is made.
