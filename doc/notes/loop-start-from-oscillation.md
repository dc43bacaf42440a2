# Filter state at the start of a run in lock

vcm now follows the tank level at the coil tap through the filter's own 40 ns divider and a follower. The operating point of the whole top level puts the tap at its DC level with the pair balanced, which gives vcm = 1.161 V at tt, while in oscillation the tap settles at 0.795 V and vcm at 1.125 V. A transistor run started from the operating point therefore sees vcm fall by about 36 mV over its first 100 ns, and vi and vp fall with it, since Ci and Rp return to vcm. In the first ten-cycle run this moved vi by -60.7 mV in ten cycles and raised the frequency by about 20 MHz, so the error fell from 300 ps to 27 ps in ten cycles for the wrong reason (`python3 benches/loop.py loop --corner tt`, cells of 15:26).

The bench now takes the tap level from the first band pilot. An operating point of the behavioural deck with the tap held at that level gives vcm and the filter's slow node, and every later pilot and every run that starts in lock takes them as initial conditions.
