# Dump node follower too weak for the mismatch current

The first pump steered each idle current source into a dump node held at the output level by a unity-gain follower (a second op-amp). In a mismatch sample the main source and sink differ by a few percent, and the follower of the integral pump (tails near 1.5 uA) has only about 20 uS of transconductance, so the dump node sat about 15 mV from the output and every pulse shared that step through the 100 fF of the source and sink drains. The fix steers the idle currents into the replica node instead, where the replica loop with more than 70 dB of gain absorbs the difference, and the follower was removed.

Shown by `benches/pump.py --corner tt --seed 1` (and seeds 2 and 3) on the follower version: integral pump static error of -187, +283 and -119 ps at 0.3, 0.3 and 0.9 V.
