# Loop gain drift of the first-cut blocks

On the first-cut cells the loop trimmed at one end of -40 to 125 C did not hold its bandwidth at the other end at any corner. The product Kp·Ip·Rp in band 3 at vcm spread by 340% at tt, 1597% at ss and 157% at ff between the three temperatures, because vcm sat at vdd/2 on the knee of the varactor and the pump current followed the mobility. Kp at vcm in band 3 fell to 29 MHz/V at ss and -40 C against 275 MHz/V at 125 C.

| Figure | tt | ss | ff |
|---|---|---|---|
| drift_bandwidth_min_mhz | 0.39 | 0.094 | 0.76 |
| drift_bandwidth_max_mhz | 8.05 | 4.86 | 7.64 |
| drift_phase_margin_deg | 25.7 | 5.9 | 42.5 |
| drift_lock_held | 0 | 0 | 0 |

From -40 C the locked ramp lost lock at tt and ff, with vi running down to 0.12 V, and at ss the cold start at -40 C did not lock at all. The rows after trim at the corner's own temperature passed (2.19 to 2.84 MHz, 65.1 to 72.7 degrees, lock in 8.02 to 8.23 us).

The fix is the temperature repair of the bias, the filter and the varactors: a bias resistor that cancels the mobility slope, vcm from a varactor replica on the tank level, and Ci returned to vcm.

The figures come from the model bench (`benches/model.py`) at tt, ss and ff on the first-cut cells. That lf had no end-of-range presets, so vi_low and vi_high were set to 0.3 and 1.5 V for these runs. The drift rows do not use them.

On the repaired cells (bias, filter with Rp 12.9 kohm and Ci 16.0 pF, oscillator core and pump), Kp·Ip·Rp in band 3 spreads by 16.1%, 13.8% and 26.2% at tt, ss and ff, and drift_bandwidth_min_mhz is 1.74, 1.86 and 1.61 MHz, still below the specification's 2 MHz. drift_bandwidth_max_mhz (3.56, 3.36, 3.88), drift_phase_margin_deg (61.7, 64.9, 55.9) and drift_lock_held (1 at every corner) meet their rows (`python3 benches/model.py --corner tt`, ss and ff, with the trim table generated from the tt Blocks).
