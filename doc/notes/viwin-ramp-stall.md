# Monitor deck stalls on one mismatch sample

In the first mismatch run of the monitor bench (`python3 benches/viwin.py --corner tt --mismatch 20
--jobs 2`, working tree of 2026-12-24 on 01cdab1), nineteen samples took about 25 s each and sample
16 was still in the trip ramp after 5 minutes, when its run was stopped.

In that deck the preset of the two settling copies rose 20 ns into every transient, the ramp
included. The same deck run to 1 us with 50 ns steps allowed took more than 60 s, and its saved
nodes show no oscillation of the circuit. From about 0.6 us the output of the top copy's comparator
(a node of a few femtofarads behind a minimum inverter) alternates between -13 and +14 mV from one
time point to the next, the ringing of trapezoidal integration on a stiff node, and the time step
collapses.

Trapezoidal steps with xmu = 0.4 for the whole deck cured sample 16 (29 s), but in the next run
sample 6 gave its bottom exit 40 mV above its release. With damped 50 ns steps its bottom
comparator stayed at its switching point, outputs near mid-rail, for 450 ns after vi crossed the
release, and the first rising edge of vi_low came at the end of that hold. A shorter ramp over the
same crossing with 1 ns steps, damped or plain, switches once and cleanly at 0.933 V, so the hold
belongs to the damped large steps and not to the circuit.

The deck now keeps the settling copies' preset open until their own transient, so they sit still
through the ramp, runs the ramp on plain trapezoidal steps and applies xmu = 0.4 to the settling
transient alone. The bench reads each trip from the ramp's record at its output's last crossing of
mid-supply on its own leg, so a glitch before the trip is passed over, and a trip that is missing
or out of window order fails the run. On 50 ns steps a trip can still sit a few millivolts off the
one that finer steps give (3.4 mV at most in the filter deck's comparison, note on window trips
misread on a coarse time step). Samples 6 and 16 then ran the whole deck in 24 and 22 s with
their trips in order, and in the final mismatch run of the same command all twenty samples finished
(7.7 CPU minutes).
