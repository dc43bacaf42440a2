# Loop model

The loop model is the Python package `lacus.model`. Its linear part gives the closed-loop bandwidth and phase margin of the sampled loop after trim, and its large-signal part steps the loop and the calibration logic one reference period at a time for the lock time and the temperature ramp. Every parameter comes from ngspice measurements of the blocks, gathered in one `Blocks` set for each corner and temperature.

## Parameters

The model bench measures every parameter on the transistor cells at the corner's process, supply and temperature. `Blocks.to_json()` and `Blocks.from_json()` carry a set as JSON, and a missing, unknown or garbled key stops the model. Only the two re-entry trips may be left out, and they then equal the exit trips. A key that begins with an underscore may name the generator of the file.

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
| vi_low, vi_high | V | the window monitor's exit trips: the falling trip of the bottom comparator and the rising trip of the top one |
| vi_low_release, vi_high_release | V | the monitor's re-entry trips, the rising trip of the bottom comparator and the falling trip of the top one (optional) |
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

`calibrate()` makes the decisions of the logic with unquantised counts: the binary band search with vi at the search level (the Blocks' vi_search, the window monitor's buffered tap, or vcm for a set measured while the preset was vcm), the nearer band of the bracket, and the gain count with the proportional pump forced up and down. A search that ends in band 0 or 7 keeps that band, and there is no end-band count. The band's count tells on which side of the window the target lies. A band at or above the target needs vi to rise (toward vi_high), and one below it needs vi to fall (toward vi_low). A band that does not reach the target with vi at that end of the window steps one band toward the target, as the monitor then trips before lock, and cal_fail is set where no band is left or the stepped band does not reach the target from the other end either. The result names the searched band, whether it stepped, and the final band. `after_trim()` reads each target in the final band at the vi that gives the target, and a vi outside the window fails rather than giving a figure. The forced points solve vp = vcm ± I_force(vp)·Rp. The count difference D = N_dn − N_up picks the trim code from the threshold table, and the code is the number of thresholds T[1..15] above D.

The default table centres the trimmed bandwidth on 3.0 MHz at 4.00 GHz with the tt parameters. This lies above the geometric centre of the 2 to 4 MHz window (2.83 MHz), because Ki at the bottom of the lock window takes more off the bandwidth than its top adds. The count difference D scales with the pump current, and so does the loop gain, so code k gives 3.0 MHz at D_k = g_k · D_tt, where g_k is the pump scale at which that code reaches 3.0 MHz. Each threshold is the geometric mean of its neighbours' centres:

    T[k] = √(D_(k−1) · D_k),   k = 1 to 15

You regenerate `rtl/lacus_trim_table.svh` from the tt parameter set with

    python3 -m lacus.model --trim-table

and the file names that set in its first line. For the loop of the loop budget (Kp 300 MHz/V, Ip 67 µA, Rp 20 kΩ, forcing at one eighth, GAIN_WINDOW = 256) centred on its own bandwidth, the same rule gives D_nom = Kp · 2 (Ip/8) Rp / 4 · GAIN_WINDOW · 8 ns = 51.5 counts and T[k] = D_nom · 1.076^(TRIM_MID − k + 0.5), which the tests use as a known table.

You can see the codes that a measured set takes at 3.90, 4.00 and 4.10 GHz with `python3 -m lacus.model --blocks tests/cases/blocks_tt.json`, and how far a die with 0.6 or 1.6 times its gain is trimmed with `trim_spread` on the same set.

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
| vi preset | preset_i holds vi at vcm |
| Window monitor | vi_low rises when vi falls below the exit trip vi_low and falls when vi passes vi_low_release again; vi_high mirrors it at the top. Both are judged at every sub-step and reported at the end of the period |

A count therefore reads 8·n_div − (4·div + 2·q1 + q0) 1 GHz edges, the decode that the logic uses. `Loop.set_state(vp, vi, phase_error_s, band)` starts the loop in tracking with the divider edge at a given phase error from the next reference edge, which is how you compare the model with a transistor run. A negative error places that edge before the first period, with the charge of its dn pulse added, so the first sample then reports the divider edge after it.

`Controller` mirrors lacus_ctrl period by period: the start-up wait, the band search, the gain count, loop closure, the lock detector and the window monitor's rules. The lock samples and both window comparators pass through two synchroniser stages, and each count is read one period after its drain. The monitor's rules depend on lock:

| State of the loop | Counted sample | After WINDOW_BAD in a row |
|---|---|---|
| TRACK, lock not yet asserted | vi outside the window toward the target, first time, with a band beyond | the band steps one toward the target, the side that counts swaps, and the loop closes again with vi where it is |
| TRACK, lock not yet asserted | vi outside the window toward the target in an end band, after the step, or with a band override | cal_fail, the loop opens (pfd_en low, vi preset) and the state is FAIL until a restart |
| TRACK, locked | vi outside the window at either end | the window flag is set, lock drops and calibration runs again |

The count starts again when lock asserts. The window flag stays set until a restart. With a band override there is no count to tell the target's side, so an exit at either end counts before lock, as in the logic.

`cold_start(blocks, seed)` runs both from reset and returns the lock time, band, trim, cal_fail, the window flag and the path, which lists the states in the order entered with the cycle at which each was entered. The lock time is None when lock does not assert within the run, and you must treat that as a failure.

## Temperature

The model bench measures the blocks at its corner's own temperature only, so that the Cp fault reruns a short bench. The drift bench measures them at −40, 27 and 125 °C at the corner's process and supply and calls the functions below.

`interpolate_blocks()` gives the Blocks at any temperature by linear interpolation between the measured sets, window trips included. A re-entry trip that only one of the two sets holds is blended against the other's exit trip. `Loop.set_blocks()` swaps the set in a running loop and keeps vp and vi where they sit against vcm, as Cp and Ci hold their charge against a moving vcm.

`drift(blocks_cold, blocks_hot)` trims at one end of the range and evaluates at the other, both ways. Each case keeps the band and trim of the calibrating end and takes the pump gain at 0.92 and 1.08 times its trimmed value (the trim's error of ±8%), with vi at both ends of the evaluated window and where the band reaches the target. A target that fails calibration at the trimming end, or whose band does not reach it inside the evaluated window, is counted in targets_missed, and its window ends are still read when it has a band. The result names the case where each worst figure was read. The lock window is the span between the monitor's exit trips (`lock_window()`).

`temperature_ramp(blocks_by_temp, start)` calibrates at one end, waits 300 cycles after lock and then moves the locked loop to the other end and back. The temperature moves in steps that shift the frequency by at most 2 MHz at the held vp and vi, each held for 150 reference cycles. A 2 MHz step moves the divider edge by about Δf / (Kp Ip Rp f_ref) = 40 ps through the proportional path before the integral path takes it out, far below the 0.26 ns that the lock samplers flag. The compressed ramp therefore tracks as a die that warms over milliseconds would, without a false loss of lock. The ramp holds when, from lock on, lock never drops, the pumps' up and down currents at vp and vi agree within 5% and vi stays between the interpolated exit trips at every cycle. The window margins are the closest approach of vi to each trip over the same cycles, negative when it crossed.

`lock_drift(blocks_by_temp, targets)` runs the ramp from −40 °C and from 125 °C at each target and holds only when every run holds. Its window margins are the smallest over the runs, and NaN when a run never locked. `largest_residual_target(blocks)` gives the target from 3.90 to 4.10 GHz in 10 MHz steps whose band lies furthest from it at vi = vcm after the search, which is the target that sends vi furthest.

`calibration_misses(blocks_by_temp)` runs the Controller from reset at each target from 3.90 to 4.10 GHz in 10 MHz steps, and in 2 MHz steps within 20 MHz of each band boundary (midway between neighbouring bands at the count point), at each temperature's Blocks and at the target's own reference rate. A target is a miss when it ends in cal_fail, does not lock within 4000 cycles, or within 300 cycles after lock drops lock, trips the monitor or leaves vi outside the window. The Controller's own decisions are used rather than `calibrate()`, because they include vi's overshoot during acquisition, and a cold start costs about 0.2 s.

`lock_paths(blocks)` runs the cold start at 3.90 and 4.10 GHz, the targets that take the slowest and the fastest bands, and returns each lock time with its band and path. The worst lock time is infinite when a run does not lock. With search_off the search ends one band away from the target, as a count error could leave it, so the run takes the one-band step where that band cannot reach the target inside the window. The model bench reads the lock time on both paths at 3.90, 4.00 and 4.10 GHz.

## Functions and figures

| Call | Returns |
|---|---|
| `after_trim(blocks)` | bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg over 3.90, 4.00 and 4.10 GHz |
| `cold_start(blocks, seed)` | lock_time_us, band, trim, cal_fail, window, path |
| `drift(blocks_cold, blocks_hot)` | bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg, targets_missed, the worst case of each |
| `temperature_ramp(blocks_by_temp, start)` | held, worst_phase_error_ps, worst_mismatch_pct, window_low_margin_v, window_high_margin_v |
| `lock_drift(blocks_by_temp, targets)` | held, window_low_margin_v, window_high_margin_v and every run |
| `largest_residual_target(blocks)` | the target from 3.90 to 4.10 GHz furthest from its band at vcm |
| `calibration_misses(blocks_by_temp)` | count and the list of misses with their reasons |
| `lock_paths(blocks)` | lock_time_max_us, and lock time, band and path at 3.90 and 4.10 GHz |
| `trim_spread(blocks)` | bandwidth and trim error over 20 window phases at 0.6, 1 and 1.6 times the gain |
| `margin_sweep(blocks)` | bandwidth and phase margin after trim with Ki at 0.5, 1 and 2 times and the gain at ±15% |
| `small_signal(blocks, band, trim, vp, vi)` | bandwidth_hz, crossover_hz, phase_margin_deg at one operating point |
| `step_response(blocks, band, trim, vp, vi, phase_error_s, cycles)` | phase error at each reference edge after a step, from the linear part |
| `centred_trim_table(blocks)` | thresholds T[0..15] centred on 3.0 MHz at 4.00 GHz |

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

The pfd charge is treated as an impulse in the linear part, which holds while the phase error is small against the period. The vcm node is ideal within a temperature, the preset switch sets vi at once, and the window comparators have no delay. The tuning curves beyond the measured points are an extrapolation, which matters only while vp swings far from vcm during acquisition. For small steps the large-signal loop follows the linear part within 2% of the step (`Loop` against `step_response` on `nominal_blocks()`, 300 ps at 4.0 GHz in band 4).
