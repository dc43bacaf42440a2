# Single switches conduct at levels that depend on the output

With a pfet switch in the up path and an nfet switch in the dn path, each switch turns on when its gate passes the output level plus a threshold, so the two paths had different effective pulse widths and the integral pump showed -16, -15 and +23 ps at 0.3, 0.9 and 1.5 V at tt. The switches are now transmission gates in both paths, so the up and dn gates see the same terminal voltages and the same gate signals. The nfet of each gate was then narrowed to 0.6 um, which took the integral pump at 0.3 V from +30 ps to +8 ps because the nfet channel charge dominates there.

Shown by the transient part of `benches/pump.py --corner tt` (runs under build/runs/pump/exp_*).
