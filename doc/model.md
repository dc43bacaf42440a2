# Loop model

The loop model is the Python package `lacus.model`. Its linear part gives the closed-loop bandwidth and phase margin of the sampled loop after trim, and its large-signal part steps the loop and the calibration logic one reference period at a time for the lock time and the temperature ramp. Every parameter comes from ngspice measurements of the blocks, gathered in one `Blocks` set for each corner and temperature.

## Parameters

The model bench measures every parameter on the transistor cells at the corner's process, supply and temperature. `Blocks.to_json()` and `Blocks.from_json()` carry a set as JSON, and a missing, unknown or garbled key stops the model. A key that begins with an underscore may name the generator of the file.

| Field | Unit | Measured on |
|---|---|---|
| vcm | V | the filter with its replica, settled |
| rp | Ω | the filter's kit resistor |
| cp, ci | F | the whole vp and vi node capacitance with the oscillator running (filter capacitor, both pump outputs, varactors, wiring) |
| tune_vp, f_vp | V, Hz | the oscillator with its loads, each band, vp swept with vi at vcm |
| tune_vi, f_vi | V, Hz | the same, vi swept with vp at vcm |
| ip_up, ip_dn, ii_up, ii_dn | A | each pump at codes 0 to 15 with its output at vcm, up sourcing and down sinking |
| iv_volts and the four compliance curves | V, A | each pump at TRIM_MID across its output voltage |
| force_up, force_dn | A | the proportional pump's forcing at TRIM_MID, output at vcm |
| vi_low, vi_high | V | the filter's end-of-range presets |
| pulse_gain_p, pulse_gain_i | | the pfd and each pump on the filter, charge in one cycle over DC current times skew, mean over skews of 100 to 340 ps of both signs |

## Oscillator

Each band has two measured tuning curves, one against vp with vi at vcm and one against vi with vp at vcm. Because the two varactors add as capacitance, the model interpolates 1/f² rather than f and combines the curves as

    1/f² = 1/f_vp(vp)² + 1/f_vi(vi)² − 1/f_c²

where 1/f_c² is the mean of both curves at vcm. The interpolation is a monotone cubic through the measured points, continued along its end slopes for one measured span beyond them and held level further out, as a varactor's capacitance levels off. The gains follow from the same curves:

    Kp = |df/dvp| = f³/2 · |d(1/f_vp²)/dvp|,   Ki = |df/dvi| = f³/2 · |d(1/f_vi²)/dvi|

Frequency falls as vp or vi rises, and the pumps are crossed, so a pfd up pulse sinks current from both control nodes.

## Pumps and filter

The pump current at trim code k and output voltage v is the measured current at vcm scaled by the compliance curve at TRIM_MID:

    I(k, v) = I(k, vcm) · I_mid(v) / I_mid(vcm)

Outside the compliance sweep the up current falls linearly to zero at vdd and the down current to zero at 0 V. A short pump pulse carries more charge than its DC current times the pulse width, because the pfd widens the pulse and a short pulse of a switched source carries more than its DC current. The closed loop therefore multiplies each pump's current by its pulse gain, while the forcing of the gain count, which is DC, keeps its measured current. The proportional node is Rp with Cp across it to vcm, and the integral node is Ci returned to vcm. Cp and Ci stand for the whole capacitance of each node, because the pump outputs and the varactors add to the filter's capacitors and vcm is a quiet node, so the vp pole sits at 1/(2π Rp Cp) with every load on vp counted. The gain count's forcing current is a fixed share of the trimmed proportional current and follows the same compliance curve.

## Linear part

A tristate pfd puts the charge I·e on the filter once a reference period T, where e is the divider edge less the reference edge. The divider edge then moves by h(kT)·e after k periods, with

    h(t) = Gp (1 − exp(−t / (Rp Cp))) + Gi t,   Gp = Kp gp Ip Rp / (N f_ref),   Gi = Ki gi Ii / (N f_ref Ci)

where gp and gi are the pulse gains.

Sampling h at every later reference edge gives the open loop

    L(z) = Gp [z⁻¹/(1 − z⁻¹) − a z⁻¹/(1 − a z⁻¹)] + Gi T z⁻¹/(1 − z⁻¹)²,   a = exp(−T / (Rp Cp))

which already holds the sampling delay. The model evaluates L on the unit circle from 1 kHz to half the reference frequency. The crossover is the first frequency where |L| falls to 1, the phase margin is 180° plus the phase of L there, and the bandwidth is the first frequency where |L/(1 + L)| falls to 1/√2. The bandwidth is the closed-loop −3 dB point, which lies 1.3 to 1.7 times above the crossover in this loop as the vp pole moves down, so the two are never interchangeable.

Kp, Ki and the pump currents are taken at the operating point, with vp at vcm and vi where the chosen band reaches the target.

## Calibration and trim

`calibrate()` makes the decisions of the logic with unquantised counts: the binary band search with vi at vcm, the nearer band of the bracket, the end-band count with vi preset at vi_low or vi_high, and the gain count with the proportional pump forced up and down. The forced points solve vp = vcm ± I_force(vp)·Rp. The count difference D = N_dn − N_up picks the trim code from the threshold table, and the code is the number of thresholds T[1..15] above D.

The default table centres the trimmed bandwidth on 2.83 MHz, the geometric centre of the 2 to 4 MHz window, at 4.00 GHz with the tt parameters. The count difference D scales with the pump current, and so does the loop gain, so code k gives 2.83 MHz at D_k = g_k · D_tt, where g_k is the pump scale at which that code reaches 2.83 MHz. Each threshold is the geometric mean of its neighbours' centres:

    T[k] = √(D_(k−1) · D_k),   k = 1 to 15

You regenerate `rtl/lacus_trim_table.svh` from the tt parameter set with

    python3 -m lacus.model --trim-table

and the file names that set in its first line. For the loop of the loop budget (Kp 300 MHz/V, Ip 67 µA, Rp 20 kΩ, forcing at one eighth, GAIN_WINDOW = 256) centred on its own bandwidth, the same rule gives D_nom = Kp · 2 (Ip/8) Rp / 4 · GAIN_WINDOW · 8 ns = 51.5 counts and T[k] = D_nom · 1.076^(TRIM_MID − k + 0.5), which the tests use as a known table.

The tt set of the model bench gives thresholds of 61 down to 22 counts, and its own die takes code 3 or 4 at 3.90, 4.00 and 4.10 GHz (`python3 -m lacus.model --blocks tests/cases/blocks_tt.json`). A die with 1.6 times the tt gain therefore runs out of codes at code 0 and lands 27% above the centre (`trim_spread` on the same set), while 0.6 times the gain is trimmed within 3%.

The constants of the calibration are read from `rtl/lacus_pkg.sv`, so the model and the logic share them. A missing package or constant stops the model.

## Large-signal loop

`Loop.step(controls)` advances one reference period from its reference edge. The controls take effect just after that edge, so the pfd sees the edge with the enable of the period before. Within the period the model integrates the tank phase with trapezoidal sub-steps of 50 ps while a pump is on and 1 ns otherwise, steps vp exactly across Rp and Cp, and adds the integral pump's charge to Ci.

| Part | Model |
|---|---|
| CML dividers | a 1 GHz rising edge every four tank cycles, with a seeded random start phase |
| TSPC chain | a 3-bit down counter on the gated 1 GHz clock, reset to 0 by div_rstb; div rises on edges 1, 9, 17 |
| Clock gate | gate reaches the TSPC clock 3 ns after the reference edge |
| pfd | up on the reference edge, dn on the div edge, both cleared 0.34 ns after the later one |
| Lock samplers | lk_up holds up 0.6 ns after it rises, lk_dn holds dn 0.6 ns after it rises |
| Presets | preset_i holds vi at vcm, preset_lo at vi_low and preset_hi at vi_high |

A count therefore reads 8·n_div − (4·div + 2·q1 + q0) 1 GHz edges, the decode that the logic uses. `Loop.set_state(vp, vi, phase_error_s, band)` starts the loop in tracking with the divider edge at a given phase error from the next reference edge, which is how you compare the model with a transistor run. A negative error places that edge before the first period, with the charge of its dn pulse added, so the first sample then reports the divider edge after it.

`Controller` mirrors lacus_ctrl period by period: the start-up wait, the band search, the end-band count, the gain count, loop closure and the lock detector, with two synchroniser stages on the lock samples and one read period after each count's drain. `cold_start(blocks, seed)` runs both from reset and returns the lock time, band, trim and cal_fail. The lock time is None when lock does not assert within the run, and you must treat that as a failure.

## Temperature

The model bench measures the blocks at its corner's own temperature only, so that the Cp fault reruns a short bench. No bench calls `drift()` or `temperature_ramp()` at present. The specification's drift rows read a drift bench of their own, which is not built yet and stands in `signoff/pending`.

`interpolate_blocks()` gives the Blocks at any temperature by linear interpolation between the measured sets. `Loop.set_blocks()` swaps the set in a running loop and keeps vp and vi where they sit against vcm, as Cp and Ci hold their charge against a moving vcm.

`drift(blocks_cold, blocks_hot)` trims at one end of the range and evaluates at the other, both ways. Each case keeps the band and trim of the calibrating end and takes the gain at 0.92, 1 and 1.08 times its trimmed value, with vi at the target and at both ends of the lock window. The lock window is the part of the measured vi points where the integral pump's up and down currents agree within 5%.

`temperature_ramp(blocks_by_temp, start)` calibrates at one end, waits 300 cycles after lock and then moves the locked loop to the other end and back. The temperature moves in steps that shift the frequency by at most 2 MHz at the held vp and vi, each held for 150 reference cycles. A 2 MHz step moves the divider edge by about Δf / (Kp Ip Rp f_ref) = 40 ps through the proportional path before the integral path takes it out, far below the 0.26 ns that the lock samplers flag. The compressed ramp therefore tracks as a die that warms over milliseconds would, without a false loss of lock. The ramp holds when lock never drops and the pumps' up and down currents at vp and vi agree within 5% at every cycle.

## Functions and figures

| Call | Returns |
|---|---|
| `after_trim(blocks)` | bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg over 3.90, 4.00 and 4.10 GHz |
| `cold_start(blocks, seed)` | lock_time_us, band, trim, cal_fail |
| `drift(blocks_cold, blocks_hot)` | drift_bandwidth_min_mhz, drift_bandwidth_max_mhz, drift_phase_margin_deg |
| `temperature_ramp(blocks_by_temp, start)` | held, worst_phase_error_ps, worst_mismatch_pct |
| `trim_spread(blocks)` | bandwidth and trim error over 20 window phases at 0.6, 1 and 1.6 times the gain |
| `margin_sweep(blocks)` | bandwidth and phase margin after trim with Ki at 0.5, 1 and 2 times and the gain at ±15% |
| `small_signal(blocks, band, trim, vp, vi)` | bandwidth_hz, crossover_hz, phase_margin_deg at one operating point |
| `step_response(blocks, band, trim, vp, vi, phase_error_s, cycles)` | phase error at each reference edge after a step, from the linear part |
| `centred_trim_table(blocks)` | thresholds T[0..15] centred on 2.83 MHz at 4.00 GHz |

For a quick look at a measured set, run `python3 -m lacus.model --blocks tests/cases/blocks_tt.json`.

## Nominal loop

`nominal_blocks()` is a synthetic set built from the loop budget: Kp 300 MHz/V and Ki 150 MHz/V at vcm = 0.9 V, 67 µA at code 9, bands 80 MHz apart from 4.30 GHz, pumps balanced from 0.3 to 1.5 V, and a pulse gain of 1. It is not a measurement, and the tests use it as a known loop. The figures below take the nominal thresholds 96, 89, 83, 77, 72, 66, 62, 57, 53, 50, 46, 43, 40, 37 and 34 for k = 1 to 15.

| Figure | Value | Run |
|---|---|---|
| Closed-loop bandwidth at 3.90 to 4.10 GHz | 2.61 to 2.72 MHz | `python3 -m lacus.model --nominal` |
| Phase margin | 73.5° | same |
| Trim code at every target | 9 | same |
| Lock time, seeds 0 to 5, STARTUP_CYCLES = 250 | 8.62 to 8.70 µs | `cold_start(nominal_blocks(), seed)` |
| Trim error with quantisation, gains 0.6 to 1.6 | within 6.9% | `trim_spread(nominal_blocks())` |
| Ki from 0.5 to 2 times, gain ±15% | 2.03 to 3.54 MHz, at least 63.1° | `margin_sweep(nominal_blocks())` |

The loop budget's 2.8 MHz and 71° come from the continuous loop with a half-period delay. The sampled loop with the same values gives 2.68 MHz and 73.6°, because the pole of Rp and Cp at 20 MHz costs less phase once the pfd's sampling is treated exactly.

## Limits of the model

The pfd charge is treated as an impulse in the linear part, which holds while the phase error is small against the period. The vcm node is ideal within a temperature, and the preset switches set vi at once. The tuning curves beyond the measured points are an extrapolation, which matters only while vp swings far from vcm during acquisition. For small steps the large-signal loop follows the linear part within 2% of the step (`Loop` against `step_response` on `nominal_blocks()`, 300 ps at 4.0 GHz in band 4).
