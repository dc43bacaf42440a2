# Whole bench: run length set by CPU time

**Failure.** A continuous-integration run of `signoff run signoff/lacus.toml` ended SIGNOFF FAIL on the
spec check, with the pending list unchanged and the same circuits that had passed before. Only the
verdict lines of that run were available, so the failing item was not seen.

**Cause (found by reading the benches and by a run held to two cores).** The loop bench sized each
closed run from CPU time: it measured the time per step on a 20 ns pilot and stopped the run where a
CPU budget (10 minutes for the settling run, 55 minutes less what was spent for the whole run) ran
out. The simulated span therefore depended on the machine and its load. Three open-loop pilots that differ
only in vi took 9.5 to 13.3 ms a step on one core of this machine, and a sign-off run held to two cores
(`taskset -c 0,1 signoff run signoff/lacus.toml`) took 27.1 CPU minutes for the whole bench against
11.5 to 12.1 CPU minutes on an unloaded machine. On a slower machine the run could stop before the loop
settled, or fail with "CPU budget allows only ...", and `lock_typical` then fails. The pump bench ran
1.6 to 5.7 minutes a run in the same two-core run, close enough to its 10-minute time-out that a
slower machine could also time it out.

**Fix.** Every closed run now stops once settled or after a fixed count of reference cycles (whole
125, settling run 160, behavioural run 750), so it covers the same span on any machine. The pilot still
measures the time per step, and the bench prints its estimate of the CPU minutes of the longest run;
the count of 125 cycles (1 us) was chosen from that estimate to stay within the bench's 60-minute
allowance: the bench printed 19 CPU minutes for it at 5.5 ms a step alone on one core, and 40 at 11.9 ms
a step on two cores shared with the other benches (the two runs named below and in the README). The whole run is
checked every 50 ns instead of every 100 ns, so it ends sooner after it settles. The pump bench's
time-out is 20 minutes.

**Run after the fix.** `taskset -c 2 python3 benches/loop.py whole --corner tt`: locked after a
0.40 us run (0.50 us before), 3.5 ps largest error over the last ten cycles, 15.2 mW, 15.3 CPU minutes.
