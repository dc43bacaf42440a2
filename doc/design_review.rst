Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases by hand at the worst corner and reported only
faults they could show. A second reading of the plan added cases 9 to 14. Cases 15 to 18 were found
later in simulation and changed the plan, so they are entered here the same way. Cases 19 to 25 come
from a review of the first locked loop, read from its netlists, benches and sign-off report with the
pump, bias and resistors re-simulated over temperature. Cases 26 and 27 were found while the model
and the logic were built. Cases 28 and 29 were raised by the first review for the drawn core and are
settled on its extracted netlist, where case 30 was found. Cases 31 to 35 come from the review of
the calibrated loop and the drawn core, and cases 36 to 39 from a second reading of the fixes it
proposed, which changed them before they were built. Cases 40 and 41 are two more cases of the
review of the calibrated loop, taken after the others. Each of these gives the review's own label
(R18 to R28) in its first line. Case 42 was found when the logic first went through the stock flow.
Cases 43 to 47 come from the review of the ratio bias, the window monitor and the drift bench, with
runs at operating points that no bench used (R30 to R34, R36 and R37).
The table gives each failing
case, its severity, the fix taken and the test or run that covers it. Where no test covers a case yet,
the entry says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Varactors with source, drain and n-well on the control node accumulate above the well and invert
       far below it. The capacitance minimum falls inside the 0.3 to 1.5 V window, so below it the
       frequency rises with the control voltage and the loop's sign reverses.
     - high
     - N-wells on vdd, source and drain on vp or vi, gates on the tank. The device moves only between
       depletion and inversion, so the frequency falls monotonically as vp or vi rises.
     - ``vco`` bench, rail-to-rail sweep of vp and vi in every band at tt, ss and ff (``slope_sign``).
   * - 2
     - The bandwidth limit applies to the closed-loop -3 dB point. With a 3.0 MHz crossover that point
       lies at 4.6 MHz, above the 4 MHz limit at every corner.
     - high
     - Ip = 67 uA and Ii = 10 uA at the nominal trim code, with Rp, Cp and Ci kept. The crossover is
       2.0 MHz and the -3 dB point 2.8 MHz. Case 18 later raised Ii to 67 uA and Ci to 10.7 pF, which
       keeps Ii/Ci.
     - ``model`` bench at tt, ss and ff (``bandwidth_min_mhz``, ``bandwidth_max_mhz``, the -3 dB
       point), and the model's pytest on a first-order loop, whose -3 dB point equals its crossover,
       and a second-order loop of known phase margin.
   * - 3
     - A count of divided cycles resolves 31 MHz in a 128-cycle window, the forced swing at ss left the
       pump's compliance, and a binary trim steps by 10 to 13 % near the codes ss needs.
     - high
     - The TSPC chain is gated and read with the divided count, forcing is at one eighth of the nominal
       current, and the trim is geometric at 1.076 per code.
     - The trim steps are measured by the ``pump`` bench. The gain count runs in lacus_ctrl and in the
       model, whose ``trim_spread`` sweeps 20 window phases at 0.6 and 1.6 times the gain; the logic
       bench checks the RTL's trim against the model's in every case.
   * - 4
     - A frequency-count lock detector reads 31 or 32 on a loop that slips cycles with vi on a rail, so
       lock never drops.
     - high
     - Phase-based detection from two kit flip-flops in the pfd that sample up and dn.
     - pfd bench (``benches/pfd.py``), and the logic bench's cases of a loop held 60 MHz off, a 2 ns
       phase step after lock and normal lock; the settling run's ``hybrid_lock_flag``.
   * - 5
     - With coarse counts a three-step search can end more than vi can reach from mid-range, and band 0
       is never counted, so cal_fail is decided wrongly at the ends.
     - high
     - Counts at 1 GHz resolution, a fourth count keeping the nearer band, and one more count with vi
       preset to the end of its range when the search ends at band 0 or 7.
     - Logic bench cases with no band bracketing the target (too slow and too fast) and with the
       target within one count of a band boundary. The cases just inside and outside band 0 and 7 and
       the ss case with the MIM high are not run yet.
   * - 6
     - A single-type op-amp input pair is cut off at some vi in the window, so the integral pump's up and
       down currents part and the static phase error exceeds 40 ps.
     - medium
     - Complementary input pairs covering 0.3 to 1.5 V at every corner.
     - ``pump`` bench at tt, ss and ff: up and down currents against the output from 0.3 to 1.5 V, and
       the static phase error at vi = 0.8, 1.2 and 1.5 V, which span the vi monitor's window at every
       corner and temperature (note on the static error read over the window).
   * - 7
     - At ff and 125 C the poly resistor is 0.68 of typical, and with Ki at twice its average the phase
       margin fell to 52.8 degrees.
     - medium
     - The loop values of case 2 keep 55 degrees there.
     - Not covered yet. The model's ``margin_sweep`` exists, but no parameter set has been measured at
       the crossings.
   * - 8
     - The whole transistor loop at tt needs about 1.4 us of 4 GHz at 50 steps a cycle, 20 to 35 minutes,
       which does not fit beside the other runs.
     - medium
     - The whole run is its own bench with a 60-minute allowance, starts near lock from its own short
       settling run and saves few vectors. A 20 ns pilot measures the time per step (5.5 ms alone on one
       core, 11.9 ms on two cores shared with the other benches, 200 steps a nanosecond); from it the run
       was sized to stop once settled or after 125 reference cycles, for which the bench printed 19 and
       40 CPU minutes at those rates. The count, not CPU time, ends the run, so it covers the same span on
       any machine.
     - ``whole`` bench at tt, which prints ``step_ms`` and ``cpu_minutes``.
   * - 9
     - A divider edge that comes early resets the PFD before the sampling point 0.6 ns after the
       reference edge, so a loop with a 0.8 ns static error keeps lock asserted.
     - high
     - The pfd samples up after each reference edge and dn after each divider edge. The sample is taken
       about 0.6 ns after the output rises (1.0 ns after the input edge at tt), because 0.6 ns after the
       input edge a locked loop's output is still inside its reset pulse.
     - pfd bench with the divider 1 ns early and 1 ns late, and the logic bench's case of the divider
       1 ns early in lock (lock drops and calibration restarts).
   * - 10
     - Nothing idles the PFD during calibration, so the proportional pump drives vp toward a rail during
       the band search and swamps the forcing current of the gain count.
     - high
     - The pfd has an enable that holds up and dn low, driven by the logic and released at loop closure.
     - pfd bench (enable low holds both outputs low), and the gain count on the transistor top level at
       tt with lacus_ctrl through d_cosim (``benches/calibrate.py gain``, run once outside CI): with the
       pfd held idle by en the forced points sit at 1.344 and 0.908 V, the counts are 2026 and 2094
       against the model's 2022.2 and 2087.1, and the trim code is 11 as in the model.
   * - 11
     - Range and overlap measured with vp and vi swept from rail to rail include tuning that the locked
       loop cannot use, so they pass falsely.
     - high
     - Range and overlap are taken with vp at vcm and vi within 0.3 to 1.5 V. The rail-to-rail sweep
       serves only slope sign and stress.
     - ``vco`` bench (``fmin_ghz``, ``fmax_ghz``, ``overlap_pct``).
   * - 12
     - The TSPC bits and the divided count do not combine as a plain binary number, so a naive decode
       reads a gain-count difference of 38 for a true 26.
     - high
     - The TSPC stages' active edge, reset state and decoding are stated in the divider and checked
       against the transistor chain for eight consecutive input counts.
     - Divider bench (``benches/divider.py --count``), and the logic bench's case with the TSPC bits
       from the model at all eight phases of the divided clock.
   * - 13
     - The trim is set once at cold start, and warming from 27 to 125 C raises the loop gain about 1.5
       times, so the bandwidth leaves its limit while the loop stays locked.
     - medium
     - The pump current's slope is compensated in the bias and Kp's by vcm from a varactor replica
       (cases 19, 22 and 23).
     - ``model`` bench drift rows (see case 19).
   * - 14
     - The lock-time budget leaves out the analog start-up of bias, vcm and pumps, which no bench measures.
     - medium
     - The bias bench measures start-up at every corner. The sequencer's wait is to be set from the slowest
       result and included in the model's lock time.
     - Bias bench for start-up, the start-up deck of bias, vcm and vi together (case 25), and the
       model's ``lock_time_us``, which counts the sequencer's wait.
   * - 15
     - A pfet_01v8 varactor with its n-well on vdd inverts only when its gate falls about 0.85 V below the
       control node, so vp must pass 1.1 V before it tunes, and Kp at vcm is 64 MHz/V.
     - high
     - The varactors are pfet_01v8_lvt, the low-threshold flavour of the same thin-oxide device, which
       gives about 290 MHz/V at vcm. AC-coupled gates cannot help, because the gate to n-well pair must
       stay within 1.95 V. This departs from the device the specification names and is listed.
     - ``vco`` bench (``kp_mhz_per_v``, ``ki_mhz_per_v``) at tt, ss and ff.
   * - 16
     - At its voltage limit the tail-less pair clips each side near 0 V and rings about 1.25 V above the
       tap, because the varactors hold more charge near the bottom of the swing. The drain then sees
       2.20 V at ff, and a narrower pair does not start in band 7 at ss.
     - high
     - The tap is fed from the 0.90 V rail through a kit poly resistor decoupled by 3.6 pF of MIM, 22 ohm
       at ff since case 29 (18 ohm before).
       The drop grows with the pair's current, which is largest at ff, and it enters the oscillator
       analysis as part of the series drop of the tank's DC level.
     - ``vco`` bench (``vpeak_v``) at tt, ss and ff.
   * - 17
     - The divider and buffer take the tank through coupling capacitors onto gates biased high, so their
       gates follow the tank's tall upper swing to 2.1 to 2.25 V.
     - high
     - Smaller coupling capacitors against the gate capacitance pass about 0.75 of the swing onto gates
       biased at 0.48 vdd, and the latch loads hang from a lightly filtered node below vdd.
     - ``vco`` bench (``vpeak_v`` over the core and its loads) and the divider bench's stress run.
   * - 18
     - The whole transistor loop at tt settles to about +110 ps with div lagging, against +47 ps with the
       oscillator and divider as the fitted model, so the transistor oscillator adds an offset on vi.
     - high
     - The integral pump runs at 67 uA and Ci is 10.7 pF, which keeps Ii/Ci and the loop's dynamics and
       makes every charge error of the pump 6.7 times smaller in time. The oscillator's own current on vi
       is not explained yet.
     - ``whole`` bench at tt (``lock_error_ps``).
   * - 19
     - The constant-gm pump current on its flat xhigh_po resistor is 48, 67 and 87 uA at -40, 27 and
       125 C at tt, and Kp at vcm rises from 117 to 297 MHz/V between -40 and 125 C at ss. A loop trimmed
       at cold start and warmed in lock runs at three to four times its bandwidth.
     - high
     - The constant-gm core sits on an n-diffusion and isolated p-well resistor pair that rises with
       temperature, vcm follows a replica of the varactor, and Ci returns to vcm (cases 22 and 23). The
       pump reference now moves 4.7, 8.0 and 9.2% end to end at tt, ss and ff, and Kp at vcm 5 to 9%.
     - ``model`` bench drift rows (``drift_bandwidth_min_mhz``, ``drift_bandwidth_max_mhz``,
       ``drift_phase_margin_deg``), with every block parameter measured at -40 and 125 C; ``bias`` bench
       (``ibias_p_spread_pct``).
   * - 20
     - The tap feed sat in the vco parent and a synchroniser of about 40 transistors in the divider
       parent, so those devices had no bench or layout key of their own.
     - medium
     - Parents hold only leaf instances and wire estimates. The tap feed is inside vco_core, and the
       synchroniser and clock gate form the leaf clock_gate.
     - ``clock_gate`` bench at tt, ss and ff (cut pulses, shortest gated pulses, gate latency), and the
       leaf list of the sign-off configuration.
   * - 21
     - The TSPC output rises on input edges 1, 9 and 17, so a decode of 8 n_div + (8 - state) mod 8
       over-reads by 8 in 7 of 8 phases and sends the search a band low.
     - high
     - lacus_ctrl and the model decode edges = 8 n_div - (4 div + 2 q1 + q0), and a search count of 64
       cycles resolves 7.8 MHz at the oscillator.
     - Divider bench's eight-count check on transistors, and the logic bench's case that drives the RTL
       with TSPC bits from the model at all eight phases. On the whole transistor top level at tt
       (``benches/calibrate.py``, run once outside CI) the eight-count check decodes 0 to 9 single
       edges without error through all eight states, and the first band count through lacus_ctrl reads
       506 edges, equal to the gated edges in the waveform and to their decode (model 504.0).
   * - 22
     - The lvt varactor is steepest at 1.3 to 1.7 V, above the pumps' balanced range on a 1.71 V supply,
       so a vcm at the peak puts the gain count's forced points where the pump currents part.
     - high
     - vcm comes from an lvt pfet follower of the coil tap's level, about 0.3 V below the varactor's
       steepest point, at most 1.263 V (ss, -40 C). The forcing is one quarter of the trimmed current
       into Rp of 12.9 kohm (case 27), which keeps the forced points near 1.45 V or below.
     - ``pump`` bench at vcm and across the forced swing at 1.71 V from -40 to 125 C; the ``lf`` bench
       (vcm at -40, 27 and 125 C); the model reads the measured pump currents at the forced points.
   * - 23
     - With Ci to vss and a fixed preset, vi must travel about 0.23 V over temperature on top of the
       search's residual, leaves the pumps' balanced range and slips.
     - high
     - Ci returns to vcm and the preset sets vi to vcm, so vi rides on the replica's slope.
     - ``model`` bench ``drift_lock_held``: the locked large-signal loop along a ramp from -40 to 125 C
       and back, and from 125 C, with vp and vi held where the pumps' currents agree within 5%.
   * - 24
     - A drift allowance of 25% added to the trim error and Ki across the lock window spans more than the
       2 to 4 MHz window.
     - high
     - Trim error within 8% with quantisation, drift of Kp Ip Rp within 11% end to end at a fixed trim.
     - ``model`` bench drift rows, evaluated with the trim at both edges of its error and Ki at both ends
       of the lock window.
   * - 25
     - The vi preset shares Ci's charge with vcm, and a slow vcm buffer would still be recovering when
       the search counts.
     - medium
     - vcm is driven by the replica follower at low impedance and the preset closes from reset. The
       start-up deck shows vp as the slowest node, 1.41 us at ss and -40 C, because the idle
       proportional pump pushes it while its replica loop starts, so the sequencer waits 250 reference
       cycles (2.0 us). With the pump's op-amp sensing through its series resistor (case 27) vp settles
       in 1.04 us there.
     - ``bias_startup`` bench (``startup_ns``) at every corner, with ss at -40 and 125 C, and the
       model's ``lock_time_us``, which includes the wait.
   * - 26
     - With pfd_en raised one cycle after the divider's restart, the pfd missed the first reference edge
       and the released divider's first edge set dn for most of a period, so the loop slipped a cycle
       after closure.
     - medium
     - lacus_ctrl raises pfd_en in the restart cycle itself, so the first reference and divider edges
       pair up.
     - The logic bench's normal lock cases and the model's cold start.
   * - 27
     - The vp node holds 1.4 to 1.8 pF, not Cp's 0.40 pF, a pfd pulse delivers 1.27 times the DC current
       times the skew, and Ki at vcm is 250 MHz/V, so the phase margin fell to 50 to 54 degrees and the
       typical die trimmed to code 3 of 0 to 15.
     - high
     - Cp 0.10 pF (0.035 pF since case 30), the pump's op-amp senses its output through a series resistor, Rp 12.9 kohm with the
       forcing at one quarter, Ci 16.0 pF, and the model takes the node capacitances and pulse gains
       from its own decks.
     - ``model`` bench (``phase_margin_deg``, ``cp_pf``, ``pulse_gain_p``), and the model's
       ``trim_spread``.
   * - 28
     - At ss the highest frequency was 4.228 GHz against 4.10 GHz on the schematic, and the wiring of a
       drawn core was expected to lower it by 1.7 to 3%, below the range.
     - medium
     - The core is drawn and extracted, and every bench simulates the extracted netlist. The wiring
       lowered band 4 at tt by 4.8%, so the fixed MIM capacitors went from 0.71 to 0.57 pF a side, which
       leaves 145 MHz above 4.10 GHz at ss and 83 MHz below 3.90 GHz at ff in the sign-off run of
       b8f3ae2 (note on the range and stress of the extracted core).
     - ``vco`` bench (``fmin_ghz``, ``fmax_ghz``, ``overlap_pct``) at tt, ss and ff, and the ``core``
       bench of the drawn core's own configuration (``range_margin_mhz``), both on the extracted core.
   * - 29
     - The peak across a thin-oxide pair at ff was 1.924 V against 1.95 V on the schematic, and the
       extracted tank's swing could move either way.
     - medium
     - The extracted core, re-centred, peaked at 1.943 V at ff on the pair's drain. The tap feed went
       from 18 to 22 ohm at ff, which lowers the tank's DC level most where the pair draws the most
       current, and the peak at ff is 1.924 V in the sign-off run of b8f3ae2.
     - ``vco`` bench (``vpeak_v``) at ff on the extracted core.
   * - 30
     - The extracted core put about 0.07 pF more on the vp node (0.69 pF at ff), and with the trim set at
       one end of -40 to 125 C the phase margin at ff read 54.6 deg at the other.
     - medium
     - Cp of the filter went from 0.10 to 0.035 pF, which returns the node to 0.60 pF at ff and the
       margin to 55.25 deg. The settling run's fitted oscillator carries no varactor capacitance, so its
       model agreement at ss rose to 22.1% until case 32 gave it the varactors' load (note on the
       proportional node on the extracted core).
     - ``model`` bench (``drift_phase_margin_deg``, ``cp_pf``) and ``loop`` bench (``model_vs_hybrid_pct``) at
       tt, ss and ff on the extracted core.
   * - 31
     - (R21) Three CI runs of the sign-off summed 167.9, 179.8 and 196.5 CPU minutes against the 180 that fit
       CI's 120 minutes on two cores, before the jitter, spur and flow benches are added. Every pump run
       took two rounds of its offset search, and the Cp fault reran the model bench with its
       measurements at -40, 27 and 125 C at three corners.
     - medium
     - The pump bench finds each zero from one plain deck at -60, 0 and +30 ps and a line fit, and
       refuses a fit that rises, misses the skews or bends (note on the line fit of the offset). A
       mismatch sample took 1.5 to 1.9 CPU minutes against 3.1 to 4.6, and with the deck over the window
       1.1 to 1.8 (3.0 with a second deck) in the CI run of 85938ce. The model bench measures the
       blocks at its corner alone, 2.6 to 2.9 CPU minutes a corner against about 12, so the Cp fault reruns a short
       bench; the temperature measurements go to the drift bench (case 33). The offset deck reads vi
       at 0.8, 1.2 and 1.5 V over the monitor's window, three cycles a skew with a settling check, and
       the pulse-gain deck reads one pulse a train (notes on the static error read over the window and
       on the pulse-gain run length).
     - CPU minutes of the sign-off, summed over the benches' own ``cpu_minutes`` in CI, 94.6 in the run of
       d2e21eb against 180. With the drift bench and the whole loop run past its undershoot the sum was
       206.8 in the CI run of fb6a2b3; after the two deck cuts it is 163.5 in the CI run of 85938ce,
       planted faults included. With the jitter, spur and flow benches it is 228.6 in the sign-off run
       of 22e2888, over the budget, and ``signoff_cpu`` stands in ``signoff/pending`` (note on the
       sign-off's CPU time).
   * - 32
     - (R22) The settling run's fitted oscillator put none of the varactors' capacitance on vp and vi. With Cp
       at 0.035 pF that run's vp node was 0.08 to 0.09 pF against about 0.6 pF on the transistor core,
       and the model against the run read 22.1% of the step at ss.
     - medium
     - The loop bench measures the running oscillator's load on vp and vi at its corner by a 20 mV step
       on each, 0.50 to 0.58 pF, and the fitted oscillator carries it. The model compared with the
       settling run and with the whole loop gets the same load on its nodes (note on the varactor load
       of the fitted oscillator).
     - ``loop`` bench (``model_vs_hybrid_pct``, ``varactor_vp_pf``, ``varactor_vi_pf``) at tt, ss and ff,
       ``whole`` bench (``model_error_pct``) at tt. model_vs_hybrid_pct reads 2.8, 4.7 and 5.3% at tt, ss and
       ff in the CI run of 85938ce, against 22.1% at ss before the fix.
   * - 33
     - (R18) bandwidth_drift_low read 1.52 MHz at ff for 3.90 GHz in band 7 with vi at 0.3 V, where the
       integral varactor has not inverted and Ki is near 0, so the loop there is type 1. No calibrated
       loop reaches that point, but nothing in the design kept vi away from it.
     - high
     - A vi window monitor (``viwin``), two comparators with hysteresis on vi that lacus_ctrl samples
       on ref_clk. Leaving the window after lock sets STATUS bit 13, drops lock and recalibrates. The
       drift rows take Ki at both ends of the window.
     - ``logic`` bench cases ``window_low_after_lock`` and ``window_high_after_lock``; ``drift`` bench at
       tt, ss and ff (``bandwidth_min_mhz``, ``window_low_margin_v``, ``window_high_margin_v``);
       thresholds read from the filter deck's resolved ramp at -40, 27 and 125 C (note on window trips misread on a coarse time step).
   * - 34
     - (R19) ngspice does not apply tc1 and tc2 to the xhigh_po body, which the kit writes as an
       expression, so Rp read flat over temperature in every bench while the kit's model has it fall by
       about a third from -40 to 125 C. With the coefficient the drift rows read up to 4.12 MHz at tt
       and 4.17 MHz at ss.
     - high
     - The proportional pump's reference is vz/Rx, Rx four xhigh_po segments of Rp's width and length
       placed beside Rp, so Ip Rp is a ratio of like resistors. vz is an nfet diode's gate voltage at
       the constant-gm current, which falls 3 to 7% from -40 to 125 C against Kp's rise. A bench-side
       copy of xhigh_po carries the kit's tc1 and tc2 (note on the resistor-ratio reference).
     - ``bias`` bench at tt, ss and ff (Ip Rp in both readings, ``ip_rp_reading_gap_pct``); ``drift``
       bench rows in the kit's reading.
   * - 35
     - (R23) The range rows read vi anywhere in 0.3 to 1.5 V, a span the loop cannot use. At ss, 1.71 V
       and -40 C with low passives the vco bench's fmin was 3.879 GHz while the model's calibration set
       cal_fail at 3.90 GHz.
     - high
     - The vco bench reads fmin, fmax and the overlap with vi between the monitor's exit thresholds
       measured at its corner. The drift bench counts the targets from 3.90 to 4.10 GHz that fail to
       calibrate at -40, 27 and 125 C.
     - ``vco`` bench at tt, ss and ff (``fmin_ghz``, ``fmax_ghz``, ``overlap_pct``, ``window_low_v``,
       ``window_high_v``); ``drift`` bench (``calibration_misses``).
   * - 36
     - (R25) V/Rx on the integral pump as well would make Ii follow Rx's coefficient against a flat MIM
       Ci, 0.72 of its trimmed value cold against 0.92, and bandwidth_drift_low 1.96 to 2.07 MHz at the
       window's lower edge.
     - high
     - V/Rx feeds the proportional pump only, the integral pump keeps the constant-gm reference, and
       the trim centres the bandwidth at 3.0 MHz.
     - ``bias`` bench (``ii_*`` at -40, 27 and 125 C); ``drift`` bench at tt, ss and ff.
   * - 37
     - (R26) A window of vcm plus or minus a fixed step ran to 1.55 V at one end of the range, above the
       1.413 V end preset, so the end-band count and the monitor disagreed, and at ss and 125 C a
       target could lock, trip the monitor and recalibrate into the same band for ever.
     - high
     - The end presets are removed with the end-band count, and both thresholds come from one string of
       like xhigh_po resistors from vdd through vcm to vss: the bottom at 0.80 of vcm, where Ki keeps
       at least 0.40 of its vcm value, the top at vcm plus half of vdd less vcm (note on the window
       thresholds). A window exit toward the target before lock sets cal_fail and opens the loop.
     - ``logic`` bench cases ``fail_too_slow`` and ``fail_too_fast`` (cal_fail from the monitor, loop
       left open); ``drift`` bench (``calibration_misses``).
   * - 38
     - (R27) The end-band count cost 117 reference cycles, and the band-0 path 186, so the model's lock
       time reached 10.09 us at 4.10 GHz.
     - medium
     - No end-band count. A search that ends in band 0 or 7 goes on to the gain count and closes the
       loop there, and the monitor decides cal_fail.
     - ``model`` bench at tt, ss and ff, cold starts at 3.90, 4.00 and 4.10 GHz printing each path
       (``lock_time_us``).
   * - 39
     - (R28) Running the drift bench in both resistor readings would have added 24 CPU minutes and put
       the sign-off at 175 to 183 CPU minutes against 180.
     - medium
     - The drift bench reads its rows in the kit's reading only. The as-simulated reading stays in the
       bias bench, which no row reads, and the monitor's thresholds are measured in the drift bench's
       filter deck.
     - CPU minutes of the sign-off, summed over the benches' own ``cpu_minutes`` in CI.
   * - 40
     - (R20) The one pump sample over 40 ps was a pfd sample. In the 1.5 V instance of sample 1 the pfd
       had div to dn 452.7 ps against ref to up 397.7 ps, about 47 ps of it in the dn path's 0.58/0.15
       first stage. Over 40 seeds at tt the first cut's up and dn pulses differed by 21.3 ps sigma.
     - high
     - Both output paths at about four times the gate area, the pass gate of lvt devices so that the
       complement skew holds at ss and -40 C, two dfrtp_1 sharing each flip-flop output and one
       a21boi_2 for the reset. Over 40 seeds the pulse-width difference fell from 21.3 to 15.3 ps sigma
       at tt (``benches/pfd.py --mismatch 40``, working tree of 2026-12-24 on 22a7417, schematic), and the pump bench's ten samples read 7.1 to 23.3 ps (CI run of 496e6e6, stopped). The
       loop bench's open-loop pilot at ff then found no operating point, so the cell was taken out
       again and the case stays open (note on the pfd's output paths).
     - Not covered: ``static_phase_error_mismatch`` and ``crossing_pfd_skew`` stand in
       ``signoff/pending``. ``benches/pfd.py --mismatch 40`` prints the spread over 40 seeds.
   * - 41
     - (R24) At sf the pump bench's forced-point deck read vp at -7.2 V and the bench exited, and two
       of ten mismatch samples had not finished after 60 minutes.
     - medium
     - The forced points are found by source stepping, since gmin stepping reached a false solution
       with 37 V across Rp, where the kit's xhigh_po law turns negative. A node more than 0.3 V
       outside the rails, a failed measure or a missing or garbled record fails the bench and is
       never carried into a figure, and a deck whose steps all fail before the first clock edge is
       ended (note on the pump bench at the skewed corners).
     - ``pump`` bench at sf and fs, 1.8 V and 27 C, outside CI, on the working tree of 2026-12-24 on
       22a7417: every sample finished, 16.3 and 18.4 to 60.3 ps at sf, 11.9 and 14.9 to 41.7 ps at fs. ``test_pump`` cases of a
       failed measure, a garbled record and a missing record.

   * - 42
     - Routed through the stock flow, lacus_ctrl missed setup at the slow corner (ss_100C_1v60, 5%
       derate) by 3.59 ns. Each count decision ran from the synchronised count through the decode,
       the gain difference, fifteen threshold compares and their count in one 8 ns period.
     - high
     - The drain of a count is five periods long, and the decode, the side and distance from the
       target with the gain difference, and the trim compares are registered while it runs. The
       decisions are unchanged, and the model reads the longer drain from the same package (note on
       the count decisions).
     - ``flow`` bench: 0.39 ns of setup slack at the slow corner, 1.53 ns at the fast corner, hold
       0.14 ns at both and no routing violation (``python3 flow/run.py``, working tree of 2026-12-24
       on fc8ac80 with the change). ``logic`` bench, 24 cases against the model with the longer
       count.
   * - 43
     - (R30) A window exit toward the target before lock set cal_fail in every band, so a target that
       the searched band missed by a few mV of vi, but its neighbour served, opened the loop for
       good. The comparator's offset (5.0 to 7.6 mV sigma over 20 seeds at tt) can make such a case.
     - medium
     - In bands 1 to 6 the first such exit steps the band by one toward the target and closes again
       with vi where it is; cal_fail comes from band 0 at the bottom, band 7 at the top, a band
       override or a second exit. The model's Controller and ``calibrate()`` mirror it.
     - ``logic`` bench cases middle_band_step and middle_band_second_exit, and fail_too_slow and
       fail_too_fast for the end bands, 26 cases against the model. ``model`` bench: lock time on
       the step path from a search ended one band off at 3.90, 4.00 and 4.10 GHz. ``drift`` bench:
       calibration_misses with 2 MHz steps within 20 MHz of each band boundary at -40, 27 and
       125 C. ``python3 benches/viwin.py --mismatch 20``: spread of both trips at tt.
   * - 44
     - (R36, with the search point of R29) The search counted with vi preset to vcm, on the short side
       of the window (0.889 to 1.457 V about a vcm of 1.114 V at tt), so at ff, 1.71 V, 125 C with
       high passives it kept 4.00 GHz in band 2, where the target needs vi 12 mV below the bottom
       trip, and the model bench read that band's bandwidth without judging the vi.
     - medium
     - The search counts with vi at vcm + (vdd - vcm)/8, a tap of the monitor's threshold string,
       through a unity-gain buffer in viwin (port vpre) into the filter's preset switch. The smaller
       margin from the search point to an exit trip grows from 30.8 to 53.2 MHz at ss (note on the
       search level). The model's after-trim rows are read in the band and at the vi where the
       calibration ends, and a vi outside the window fails the bench instead of giving a figure.
     - ``viwin`` bench at tt, ss and ff (buffer error, preset settling from both exit taps);
       ``bias_startup`` bench with the monitor; ``model`` bench after-trim rows;
       ``test_after_trim_steps_and_refuses``; ``drift`` bench at ff, 1.71 V with high passives and
       at ss, 1.71 V with low passives outside CI, calibration_misses 0 at both (note on the drift
       bench at the window's edges).
   * - 45
     - (R32) The band sweeps' vi points sat 0.3 V apart, so the bottom trip and the integral
       varactor's turn-on fell in one step and the model's cubic guessed f and Ki at the window's
       bottom (up to 2.0 MHz and 24% off).
     - medium
     - Every band of a corner and temperature is swept at both exit trips, in steps of at most 0.1 V
       from the bottom trip to vcm, at the search level, and 0.05 and 0.25 V below and 0.1 V above
       the window. The start-up holds the band search's count point (vp at vcm, vi at the search
       level), and only the bands that can reach 3.90 to 4.10 GHz are swept in full.
     - ``test_tuning_grid`` (a synthetic knee at the trip), note on the tuning sweep's vi grid,
       ``model`` bench at tt, ss and ff.
   * - 46
     - (R33) With bias_en low, vbn is at 0 V and both second stages of the monitor float, so vi_low
       and vi_high are undefined at rest.
     - medium
     - While en is low each first stage is pulled to vdd and each second stage to vss, so both
       outputs are low, and vpre is tied to vcm.
     - ``viwin`` bench rest sweep (both outputs under 0.3 mV over vi from 0 V to vdd, 0.65 to 2.4 uA
       of supply current); the bench fails on an output off both rails.
   * - 47
     - (R37) At ff, 1.71 V, 125 C with high passives the drift bench stopped on "window trips out of
       order": on the filter deck's 50 ns step the top output rose, dropped and rose again at its
       exit, and the first falling edge was read as the release. At ss, -40 C with low passives the
       bottom output toggled seven times on the same step.
     - medium
     - The filter deck runs vi from vcm to 0 V, to vdd and back, first at a coarse step to find the
       trips and then at a 5 ns step, slowly through each trip. Each trip is the last crossing on its
       own leg, read from the record in Python (note on window trips misread on a coarse time step).
     - ``test_trips`` (a record with a glitch at the trip, swapped legs, a missing crossing);
       ``drift`` bench at both edge points outside CI (note on the drift bench at the window's
       edges); ``model`` bench at ss, -40 C, 1.71 V with low passives.
   * - 48
     - ff, 1.89 V, 125 C: bit-0 switch 1.9488 V gate to plate, limit 1.95 V.
     - low
     - None adopted: two attempts (note), the second waits on the loop bench's pilots.
     - ``vco`` bench ``--stress 1``; pending list.
   * - 49
     - Documents left unsaid ref's drive, skip_cal's earliest write and the pump bench's matched edges.
     - medium
     - ref drive in the port table and operating conditions; skip_cal after 200 periods; figures narrowed.
     - Documents only; no bench run.
