# Second CML stage stopped at ss and 125 C with low passives

At the ss process, 125 C and 1.71 V with the kit's low resistor and capacitor corner, the chain
gave no div edge at all (`benches/divider.py --vco --corner ss --passives low`, all five cases).
The first stage divided, with 0.45 V of differential swing on c2, but the second stage sat at its
symmetric state with c1 at exactly 0 V. The tails of the second stage sat only 0.07 V above vss,
so the four tails of both stages drew 1.7 mA where they are sized for 3.2 mA, and the low corner of
high_po took the 900 ohm loads to 800 ohm. The second stage's switches then saw 0.31 V of differential clock. A 20 uA
kick into c1p at 3 ns decayed to nothing within 4 ns, so the stage no longer regenerated, which no
amount of noise would change. With the ss corner's own high passives the second stage still
divided, with 0.32 V on c1.

## Fix

The four latch loads of cml_div2 are 1.25 kohm (high_po_1p41, l = 4.2 um) instead of 900 ohm, so
the latch swing is 1.0 V at 0.8 mA. At the failing point the second stage's switches then see 0.38
to 0.42 V of clock, and a kicked c1 grows to 0.39 to 0.42 V. Raising the switch gate bias from 0.48
vdd instead gave more tail current but about the same clock swing over a larger switch overdrive:
0.53, 0.55 and 0.58 vdd each failed in one or more of the five cases, and 0.62 vdd was run on one case.

In a noiseless run the symmetric chain can stay at its symmetric point even when the stage
regenerates, as it did once with the raised bias. The divider bench therefore kicks c1p with 20 uA
for 200 ps at 3 ns, before the first judged div edge, in place of the noise that breaks the
symmetry on silicon.

## Results

The divider bench with the oscillator runs (`benches/divider.py --vco`) on the working tree of
2026-12-24 on fc8ac80, with the loads of fc8ac80 (run through `--draft`) and with the new loads.
Every case divides by 32 in both. The ranges cover the 3.5, 4.0 and 4.5 GHz sine runs and bands
0 and 7 of the oscillator.

| Corner | Loads | Delay (ns) | Duty, worst (%) | Input capacitance (fF) | CML power (mW) |
|---|---|---|---|---|---|
| tt | 900 ohm | 0.880 to 0.883 | 51.0 | 11.5 | 4.14 to 4.25 |
| tt | 1.25 kohm | 0.897 to 0.901 | 51.3 | 11.5 | 4.22 to 4.29 |
| ss | 900 ohm | 1.166 to 1.170 | 50.0 | 11.8 | 2.27 to 2.60 |
| ss | 1.25 kohm | 1.177 to 1.181 | 50.9 | 11.9 | 2.33 to 2.63 |
| ff | 900 ohm | 0.694 to 0.696 | 51.0 | 11.0 | 5.86 to 6.00 |
| ff | 1.25 kohm | 0.710 to 0.712 | 51.1 | 11.0 | 5.96 to 6.06 |
| ss, 125 C, low passives | 1.25 kohm | 1.115 to 1.117 | 50.4 | 11.1 | 2.79 to 3.03 |

The larger swing raises the kick on the high latch output. The worst terminal pair of the first
stage rises from 1.772 to 1.813 V at ff (`benches/divider.py --stress --corner ff`, bands 0 and 7,
latch output to vss) and reaches 1.843 V at ff with high passives (the same run with
`--passives high`). The switch gates stay at 1.62 V.

The tank does not see the change. The oscillator bench on the new cells gives 3.680 to 4.323 GHz,
91.9% and 1.841 V at tt, 3.540 to 4.211 GHz, 92.1% and 1.752 V at ss, and 3.808 to 4.413 GHz,
104.7% and 1.924 V at ff (`benches/vco.py --corner C`), the figures of the CI run of 85938ce within
1 MHz and 0.2% of overlap. At ff, 125 C and 1.89 V it gives 3.781 to 4.419 GHz and 1.948 V before
and after the change.
