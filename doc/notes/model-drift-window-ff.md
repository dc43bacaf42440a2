# Drift over the lock window at ff

With the drift read over the window monitor's span, the ff corner does not hold the 2 to 4 MHz bandwidth window. Trimmed at 125 °C and read at −40 °C, 3.90 GHz in band 7 with vi at the window's bottom and the gain at 0.92 gives 1.92 MHz. Trimmed at −40 °C and read at 125 °C, 4.10 GHz in band 3 at the target's vi and the gain at 1.08 gives 4.15 MHz. The span of 2.17 to 1 is wider than the window itself, so no centring of the trim table can close it.

| Corner | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg |
|---|---|---|---|
| tt | 2.15 | 3.69 | 62.1 |
| ss | 2.25 | 3.62 | 66.4 |
| ff | 1.92 | 4.15 | 57.0 |

The cause is the drift of Kp·Ip·Rp at ff. In band 3 at vcm, with the pulse gain, it rises from 315 MHz at −40 °C to 395 MHz at 125 °C (+25%, against the ±11% that the Temperature section of the LACUS architecture allows). Ip at TRIM_MID rises 16% (98.6 to 114.6 µA) and Kp 8% (291 to 314 MHz/V), while Rp is flat. Both rise together, so the reference V of the proportional pump tilts the wrong way for Kp at this corner. At tt the product moves 13.5% and at ss 11.5%. Ki at the window's bottom (a third of Ki at vcm) takes the low end from 2.37 MHz at the target's vi down to 1.92 MHz.

The fix lies in the tilt of V in the bias, which must bring the ff product within the budget without moving tt and ss out of it. The model needs no change. The drift bench judges the result in the kit's resistor reading.

These figures come from `drift()` on the Blocks measured at −40, 27 and 125 °C at each corner's process and supply in the as-simulated resistor reading, not from the drift bench. The window's trips were set by hand, because those Blocks still held the old end presets: the top at 0.86·vdd and the bottom where Ki in any band falls to a third of its value at vcm (0.91, 0.72 and 0.63 V at tt, 0.96, 0.92 and 0.72 V at ss, 0.72, 0.65 and 0.52 V at ff, from −40 to 125 °C), with 20 mV of hysteresis. The trim table was centred on 3.0 MHz at 4.00 GHz on `tests/cases/blocks_tt.json` and passed to the functions, since the generated table has not been regenerated at 3.0 MHz.

## Result

The proportional reference is now vz over an xhigh_po string beside Rp, with vz falling 3 to 7% from
-40 to 125 C (note on the resistor-ratio reference). Kp Ip Rp then moves 3.9% end to end at ff in
the kit's reading, and the drift bench at ff (`python3 benches/drift.py --corner ff`, run outside CI
on the cells of 7385732) reads 2.36 to 3.74 MHz and 57.2 deg.
