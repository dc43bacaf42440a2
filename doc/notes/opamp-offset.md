# Replica op-amp offset sets the charge shared at each pulse

The source and sink drains jump between the replica node and the output at each pulse, so the offset of the replica op-amp moves charge equal to about 100 fF times the offset into the output every cycle. With 1 um long folding sources and mirrors the offset reached 6 to 8 mV in mismatch samples (integral pump at 0.9 V, -104 ps static error). The pairs are now 32 x 4 um (nfet) and 64 x 4 um (pfet) and the folding sources and mirrors 8 um long, which brought the first three samples at tt within 21 ps.

Shown by `benches/pump.py --corner tt --seed 1`, and the op-amp by its own open-loop deck at every corner (gain 71 to 84 dB, unity gain near 10 MHz into 1 pF).
