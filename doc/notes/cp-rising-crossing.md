# Net charge rises through zero near zero skew at ff

The pump bench failed at ff with the cascode pump, because the closest pair of skews that bracketed zero net charge had the charge rising as div lagged further. At 1.5 V the integral pump gave -0.120 fC a cycle at -2.9 ps, +0.258 fC at 0 ps, -0.544 fC at 7.1 ps and -3.471 fC at 30 ps, and the three values near zero each held within 0.005 fC over their last three cycles, so the curve itself is not monotonic within a few picoseconds of zero. A loop cannot rest where the charge rises with the lag, so the root search now keeps only crossings where the charge falls. At 1.5 V this gives +2.3 ps.

Shown by `benches/pump.py --corner ff` (run folder build/runs/pump/ff, offset0.sp and offset1.sp, ff).
