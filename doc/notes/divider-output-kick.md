# Latch outputs kicked above vdd

With the switch gates brought under 1.95 V, the latch outputs of the first stage still reached 1.98 V against vss at ff, about 90 mV above vdd (build/runs/inputs/explore_ff_b0_a85/explore.sp, ff, band 0). The common sources of the latch pairs jump by about 0.5 V each half cycle when their switch turns off, and the gate capacitance of the pair couples that jump into the high output, which only the 900 ohm load pulls back.

A smaller clock swing took the kick down only to 1.95 V. Each latch's two loads now hang from a node fed through a 330 ohm resistor with 0.2 pF to vss, which sits 0.2 V below vdd at ff with the whole tail current, so the kicked outputs peak at 1.79 V (benches/divider.py --stress, ff, band 0, and the straight-tap run build/runs/inputs/explore_ff_b0_direct_final). The lower output level also lowers the second stage's inputs and the converter's inputs by the same amount.
