<!--
Generated file, do not edit it by hand. Written by make datasheet, which runs
  python3 -m lacus.datasheet --signoff /tmp/cilykD/main/build/signoff/lacus --out doc/datasheet.md
from the sign-off run in /tmp/cilykD/main/build/signoff/lacus
(signoff run signoff/lacus.toml on revision cba0c5b of 2026-12-25, SIGNOFF OPEN).
Change lacus/datasheet.py or doc/ports.toml and run make datasheet again.
-->

# LACUS 4.0 GHz clock generator

LACUS is a 4.0 GHz LC clock generator on SKY130 for the forwarded clock of a die-to-die link. It
multiplies a 125 MHz reference by 32 (integer-N) in a charge-pump PLL with two control paths. The
proportional path has its own pump, a resistor to a quiet common-mode node vcm and its own varactor.
The integral path has its own pump, a small capacitor to vcm and its own varactor, so no large
loop-filter capacitor is needed. The oscillator is a tail-less nfet cross-coupled pair on a
centre-tapped coil, fed from its own 0.90 V rail (vosc) through a small resistor, with a 3-bit
capacitor bank that gives eight bands. The output is a differential CML clock for 200 fF a side.

After reset the IP calibrates itself. Its logic, lacus_ctrl, finds the band by counting divided edges,
measures the loop gain by forcing the proportional pump up and down, sets the trim of both pumps and
closes the loop. It reports lock and calibration failure in its STATUS register, and it recalibrates
when lock is lost or vi leaves the window of the vi monitor.

Only the oscillator core is drawn, and every figure below that simulates it reads it as extracted from
its layout. The other blocks are simulated from their transistor schematics with estimated wire loads,
and the logic as RTL.

## Operating conditions

Every row of the specification is held at the three corners below unless the row names fewer.

| Corner | Process | vdd | vosc | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 0.9 V | 27 C | typical |
| ss | ss | 1.71 V | 0.855 V | 125 C | high |
| ff | ff | 1.89 V | 0.945 V | -40 C | low |

Drive ref as the loop bench does, from a 100 ps ramp through 50 ohm into 5 fF; with a sharper edge, such as a clkbuf_4's, the static phase error fails 40 ps at tt and ss.

## Characteristics

The figures are those of `signoff run signoff/lacus.toml` on revision cba0c5b of 2026-12-25, whose verdict was SIGNOFF OPEN (everything that failed stands in the pending list, which is not a sign-off). Its report.json holds no revision or date, so the revision is that of the git checkout that holds the run folder and the date is that of report.json.

Each corner's cell gives the figure in the row's unit, as the sign-off recorded it. The status is
the sign-off's own for the whole row, with the corner of its worst figure where the row is not met.
The sign-off marks a figure "on the schematic" when any block of its bench is simulated from its
schematic. The oscillator core is the only drawn block, so every bench that simulates blocks carries
that mark, and the Source column says which figures are simulated on the extracted core. A figure
that the run did not measure reads "not measured", and a row held at fewer corners reads "not held"
at the others.

### Oscillator

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `range_low` | Lowest frequency reached over all bands and control voltages | at most 3.9 GHz | 3.67998 | 3.54004 | 3.80824 | met on the schematic, 0.0918 GHz inside the limit at ff | extracted layout (`vco.fmin_ghz`) |
| `range_high` | Highest frequency reached over all bands and control voltages | at least 4.1 GHz | 4.32319 | 4.21138 | 4.41338 | met on the schematic, 0.1114 GHz inside the limit at ss | extracted layout (`vco.fmax_ghz`) |
| `band_overlap` | Smallest overlap of adjacent bands, as a share of the band step | at least 30 % | 91.5945 | 91.8699 | 104.419 | met on the schematic | extracted layout (`vco.overlap_pct`) |
| `device_stress` | Peak voltage across any thin-oxide terminal pair in the oscillator | at most 1.95 V | 1.84092 | 1.75216 | 1.92359 | met on the schematic, 0.0264 V inside the limit at ff | extracted layout (`vco.vpeak_v`) |

### Oscillator equations

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `fit_amplitude` | First-harmonic amplitude equations against ngspice, worst point | at most 15 % | 11.1195 | not held | not held | met | model (`fit.amplitude_error_pct`) |
| `fit_frequency` | Frequency equation with the refitted K0 against ngspice, worst point | at most 3 % | 1.81318 | not held | not held | met | model (`fit.frequency_error_pct`) |

`fit_amplitude` and `fit_frequency` are held at tt, since the oscillator equations are fitted and held to ngspice at the typical corner.

### Loop after trim

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `bandwidth_low` | Lowest closed-loop -3 dB bandwidth after trim, over the output range | at least 2 MHz | 3.01197 | 2.91823 | 2.95792 | met on the schematic | model (`model.bandwidth_min_mhz`) |
| `bandwidth_high` | Highest closed-loop -3 dB bandwidth after trim, over the output range | at most 4 MHz | 3.11287 | 3.18492 | 3.04668 | met on the schematic | model (`model.bandwidth_max_mhz`) |
| `phase_margin` | Lowest phase margin after trim, over the output range | at least 55 deg | 65.9756 | 70.0992 | 62.9812 | met on the schematic | model (`model.phase_margin_deg`) |
| `lock_time` | Lock from cold start, band search included | at most 10 us | 9.416 | 9.62462 | 9.056 | met on the schematic, 0.3754 us inside the limit at ss | model (`model.lock_time_us`) |

### Loop over temperature

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `bandwidth_drift_low` | Lowest closed-loop -3 dB bandwidth at -40 or 125 C with the trim set at the other end, at the corner's process and supply, over the output range | at least 2 MHz | 2.44193 | 2.3747 | 2.48193 | met on the schematic | model (`drift.bandwidth_min_mhz`) |
| `bandwidth_drift_high` | Highest closed-loop -3 dB bandwidth at -40 or 125 C with the trim set at the other end, at the corner's process and supply, over the output range | at most 4 MHz | 3.50605 | 3.40124 | 3.67494 | met on the schematic | model (`drift.bandwidth_max_mhz`) |
| `phase_margin_drift` | Lowest phase margin at -40 or 125 C with the trim set at the other end, at the corner's process and supply, over the output range | at least 55 deg | 64.21 | 68.1754 | 58.4085 | met on the schematic | model (`drift.phase_margin_deg`) |
| `lock_drift` | Lock held, with vp and vi inside the range where the pumps' up and down currents agree within 5% and vi inside the window of the vi monitor, along a temperature ramp from -40 to 125 C and back, at the corner's process and supply (1 = held) | at least 1 | 1.0 | 0.0 | 1.0 | missed on the schematic, worst at ss, pending | model (`drift.lock_held`) |
| `calibration_range` | Targets from 3.90 to 4.10 GHz in 10 MHz steps, at -40, 27 and 125 C at the corner's process and supply, whose calibration ends in cal_fail or locks with vi outside the window of the vi monitor | at most 0 | 0.0 | 0.0 | 0.0 | met on the schematic | model (`drift.calibration_misses`) |

### Jitter

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `jitter` | Integrated jitter 10 kHz to 62.5 MHz, estimate from .noise and the impulse sensitivity function | at most 1.5 ps | not held | 0.564098 | not held | met on the schematic | extracted layout, estimate (`jitter.rms_ps`) |
| `jitter_stretch` | Integrated jitter, stretch goal | at most 1.2 ps | not held | 0.564098 | not held | met on the schematic (stretch) | extracted layout, estimate (`jitter.rms_ps`) |

`jitter` and `jitter_stretch` are held at ss, since the specification holds integrated jitter at the slow corner.
`jitter_stretch` is a stretch goal and gates nothing.

### Reference spur

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `reference_spur` | Reference spur from the PFD and pump bench with the oscillator's gain | at most -42 dBc | -69.2117 | -61.3402 | -75.2749 | met on the schematic | schematic (`spur.spur_dbc`) |

The spur is read with ref and div through the pump bench's identical inverter chains, not with the top level's div from the TSPC stage, whose slower edges add to the static phase error.

### Static phase error

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `static_phase_error` | Static phase error before trim, magnitude | at most 40 ps | 8.17796 | 10.2301 | 15.995 | met on the schematic | schematic (`pump.static_error_ps`) |
| `static_phase_error_mismatch` | Static phase error before trim with pump mismatch, every sample | at most 40 ps | 10 samples, listed below | not held | not held | missed on the schematic, worst at tt sample 4, 3.325 ps over the limit at tt sample 4, pending | schematic (`pump.static_error_ps`) |

These figures are read with ref and div through identical inverter chains; at the top level div leaves the TSPC stage with slower edges, which adds to the static phase error, so the top level's figure is larger.

`static_phase_error_mismatch` is run with 10 mismatch samples at tt alone, as the sign-off runs every mismatch row at the typical corner.

Samples of `static_phase_error_mismatch`:

| Corner | Sample | Figure |
|---|---|---|
| tt | 1 | 30.6333 |
| tt | 2 | 30.5949 |
| tt | 3 | 39.377 |
| tt | 4 | 43.325 |
| tt | 5 | 24.692 |
| tt | 6 | 21.6568 |
| tt | 7 | 25.8387 |
| tt | 8 | 27.9845 |
| tt | 9 | 24.6827 |
| tt | 10 | 8.29108 |

### Whole loop on transistors

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `power` | Power of both rails in lock, transistor loop | at most 36 mW | 14.873 | not held | not held | met on the schematic | extracted layout (`whole.power_mw`) |
| `lock_typical` | Settled phase error, whole loop on transistors | at most 40 ps | 24.74 | not held | not held | met on the schematic | extracted layout (`whole.lock_error_ps`) |
| `model_agreement_typical` | Model against the whole transistor loop on the phase-step response | at most 20 % | 16.2332 | not held | not held | met on the schematic | model (`whole.model_error_pct`) |

`power` is held at tt, since the specification gives power at the typical corner, both rails together.
`lock_typical` is held at tt, since the whole loop on transistors is settled at the typical corner alone; every corner has its own rows.
`model_agreement_typical` is held at tt, since the whole loop on transistors runs at the typical corner alone.

### Settling run and ten cycles on transistors

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `lock_settling` | Settled phase error, settling run with oscillator and dividers fitted at the corner | at most 40 ps | 6.98285 | 0.986494 | 4.55864 | met on the schematic | schematic (`loop.hybrid_lock_error_ps`) |
| `lock_flag` | Lock detector asserted at the end of the settling run | at least 1 | 1.0 | 1.0 | 1.0 | met on the schematic | schematic (`loop.hybrid_lock_flag`) |
| `lock_ratio` | Oscillator cycles per reference cycle, ten cycles on transistors started in lock | at least 32, at most 32 | 32.0 | 32.0 | 32.0 | met on the schematic | extracted layout (`loop.ten_cycle_ratio`) |
| `lock_sign` | Correction of the right sign, ten cycles on transistors started with a phase error | at least 1 | 1.0 | 1.0 | 1.0 | met on the schematic | extracted layout (`loop.ten_cycle_sign`) |
| `model_agreement` | Model against the settling run on the phase-step response, largest difference as a share of the step | at most 20 % | 2.92131 | 1.95902 | 7.63581 | met on the schematic | model (`loop.model_vs_hybrid_pct`) |

### Calibration logic

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `logic_bench` | Failed checks of the self-checking bench closed around the model | at most 0 | 0.0 | not held | not held | met | RTL (`logic.failures`) |
| `logic_cases` | Cases run by the logic bench, calibration failure among them | at least 6 | 26.0 | not held | not held | met | RTL (`logic.cases`) |
| `logic_reset` | Outputs unknown after reset in Icarus | at most 0 | 0.0 | not held | not held | met | RTL (`logic.unknown_outputs`) |

`logic_bench`, `logic_cases` and `logic_reset` are held at tt, since the logic bench is digital and has no process corner.

### Routed logic

| Row | What it is | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|---|
| `slack_setup_slow` | Setup slack of the routed logic, slow corner | at least 0 ns | 0.2677 | not held | not held | met | routed netlist (`flow.setup_slack_slow_ns`) |
| `slack_hold_slow` | Hold slack of the routed logic, slow corner | at least 0 ns | 0.2502 | not held | not held | met | routed netlist (`flow.hold_slack_slow_ns`) |
| `slack_setup_fast` | Setup slack of the routed logic, fast corner | at least 0 ns | 1.5661 | not held | not held | met | routed netlist (`flow.setup_slack_fast_ns`) |
| `slack_hold_fast` | Hold slack of the routed logic, fast corner | at least 0 ns | 0.1424 | not held | not held | met | routed netlist (`flow.hold_slack_fast_ns`) |
| `route_violations` | Routing violations of the logic after the stock flow | at most 0 | 0.0 | not held | not held | met | routed netlist (`flow.route_violations`) |

`slack_setup_slow`, `slack_hold_slow`, `slack_setup_fast` and `slack_hold_fast` are held at tt, since the flow times its own slow and fast corners with a 5% derate.
`route_violations` is held at tt, since the flow is run once and routes the logic at its own corners.

### Sources

Each source is taken from what the bench simulates.

| Bench or figure | Source | What it simulates | Rows |
|---|---|---|---|
| `vco` | extracted layout | oscillator core as extracted, with its filter, monitor, divider, buffer and bias loads on schematic | `range_low`, `range_high`, `band_overlap`, `device_stress` |
| `fit` | model | oscillator equations against ngspice on a pair and coil swept around the built sizes | `fit_amplitude`, `fit_frequency` |
| `model` | model | z-domain and large-signal loop model on block parameters measured with the extracted core at the corner | `bandwidth_low`, `bandwidth_high`, `phase_margin`, `lock_time` |
| `drift` | model | loop model on block parameters measured with the extracted core at -40, 27 and 125 C | `bandwidth_drift_low`, `bandwidth_drift_high`, `phase_margin_drift`, `lock_drift`, `calibration_range` |
| `jitter` | extracted layout, estimate | estimate from .noise and the impulse sensitivity function on the extracted core | `jitter`, `jitter_stretch` |
| `spur` | schematic | pfd, both pumps, bias and filter in lock, with Kp and Ki measured on the extracted core | `reference_spur` |
| `pump` | schematic | pfd, both pumps, bias and filter | `static_phase_error`, `static_phase_error_mismatch` |
| `whole` | extracted layout | whole transistor top level with the extracted core | `power`, `lock_typical` |
| `loop` | schematic | settling run: pfd, pumps, filter and bias on schematic and lacus_ctrl in Icarus, with the oscillator and divider behavioural and fitted to the extracted core | `lock_settling`, `lock_flag` |
| `loop.ten_cycle_ratio` | extracted layout | ten reference cycles of the whole transistor top level with the extracted core | `lock_ratio` |
| `loop.ten_cycle_sign` | extracted layout | ten reference cycles of the whole transistor top level with the extracted core | `lock_sign` |
| `loop.model_vs_hybrid_pct` | model | loop model against the settling run | `model_agreement` |
| `whole.model_error_pct` | model | loop model against the whole transistor loop with the extracted core | `model_agreement_typical` |
| `logic` | RTL | lacus_ctrl in Icarus, closed around the loop model | `logic_bench`, `logic_cases`, `logic_reset` |
| `flow` | routed netlist | lacus_ctrl after the OpenROAD flow | `slack_setup_slow`, `slack_hold_slow`, `slack_setup_fast`, `slack_hold_fast`, `route_violations` |

## Open items

The rows and items below stand in the sign-off's pending list, each with its reason. Each is
unmet or not yet built.

| Item | Reason |
|---|---|
| `crossing_pfd_skew` | at ss, 1.71 V and -40 C the first-cut pfd's complement skew is 35.8 ps on up and 29.8 ps on dn against its 20 ps target, 15.8 ps short at the worst (benches/pfd.py --corner ss --crossings on 045e6c5, outputs loaded by the present pump's switch gates; 31 to 35 ps with the earlier bench's loads); the resized pfd with an lvt pass gate gave 6.7 ps but stays out, because the loop bench's open-loop pilots lose their operating point with it; a second attempt traced that to the pilots' undefined divider state, and with div, q0 and q1 held low at the operating point the resized cell converged in all 19 pilot decks of the sign-off run of fc8ac80 and ran the loop bench to its end at ff, tt and ss in a copy of the tree, so it waits on that change to the loop bench (note on the pfd's output paths) |
| `lacus:spec:lock_drift` | at ss the ramp of 4.00 GHz calibrated at 125 C in band 1 drops lock on its way to -40 C, where vi reaches the window monitor's top trip (window_high_margin_v -1.5 mV); the other three ramps at ss and all four at tt and ff hold (sign-off run of 5d49a09 in CI, on eight cores; the CI run of cba0c5b reads the same -1.5 mV). The ramp stops at the first drop, so the -1.5 mV is vi's overshoot at that moment, not the shortfall; the review's estimate of the shortfall at ss is 6 to 12 MHz, about 40 to 80 mV of vi, because a band's span inside the window, taken in common over -40, 27 and 125 C, is 102 MHz against an 86 MHz band step, the count's error and the search point's own drift (R29 of the plan's design review, section on the ratio bias, the window monitor and the drift bench). Before the search counted at the search level, every ramp at ss held (CI run of b847fec), with 4.03 GHz kept in band 1. No attempt to widen the integral path's span has been made yet |
| `lacus:spec:static_phase_error_mismatch` | two recorded attempts with a matched pfd. The first-cut pfd, read at vi 0.8, 1.2 and 1.5 V with its own bias, pfd and pump pair at each point: sample 4 gives 43.3 ps at vi 0.8 V against 40 ps and the other nine 8.3 to 39.4 ps, 8.3 ps without mismatch (pump bench at tt with 10 samples, CI run of 85938ce; the same figures in the sign-off run of fc8ac80). The spread is the pfd's, not one vi point's: over 40 seeds at tt the first cut's up and dn pulses differ by 21.3 ps sigma and div-to-dn less ref-to-up by 16.7 ps, 12.0 ps of it from the output paths (benches/pfd.py --mismatch 40). A pfd with fourfold output paths, paired flip-flops and an a21boi reset gave 7.1 to 23.3 ps over the ten samples (CI run of 496e6e6), but with it only 10 of the 18 open-loop pilot decks of the sign-off run of fc8ac80 that ran converge by dynamic gmin stepping, against 19 of 19 with the first cut and 18 with the first cut's lines reordered. The cause is the pilots' undefined divider state, not one change of the pfd: with div, q0 and q1 held low at the operating point the resized cell converged in all 19 and the loop bench ran to its end at ff, tt and ss in a copy of the tree (28 ns pilots at ff and ss), so the resized cell waits on that change to the loop bench (note on the pfd's output paths). These figures are read with ref and div through identical inverter chains; at the top level div leaves the TSPC stage with slower edges, which adds to the static phase error, so the top level's figure is larger |
| `varactor_device` | the varactors are pfet_01v8_lvt, the low-threshold flavour of the thin-oxide 1.8 V pfet, where the specification names pfet_01v8; three recorded attempts with pfet_01v8 as the proportional varactor, each read at its point of 92% of peak gain against the 0.96 to 1.37 V that the replica can use (trial copies of the schematic core in band 3 on the working tree of 2026-12-24 on fc8ac80; note on the thin-oxide pfet as the varactor): n-well on vdd, 1.49 V at tt and 1.54 V or above at ss, -40 C, 1.71 V; n-well on 0.75 vdd, 1.40 and 1.46 V, with the source and drain junction drawing 12 uA a varactor at vp 1.8 V at ff and 125 C; l = 0.15 um in 0.5 um fingers, 1.00 to 1.36 V at ss and ff on 1.71 V and at tt from -40 to 125 C (13 mV under the ceiling at ss, -40 C), but 1.38 V or above at ff, -40 C on 1.89 V, where the pumps' range has not been measured. The third is not adopted: it needs the varactor rows redrawn, the bands re-centred, the replica and the integral varactors changed and a run on the extracted core |
| `crossing_pump_cold` | at ss, 1.71 V and -40 C the static phase error fails 40 ps at the window's bottom and top with div from the top level's TSPC stage and ref from the loop bench's 100 ps ramp through 50 ohm; no bench of the project reads that case yet. At ss, -40 C, 1.71 V and 0.855 V the pump bench, with ref and div through identical inverter chains, reads no static error: the integral charge of the offset deck's first skew dips by 0.108 fC in one cycle at every vi, over the bench's 0.1 fC settling limit (benches/pump.py --corner ss --temp -40 --vdd 1.71 --vosc 0.855 on the working tree of 2026-12-24 on fc8ac80; note on the crossings) |
| `crossing_vco_stress_hot` | the mend of this crossing is not built. At ff, 1.89 V, 0.945 V and 125 C the oscillator bench's stress case in band 1 passes, but by 1.2 mV only: 1.9488 V with res and cap high and 1.9479 V with them low on the bit-0 bank switch of the extracted core, gate to plate, against 1.95 V (benches/vco.py --corner ff --temp 125 --passives high --stress 1 on the working tree of 2026-12-25 on 8a3c87e), a margin that the bench's own deck choices move by 0.2 mV (the top level's 3 fF tank lines); two recorded attempts are not adopted (note on the band switch gate to plate at ff and 125 C): wider bank switches alone lowered the peak to 1.9225 V but moved the bands down and took the lock time at ss to 10.25 us, and wider switches with the unit and fixed capacitors re-balanced gave 1.9264 V with every oscillator, model and drift row as before, but the loop bench's ten-cycle pilot at ss started vi outside the rails and its ff run stalled in the CI run of b300bc8, so it waits on the loop bench's pilots |
| `jitter_kick_bias` | the jitter bench's kick transient biases the dividers' and buffer's tails from a source at the bias cell's own vbn, read from the cell's operating point at the corner, in place of the bias cell, which made the 1.25 ps trapezoidal steps fail Newton and crawl; with four kicks the time advances agree within 0.4% with the cell and without it (note on the kick deck's pace) |
| `signoff_cpu` | 362.1 CPU minutes summed over benches, corners and planted faults in the CI run of cba0c5b on eight cores with four benches at a time (328.0 in the benches, 34.1 in the faults), 182.1 over the 180; the user time of the whole .ci/run was 364.8 minutes in 104.0 wall minutes. That machine took 1.45 to 2.22 times the CPU time of the CI run of 5d49a09 for each bench and fault on the same circuits. The run of 5d49a09 summed 194.7 on eight cores with four benches at a time (172.1 in the benches, 22.6 in the faults), 14.7 over the 180; the user time of the whole .ci/run was 194.6 minutes in 56.3 wall minutes. The CI run of b847fec, with every bench at once, summed 211.8 (188.0 and 23.8). Against the sign-off run of 22e2888 the loop bench fell from 53.0 to 42.9, the drift bench from 41.6 to 35.2 and the vco bench from 15.4 to 11.6, with the vco sweep's windows opened 1 ns after each ramp, the tuning grid's shorter segments and fewer processes at once; the pump bench (27.4 with its ten samples), the loop bench and the whole bench (26.1) are the largest parts left (note on the sign-off's CPU time) |

## Ports

### Top level (lacus, `cells/lacus.spice`)

Clock generator top level: bias, oscillator, output buffer, divider, pfd, both pumps, filter and the vi window monitor. lacus_ctrl sits outside it and drives its control inputs.

| Port | Direction | Function |
|---|---|---|
| ref | in | 125 MHz reference, the same clock as lacus_ctrl's ref_clk. Drive ref as the loop bench does, from a 100 ps ramp through 50 ohm into 5 fF; with a sharper edge, such as a clkbuf_4's, the static phase error fails 40 ps at tt and ss |
| op, on | out | 4 GHz CML clock, true and complement, for 200 fF a side |
| div | out | 125 MHz divided clock, to lacus_ctrl's div_clk |
| lk_up, lk_dn | out | lock samples of the pfd's up and dn, to lacus_ctrl |
| q0, q1 | out | first and second TSPC stages, read by lacus_ctrl to decode a count |
| b0, b1, b2 | in | bank code from lacus_ctrl's band, b0 the least significant bit, a set bit adds capacitance |
| tp0, tp1, tp2, tp3 | in | trim code of the proportional pump from trim_p, tp0 the least significant bit |
| ti0, ti1, ti2, ti3 | in | trim code of the integral pump from trim_i, ti0 the least significant bit |
| fup, fdn | in | force the proportional pump up or down at a quarter of its current for the gain count (force_up, force_dn) |
| pfd_en | in | pfd enable, low holds both detector flip-flops in reset |
| preset_i | in | high presets vi to vcm |
| vi_low, vi_high | out | vi below the bottom or above the top of the monitor's window, asynchronous |
| gate | in | high holds the TSPC chain's 1 GHz clock low |
| rstb | in | reset of the TSPC chain, active low (div_rstb) |
| en | in | bias enable (bias_en), low turns both pump references and every tail off |
| vdd | supply | 1.8 V supply of every block, the varactor wells among them |
| vosc | supply | 0.90 V rail of the oscillator's tap feed |
| vss | ground | ground of both rails |

### lacus_ctrl

The calibration and lock logic drives the top level's control inputs. Its ports are taken from
`doc/logic.md`.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 125 MHz reference, clock of all logic |
| rst_n | in | 1 | asynchronous reset, active low |
| div_clk | in | 1 | divided clock (TSPC output div) |
| q1, q0 | in | 1 each | first two TSPC stages |
| lk_up, lk_dn | in | 1 each | lock samples of the pfd |
| vi_low, vi_high | in | 1 each | vi below the bottom or above the top of the window, from viwin, asynchronous |
| bias_en | out | 1 | bias enable |
| preset_i | out | 1 | vi preset to vcm |
| pfd_en | out | 1 | pfd enable |
| force_up, force_dn | out | 1 each | forcing of the proportional pump |
| gate | out | 1 | holds the TSPC clock low when 1 |
| div_rstb | out | 1 | TSPC chain and div_clk counter reset, active low |
| band | out | 3 | bank code |
| trim_p, trim_i | out | 4 each | pump trim codes, always equal |
| lock | out | 1 | loop locked |
| cal_fail | out | 1 | the target cannot be reached with vi inside the window |
| reg_sel, reg_we | in | 1 each | register access and write strobe |
| reg_addr | in | 2 | register address |
| reg_wdata | in | 16 | write data |
| reg_rdata | out | 16 | read data |

### Leaf blocks

#### vco_core (`cells/vco_core.spice`)

Tail-less nfet pair, 3-bit MIM bank with nfet switches, pfet_01v8_lvt varactors of both paths and the tap feed from vosc. It is the drawn block.

| Port | Direction | Function |
|---|---|---|
| tp, tn | inout | tank nodes, to the coil, the output buffer and the first divider stage |
| ct | inout | coil centre tap, fed from vosc through the feed resistor and read by the filter's level divider |
| vp | in | proportional control voltage on its own varactors, frequency falls as it rises |
| vi | in | integral control voltage on its own varactors, frequency falls as it rises |
| b0, b1, b2 | in | bank bits of one, two and four capacitor units a side |
| vosc | supply | 0.90 V rail of the tap feed |
| vdd | supply | n-wells of the varactors |
| vss | ground | pair sources, bank switches and fixed capacitors |

#### coil (`cells/coil.spice`)

Centre-tapped tank coil as a pi model, 1.07 nH a half with Q = 10 at 4 GHz. It is never drawn.

| Port | Direction | Function |
|---|---|---|
| tp, tn | inout | ends of the two halves, on the tank nodes |
| ct | inout | centre tap |
| vss | ground | return of the winding capacitance |

#### cml_div2 (`cells/cml_div2.spice`)

CML divide-by-two, clocked from the tank or the stage before through coupling capacitors.

| Port | Direction | Function |
|---|---|---|
| ckp, ckn | in | differential clock, AC-coupled to the switch gates |
| qp, qn | out | differential output at half the clock rate, about 1.0 V swing |
| vbn | in | tail bias from the bias cell |
| vdd | supply | 1.8 V supply |
| vss | ground | ground |

#### cml2cmos (`cells/cml2cmos.spice`)

Converter of the 1 GHz CML clock to rail-to-rail.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential CML input |
| out | out | rail-to-rail clock to the clock gate |
| vbn | in | tail bias from the bias cell |
| vdd | supply | 1.8 V supply |
| vss | ground | ground |

#### clock_gate (`cells/clock_gate.spice`)

Synchroniser and latch-based gate of the TSPC chain's 1 GHz clock.

| Port | Direction | Function |
|---|---|---|
| ck | in | 1 GHz clock from the converter |
| gate | in | high holds ckg low, asynchronous to ck and resolved over two cycles |
| ckg | out | gated clock to the first TSPC stage, never a cut pulse |
| vdd | supply | 1.8 V supply |
| vss | ground | ground |

#### tspc_div2 (`cells/tspc_div2.spice`)

TSPC divide-by-two on the rising edge, reset to 0. Three in a chain count down from 0.

| Port | Direction | Function |
|---|---|---|
| ck | in | clock, q toggles on each rising edge |
| q | out | output at half the clock rate, to the next stage and the logic |
| rstb | in | reset, active low, holds q at 0 (release it while ck is low) |
| vdd | supply | 1.8 V supply |
| vss | ground | ground |

#### pfd (`cells/pfd.spice`)

Tristate phase-frequency detector of kit flip-flops with an enable and two lock samplers.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference, its rising edge sets up |
| div | in | divided clock, its rising edge sets dn |
| en | in | enable, low holds both flip-flops and both samplers in reset |
| up, upb | out | up pulse and its complement, to the switch gates of both pumps |
| dn, dnb | out | dn pulse and its complement, to the switch gates of both pumps |
| lk_up, lk_dn | out | up and dn sampled 0.6 ns after each rises, high for a pulse longer than that, to the logic |
| vdd | supply | 1.8 V supply |
| vss | ground | ground |

#### opamp (`cells/opamp.spice`)

Complementary-input folded-cascode op-amp of the pumps' replica loops.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | non-inverting and inverting inputs, rail-to-rail common mode |
| out | out | output, the gate line of the pump's sources |
| vbn | in | bias from the pump's reference diode |
| vdd | supply | 1.8 V supply |
| vss | ground | ground |

#### cp (`cells/cp.spice`)

Replica-biased cascode charge pump with a geometric 4-bit trim, forcing at one quarter of its current, and op-amp sensing through a series resistor.

| Port | Direction | Function |
|---|---|---|
| up, upb | in | source switch and its complement, the source drives out while up is high |
| dn, dnb | in | sink switch and its complement, the sink draws from out while dn is high |
| out | out | pump output, vp or vi |
| force_up, force_dn | in | force out up or down at a quarter of the reference current, tied low in the integral pump |
| t0, t1, t2, t3 | in | trim code, t0 the least significant bit, steps of 1.076 times, code 9 gives the reference current |
| ibias | in | reference current from the bias cell, into the pump's diode |
| vdd | supply | 1.8 V supply |
| vss | ground | ground |

#### lf (`cells/lf.spice`)

Dual-path loop filter with Rp and Cp to vcm, Ci to vcm, vcm from an lvt pfet follower of the coil tap's level, and the vi preset.

| Port | Direction | Function |
|---|---|---|
| vp | inout | proportional node, Rp and Cp to vcm |
| vi | inout | integral node, Ci to vcm |
| vcm | out | common mode from the varactor replica, to the window monitor |
| vpre | in | preset level for vi, the monitor's search level |
| ct | in | coil tap level, divided to 0.88 for the replica's gate |
| preset_i | in | high connects vi to vpre |
| vdd | supply | 1.8 V supply |
| vss | ground | ground |

#### bias (`cells/bias.spice`)

Constant-gm bias on an n-diffusion and isolated p-well resistor pair with start-up, vbn, and both pumps' references.

| Port | Direction | Function |
|---|---|---|
| en | in | enable, low turns both references and vbn off |
| ibias_p | out | reference current of the proportional pump, 67 uA at tt, from vz over an xhigh_po string beside Rp |
| ibias_i | out | reference current of the integral pump, 67 uA, from the constant-gm current |
| vbn | out | gate voltage of the 20 uA reference diode that every tail mirrors |
| vdd | supply | 1.8 V supply |
| vss | ground | ground |

#### viwin (`cells/viwin.spice`)

Window monitor of vi: two comparators with hysteresis, thresholds from an xhigh_po string from vdd through vcm to vss, and the search level from a tap of the same string through a unity-gain buffer.

| Port | Direction | Function |
|---|---|---|
| vi | in | integral control voltage |
| vi_low | out | high while vi is below the window's bottom, at 0.80 vcm |
| vi_high | out | high while vi is above the window's top, at vcm + 0.5 (vdd - vcm) |
| vpre | out | search level for the vi preset, vcm + (vdd - vcm)/8 from the threshold string through a unity-gain buffer, held at vcm while en is low |
| vcm | in | common mode of the filter, the middle of the threshold string |
| vbn | in | tail bias from the bias cell |
| en | in | bias_en; while it is low both outputs are held low and vpre is tied to vcm |
| vdd | supply | 1.8 V supply, top of the threshold string |
| vss | ground | ground |

#### outbuf (`cells/outbuf.spice`)

CML output buffer into 200 fF a side, AC-coupled to the tank.

| Port | Direction | Function |
|---|---|---|
| ip, in | in | tank nodes, through coupling capacitors |
| op, on | out | forwarded 4 GHz clock, true and complement |
| vbn | in | tail bias from the bias cell |
| vdd | supply | 1.8 V supply |
| vss | ground | ground |

## Registers

lacus_ctrl's registers are reached through reg_sel, reg_we, reg_addr, reg_wdata and reg_rdata on
ref_clk. The tables are taken from the register tables of `doc/logic.md`, which also gives the
access timing.

| Address | Name | Access | Reset value |
|---|---|---|---|
| 0 | CONTROL | read and write | 0x0000 |
| 1 | STATUS | read only, writes are ignored | 0x0120 |
| 2 | TABLE_INDEX | read and write | 0x0000 |
| 3 | TABLE_DATA | read and write | default threshold at TABLE_INDEX |

| Register | Bits | Field | Meaning |
|---|---|---|---|
| CONTROL | 0 | restart | writing 1 restarts calibration from START with trim 9 and clears cal_fail and window, reads 0 |
| CONTROL | 1 | band_ovr_en | band follows band_ovr and the band search is skipped |
| CONTROL | 4:2 | band_ovr | band code of the override |
| CONTROL | 5 | trim_ovr_en | both trims follow trim_ovr and the gain count is skipped |
| CONTROL | 9:6 | trim_ovr | trim code of the override |
| CONTROL | 10 | skip_cal | with both overrides, START ends at once and the loop closes. Write skip_cal no sooner than 200 reference periods after reset, the START wait in which the bias, vcm and the vi preset settle; written at once, the loop closes before the divider runs and calibration ends in cal_fail |
| STATUS | 0 | lock | lock output |
| STATUS | 1 | cal_fail | cal_fail output |
| STATUS | 4:2 | band | band output |
| STATUS | 8:5 | trim | trim output |
| STATUS | 12:9 | state | state code of the sequencer |
| STATUS | 13 | window | vi left the window after lock, held until reset or restart |
| TABLE_INDEX | 3:0 | index | entry reached through TABLE_DATA |
| TABLE_DATA | 7:0 | threshold | trim threshold T[index] |

## Plots

Each plot's title names its corner, its netlist and the run that made its record.

![Tuning curves of every band at tt, against vi with vp at vcm and against vp with vi at vcm. The shaded span is the vi monitor's window.](plots/tuning_tt.png)

Figure 1. Tuning curves of every band at tt, against vi with vp at vcm and against vp with vi at vcm. The shaded span is the vi monitor's window.

![Lock of the whole transistor loop with the extracted core at tt after a phase step, with the bench's lock rule and the means of vp and vi.](plots/lock_tt.png)

Figure 2. Lock of the whole transistor loop with the extracted core at tt after a phase step, with the bench's lock rule and the means of vp and vi.

![Lock of the settling run with lacus_ctrl at tt after a phase step, with the logic's lock flag and the means of vp and vi.](plots/lock_hybrid_tt.png)

Figure 3. Lock of the settling run with lacus_ctrl at tt after a phase step, with the logic's lock flag and the means of vp and vi.

![Phase-step response of the loop model against the whole transistor loop at tt, and their difference as a share of the step.](plots/model_step_tt.png)

Figure 4. Phase-step response of the loop model against the whole transistor loop at tt, and their difference as a share of the step.

![Layout of the oscillator core (vco_core), with its parts labelled.](plots/vco_core_layout.png)

Figure 5. Layout of the oscillator core (vco_core), with its parts labelled.

![Output phase noise at ss by source and in total from 10 kHz to 62.5 MHz, an estimate from .noise, the oscillator's impulse sensitivity and the loop model's transfers.](plots/phase_noise_ss.png)

Figure 6. Output phase noise at ss by source and in total from 10 kHz to 62.5 MHz, an estimate from .noise, the oscillator's impulse sensitivity and the loop model's transfers.
