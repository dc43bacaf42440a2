# Integral pump raised to 67 uA

At 10 uA the integral pump turned a small charge error into a large phase error: 0.35 fC a cycle is already 35 ps. With the transistor oscillator on vi the whole loop at tt settled at +108 to +111 ps (benches/loop.py whole, corner tt, cells of 01:15), and the integral path stopped pulling vi while div lagged (see the note on the whole loop's static offset).

The integral pump now runs at 67 uA, the same reference as the proportional pump, and Ci is 6.7 times larger at 10.7 pF, so the integral gain Ii/Ci and the loop's dynamics are unchanged. The pump's op-amp then also runs at its nominal bias in both pumps. The whole loop at tt then settled to 8.5 ps in 0.26 us, with 14.8 mW from both rails and 12.1 CPU minutes (benches/loop.py whole, corner tt, trial copy of the cells of 01:31 with this change). With the smaller pump switches adopted since, the same bench gave 4.5 ps, 14.8 mW and 12.0 CPU minutes (benches/loop.py whole, corner tt, cells of 01:47).
