# Charge per cycle is integrated in the bench, not by .meas integ

In ngspice 45 `.meas tran ... integ i(Vm) from=... to=...` on an ammeter current returned -1.19 fC for a cycle where both the `integ()` vector and a trapezoidal sum of the written points gave -0.088 fC. The bench therefore writes the ammeter currents with wrdata and sums them cycle by cycle in Python, trapezoidally like the integration itself.

Shown by the deck build/runs/pump/tt/w2.sp (tt), measures qa, qb and qc.
