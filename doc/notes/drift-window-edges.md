# Drift bench at the window's edges

The drift bench was run outside CI at the two operating points where the window monitor's trips sit
closest to the ends of the pumps' and the varactors' ranges. It reads the blocks at −40, 27 and 125 °C
itself, with the kit's coefficients on xhigh_po, and runs the trims at both ends, the temperature
ramps and the calibration at every target. Both runs were made on the working tree of 2026-12-24 on
d00a141, with the trips read on the resolved ramp (note on window trips misread on a coarse time step)
and the one-band step of the calibration.

| Figure | ff, 1.71 V, res and cap high | ss, 1.71 V, res and cap low |
|---|---|---|
| Command | `benches/drift.py --corner ff --vdd 1.71 --vosc 0.855 --passives high --jobs 1` | `benches/drift.py --corner ss --vdd 1.71 --vosc 0.855 --passives low --jobs 1` |
| Window at −40 °C (V) | 0.846 to 1.384 | 1.018 to 1.492 |
| Window at 27 °C (V) | 0.768 to 1.336 | 0.941 to 1.443 |
| Window at 125 °C (V) | 0.670 to 1.274 | 0.842 to 1.382 |
| bandwidth_min_mhz | 2.228 | 2.705 |
| bandwidth_max_mhz | 2.954 | 3.768 |
| phase_margin_deg | 71.1 | 57.5 |
| targets_missed | 0 | 0 |
| lock_held | 1 | 1 |
| window_low_margin_v | 0.343 | 0.136 |
| window_high_margin_v | 0.085 | 0.024 |
| calibration_misses | 0 | 0 |
| CPU minutes | 11.8 | 13.0 |

Every row of the drift bench is met at both points. Before the trips were read on the resolved ramp,
the ff point stopped while measuring the filter at −40 °C, and the range over the monitor's window at
the ss point had been read only by the oscillator bench, at −40 °C (3.880 to 4.470 GHz with 84.1%
overlap), with no calibration run there. The calibration there now reaches every target from 3.90 to
4.10 GHz at all three temperatures.
