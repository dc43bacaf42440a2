# Restart trim differs between lacus_ctrl and the model

A restart written to CONTROL returns lacus_ctrl to START with the trim at TRIM_MID (9), as reset
does. `Controller.restart()` in the loop model clears lock, cal_fail and the window flag but keeps
the trim of the last gain count. The difference stayed hidden while every restart came from FAIL
before a gain count, when the trim was still 9. Once a target beyond an end band reaches FAIL through
the window monitor after its gain count, the trim is no longer 9 at the restart.

The logic bench then reports the outputs of three cases as unequal to the controller's, with trim_p
9 in the RTL and the calibrated code in the model from the period after the restart: restart_after_fail
(914 periods differ, first at period 1027, RTL 9 against model 12), window_low_after_lock and
window_high_after_lock (8 periods each, RTL 9 against model 11). Every other check of those cases
passes.

The RTL keeps its behaviour, because a restart must start calibration from the same state as a
reset. The fix is on the model's side: `Controller.restart()` sets the trim to TRIM_MID. Until then
the three comparisons stay in the bench as failures.

Run: `python3 benches/logic.py`, measured blocks, no corner.

With that change made in a copy of the project, the bench printed failures = 0 over its 24 cases.
