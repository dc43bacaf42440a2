# Window monitor thresholds

The integral path only has gain where its varactor is inverted. Below the point where Ki falls to
a third of its value at vcm the loop is type 1, so the monitor must flag vi before it gets there.
That point does not sit at a fixed voltage. On a fine vi grid in band 3 it lies at 0.941 V at ss
and -40 C, 0.736 V at tt and 27 C, and below 0.5 V at ff and 125 C. Measured against vcm it lies
0.27 to 0.31 V below vcm at ss, 0.36 to 0.39 V below at tt and 0.43 to 0.44 V below at ff. So it
follows vcm, but neither at a fixed offset nor at a fixed ratio. Its highest ratio to vcm is 0.78, in
band 7 at ss and -40 C (0.75 in band 3).

## Design

Both thresholds come from one string of like xhigh_po resistors that runs from vdd through vcm to
vss. The bottom exit is 0.80 of vcm, with release at 0.83. The top exit is vcm + 0.5 (vdd - vcm),
with release at vcm + 0.4375 (vdd - vcm). A ratio of vcm places the bottom above the third point
where it sits highest (ss, cold) and still leaves the live range at ff and 125 C mostly inside the
window. A fixed level of 0.72 V would leave Ki at 4% of its vcm value at ss and -40 C. A bottom at
vcm minus a fixed drop would need a current reference times a resistor, which is no ratio of like
resistors and gains nothing at ss, where the limit lies.

The top could have been 0.86 of vdd from a separate string. Through vcm it lands at the same
1.48 V at ss and -40 C, where the window is tightest, and lower elsewhere, where vdd - vcm is
larger. It stays above vcm plus the search residual over Ki (about 0.19 V) and below the pumps'
balanced limit at every point. Because one string sets both ends, the window's span in volts is
smallest at ss and -40 C and grows at every other corner and temperature.

Each comparator is an lvt nfet pair with an lvt pfet mirror, a pfet gain stage against a vbn sink
and two inverters. Its output selects the string tap through a transmission gate, so the
hysteresis is a ratio of the string as well: 0.03 vcm at the bottom, 0.0625 (vdd - vcm) at the top.
The comparators draw 7 to 22 uA from vdd over corners and temperatures (vbn mirrors of 5 uA in each
tail and in each second stage while it is asserted), and its string takes under 1 uA net from vcm.

## Measured thresholds

The trips come from the filter deck at the tank level that gives the vcm of the block measurement
at that corner and temperature. vi is ramped from 0 V to vdd and back in 100 us each way, so the
comparators lag by at most 2.2 mV (compared against a 400 us ramp at ss and -40 C and at ff and
125 C). The Ki columns give Ki at the bottom exit over Ki at vcm from the fine grid (band 3, and
bands 0 and 7 where they were run), and Ki at the top exit from the coarse grid of the block
measurement in band 3.

| Corner | Temp (C) | vcm (V) | Bottom exit (V) | Bottom release (V) | Top release (V) | Top exit (V) | Ki ratio at bottom, band 3 | band 0 | band 7 | Ki ratio at top, band 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.217 | 0.973 | 1.012 | 1.473 | 1.508 | 0.70 | | | 1.11 |
| tt | 27 | 1.114 | 0.889 | 0.926 | 1.414 | 1.457 | 0.71 | 0.74 | 0.66 | 1.11 |
| tt | 125 | 0.979 | 0.781 | 0.814 | 1.339 | 1.390 | 0.74 | | | 1.10 |
| ss | -40 | 1.249 | 0.998 | 1.046 | 1.451 | 1.480 | 0.51 | 0.58 | 0.40 | 1.11 |
| ss | 27 | 1.146 | 0.916 | 0.955 | 1.393 | 1.428 | 0.52 | | | 1.15 |
| ss | 125 | 1.011 | 0.808 | 0.840 | 1.317 | 1.360 | 0.58 | | | 1.17 |
| ff | -40 | 1.186 | 0.948 | 0.987 | 1.494 | 1.537 | 0.80 | | | 1.09 |
| ff | 27 | 1.084 | 0.866 | 0.902 | 1.437 | 1.488 | 0.80 | | | 1.10 |
| ff | 125 | 0.950 | 0.759 | 0.789 | 1.362 | 1.420 | 0.82 | 0.84 | 0.79 | 1.08 |

The bottom holds Ki at 0.40 of its vcm value or more everywhere. The least margin is in band 7 at
ss and -40 C, 21 mV above its third point. That band lies at 3.63 GHz there, well below any target,
and the bands that reach 3.90 to 4.10 GHz at ss and -40 C keep 0.51 or more. Below vcm the window
then spans only about 48 MHz in band 3 at ss and -40 C, which is close to the largest search
residual (half a band step plus 7.8 MHz). That limit belongs to the varactor, whose live range
below vcm at that corner is only 0.31 V. A lower bottom would gain 5 MHz at most before Ki fell
under a third.

The Ki grids were run with the model's tuning deck at the vcm of the block measurements, with vi
steps of 50 to 100 mV from vcm + 0.05 V down to vcm - 0.5 V, in bands 0, 3 and 7 at ss and -40 C,
tt and 27 C and ff and 125 C, and in band 3 at the six other points. The thresholds were measured
with `measure_filter` of the block measurement (filter deck `benches/model_filter.sp`) at each of
the nine points, with the tank level found from the deck's vcm table.
