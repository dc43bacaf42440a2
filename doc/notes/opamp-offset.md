# Replica op-amp offset sets the charge shared at each pulse

The source and sink drains jump between the replica node and the output at each pulse, so the offset of the replica op-amp moves about 100 fF times the offset into the output every cycle, about 10 ps for each millivolt in the integral pump. With 1 um long folding sources and mirrors the offset reached 6 to 8 mV in mismatch samples (integral pump at 0.9 V, -104 ps static error). The pairs are now 32 x 4 um (nfet) and 64 x 4 um (pfet), the folding sources 32 x 8 um and the cascode mirror 8 x 4 um, which gives an offset of 1.0 mV rms over 12 draws at the integral pump's bias (1.6 mV with a 4 x 2 um mirror).

Shown by `benches/pump.py --corner tt --seed 1` and by a unity-gain offset deck of the op-amp alone at tt (build/runs/pump/vos).
