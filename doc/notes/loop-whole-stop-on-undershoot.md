# Whole loop's error figure taken on the step's undershoot

The whole transistor loop at tt printed a settled error of 29.1 ps, where the first loop had printed 3.5 ps, and the README took it for a static error of about -29 ps that the pump bench's 14.3 ps did not explain (benches/loop.py whole, corner tt, sign-off run of 847fc76).

Reading the phase errors of that run (build/runs/loop/whole_tt/lock.npz, one value a reference cycle) shows no static error. From the 300 ps step the error falls to 9.1 ps at 0.17 us, crosses zero at 0.19 us and undershoots: -16.4 ps at 0.22 us, -27.3 ps at 0.26 us, -29.1 ps at 0.28 us, then -28.9 and -28.5 ps in the last two cycles, turning back. The bench stops one check (50 ns) after the last ten errors first lie inside 40 ps, so the figure is the largest error of the ten cycles at the bottom of the undershoot. An undershoot of about a tenth of the step is what a loop with 66 deg of phase margin and a slow integral zero gives, and the model's step response from the same state differs from the run by 13.6% of the step at most (model_error_pct of the same run). With the first-cut blocks the loop was slower, and the stop fell after the undershoot had decayed.

Fix: none to the design. The whole bench's figure stays the largest error over the last ten cycles at its stop, and the README says that this falls on the undershoot. The settled error of the transistor pfd, pumps and filter in lock is the settling run's, which runs until the logic's lock flag has held (5.6 ps at tt in the same sign-off run). Running the whole loop until the undershoot has decayed would take about 1 us more of the top level, 20 CPU minutes at tt, which the sign-off's 180 minutes do not hold.

Later, with the ratio-referenced bias, the undershoot itself left the 40 ps limit, and the bench now
runs on until the error has stayed inside again (note on the plateau of the whole loop's error).
