# Pump reference drift with temperature

The first-cut bias put the constant-gm core on a 27 kohm res_xhigh_po resistor. That resistor is nearly flat with temperature, so the mobility's fall passed straight into the pump references, which rose from 39.1 to 67.6 uA between -40 and 125 C at ss (54.7% of the 27 C value, `python3 benches/bias.py --corner ss` on that cell) and from 48.4 to 86.6 uA at tt.

The core now uses an n-diffusion resistor (res_generic_nd, w 0.5 um, l 50 um) in series with an isolated p-well resistor (res_iso_pw, w 2.65 um, l 6.5 um, its deep n-well on vdd). The p-well resistor rises about 78% from -40 to 125 C and the n-diffusion resistor about 26%, and the series pair rises fast enough to cancel most of the mobility's fall. The figures below come from `python3 benches/bias.py --corner tt --corner ss --corner ff --crossings` on the cell now in place, at each corner's process and supply.

| Run | -40 C (uA) | 27 C (uA) | 125 C (uA) | Spread (%) |
|---|---|---|---|---|
| tt, 1.80 V | 63.7 | 66.8 | 64.3 | 4.7 |
| ss, 1.71 V | 51.1 | 54.2 | 49.9 | 8.0 |
| ff, 1.89 V | 78.1 | 86.0 | 85.6 | 9.2 |
| ff process, 1.71 V | 74.4 | 79.2 | 74.5 | 6.0 |

The spread is the largest minus the smallest current, in percent of the 27 C value. The ss corner is now slightly overcompensated at 125 C and the ff corner undercompensated at -40 C, which is what limits the result.

## Attempts

Each attempt below was characterised in scratch transient runs of the cell alone (its pump references into the pumps' diode nfets) at six or seven temperatures from -40 to 125 C, in build/runs/bias_char. The spreads in this table therefore cover more points than the bench's three.

| Core resistor and mirror | tt (%) | ss (%) | ff (%) | Outcome |
|---|---|---|---|---|
| res_generic_nd alone (l 100 um), pfet_01v8 mirror | 19.6 | 18.7 | 28.5 | current still rises with temperature |
| res_iso_pw alone, core nfets 4 to 16 um wide | 24 to 30 | 26 to 30 | 22 to 31 | current falls, the p-well resistor is too steep on its own |
| res_generic_nd and res_iso_pw, pfet_01v8 mirror | 1.9 | 2.4 | 2.8 | rejected, XM2 in triode |
| res_generic_pd and res_iso_pw, lvt mirror, best of three mixes | 7.3 | 7.7 | 8.4 | no better than the n-diffusion mix |
| res_generic_nd and res_iso_pw, core nfets 1.5 and 6 um, lvt mirror, best of four mixes | 8.4 | 6.4 | 13.7 | ss and ff drift apart further |
| res_generic_nd and res_iso_pw, lvt mirror | 5.6 | 6.4 | 10.0 | kept |

The third row looked best, but its mirror was pfet_01v8 at l = 2 um, whose threshold is 1.03 V at tt. The mirror gates then sat at 0.48 V, which left the core nfet XM2 with 0.21 V across it against a saturation voltage of 0.35 V. With XM2 in triode the references moved by 12% for a 5% supply step (58.9 to 75.2 uA from 1.71 to 1.89 V at tt), and start-up at ss and 125 C ended with a 1.5% step about 1.1 us after the rail rose. The first-cut cell had the same fault. The mirror pfets are now pfet_01v8_lvt, and the diode and core pfets XM3 and XM4 are 16 um wide. At 1.71 V this leaves XM2 at least 0.33 V above its saturation voltage at every corner and temperature, and XM3 within 20 mV of its own at ff and 125 C. The remaining supply step is from 79.2 to 86.0 uA between 1.71 and 1.89 V at ff and 27 C.

Finer steps of the mix do not pay. Driven alone with 10 uA at tt, the kit model of the p-well resistor departs from its own quadratic temperature law by up to about 1% from one temperature to the next (build/runs/bias_char/tt), so the spread of nearby mixes scatters by about 2%. A mix 52% p-well at 21 kohm gave 5.8, 4.9 and 7.4% at the three corners but 8.4% at the ff process and 1.71 V, and was not taken.

## Side effects

The lvt mirror and the p-well resistor's well diode raise the current drawn with the cell disabled to 105 nA at tt and 484 nA at ff, both at 125 C (off_current_na of the same runs), against 0.3 nA before. Start-up from bias_en takes 407, 461 and 355 ns at tt, ss and ff, the worst of the three temperatures (startup_enable_ns).
