Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases by hand at the worst corner and reported only
faults they could show. A second reading of the plan added cases 9 to 14. Cases 15 to 18 were found
later in simulation and changed the plan, so they are entered here the same way. The table gives each failing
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
     - Not covered yet. The ``model`` bench is not built.
   * - 3
     - A count of divided cycles resolves 31 MHz in a 128-cycle window, the forced swing at ss left the
       pump's compliance, and a binary trim steps by 10 to 13 % near the codes ss needs.
     - high
     - The TSPC chain is gated and read with the divided count, forcing is at one eighth of the nominal
       current, and the trim is geometric at 1.076 per code.
     - The trim steps are measured by the ``pump`` bench. The gain count is not covered yet (no logic).
   * - 4
     - A frequency-count lock detector reads 31 or 32 on a loop that slips cycles with vi on a rail, so
       lock never drops.
     - high
     - Phase-based detection from two kit flip-flops in the pfd that sample up and dn.
     - pfd bench (``benches/pfd.py``). The logic's lock cases are not covered yet.
   * - 5
     - With coarse counts a three-step search can end more than vi can reach from mid-range, and band 0
       is never counted, so cal_fail is decided wrongly at the ends.
     - high
     - Counts at 1 GHz resolution, a fourth count keeping the nearer band, and one more count with vi
       preset to the end of its range when the search ends at band 0 or 7.
     - Not covered yet. The logic is not built.
   * - 6
     - A single-type op-amp input pair is cut off at some vi in the window, so the integral pump's up and
       down currents part and the static phase error exceeds 40 ps.
     - medium
     - Complementary input pairs covering 0.3 to 1.5 V at every corner.
     - ``pump`` bench at tt, ss and ff: up and down currents against the output from 0.3 to 1.5 V, and
       the static phase error at vi = 0.6, 0.9, 1.2 and 1.5 V.
   * - 7
     - At ff and 125 C the poly resistor is 0.68 of typical, and with Ki at twice its average the phase
       margin fell to 52.8 degrees.
     - medium
     - The loop values of case 2 keep 55 degrees there.
     - Not covered yet. The crossing sweep of the model is not built.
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
     - pfd bench with the divider 1 ns early and 1 ns late. The logic's cases are not covered yet.
   * - 10
     - Nothing idles the PFD during calibration, so the proportional pump drives vp toward a rail during
       the band search and swamps the forcing current of the gain count.
     - high
     - The pfd has an enable that holds up and dn low, driven by the logic and released at loop closure.
     - pfd bench (enable low holds both outputs low). A band count and a gain count on transistors are
       not covered yet.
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
     - Divider bench (``benches/divider.py``). The logic's decode is not covered yet.
   * - 13
     - The trim is set once at cold start, and warming from 27 to 125 C raises the loop gain about 1.5
       times, so the bandwidth leaves its limit while the loop stays locked.
     - medium
     - Open. Either the pump current's temperature slope is compensated or the trim is updated in lock.
     - Not covered yet. Listed in ``signoff/pending``.
   * - 14
     - The lock-time budget leaves out the analog start-up of bias, vcm and pumps, which no bench measures.
     - medium
     - The bias bench measures start-up at every corner. The sequencer's wait is to be set from the slowest
       result and included in the model's lock time.
     - Bias bench (``benches/bias.py``) for start-up. The model's lock time is not covered yet.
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
     - The tap is fed from the 0.90 V rail through an 18 ohm kit poly resistor decoupled by 3.6 pF of MIM.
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
