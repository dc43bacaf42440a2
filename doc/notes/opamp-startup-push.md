# Replica op-amp start-up pushed vp away from vcm

At start-up the idle proportional pump pushed current into vp while its replica loop settled, so vp sat away from vcm for more than a microsecond after bias_en. At ss and -40 C on 1.71 V, with the cascode pump and a 20 kohm Rp, vp - vcm was still +20 mV at 1.2 to 1.4 us in the power-on copy and last left a 2 mV band at 1538 ns. In the enable copy it swung from -51 to +41 mV and last left the band at 1651 ns. The op-amp's sensing input sat on the pump output, and the channel charge of its large input pairs (128 and 256 um2) moved with their tails as the op-amp started. The same input held nearly all of the pump's output capacitance, 0.68 pF at 1 MHz and 0.95 pF at 16 MHz at tt, against 0.011 pF with the input moved off the output.

The sensing input now sits behind a 300/0.69 um xhigh_po resistor of about 0.87 Mohm. That input only sets the level that the replica loop holds vrep to, so the resistor adds no pole inside the loop. The pump output then carries 0.061 pF at 1 MHz and 0.021 pF at 16 MHz with about 1 uS of real part. With the resistor and the 12.9 kohm Rp, vp last leaves the 2 mV band at 1040 ns in the power-on copy and 627 ns in the enable copy. Input pairs of a quarter of the area were also tried, and they gave 1376 and 699 ns, but they double the op-amp's offset, so the op-amp is kept as drawn.

Shown by the start-up deck of the bias bench at ss and -40 C (run folders build/runs/pump_startup/A, B and C, startup.sp) and by an AC deck of the idle pump at tt with out held at 1.125 V (build/runs/pump_outcap/outcap.sp). The nominal pump bench at tt with the resistor gives a static error of 14.3 ps and a replica loop margin of 74 degrees (`benches/pump.py --corner tt`, run folder build/runs/pump_v4/pump/tt).
