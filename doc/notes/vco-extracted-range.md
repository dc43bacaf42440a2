# Range and stress of the extracted core

The first extraction of the drawn core put about 55 fF from each tank node to ground, 17 fF between
the tank nodes and 10 to 14 fF to vdd, spread over the pair's buses, the varactor rows and the metal 4
spines. Band 4 at vcm fell from 3.951 to 3.761 GHz at tt, and the range from 3.654 to 4.366 GHz to
3.514 to 4.108 GHz, which left the slow corner's top below 4.10 GHz. The fixed part of the tank no
longer tunes, so the upper end fell further than the lower one. These figures come from the vco
bench at tt with the extracted netlist in place of the schematic.

The fixed MIM capacitors went from 18.7 to 16.7 um a side (0.71 to 0.57 pF), which takes out about
0.14 pF a side. The value was worked out to balance the margins that the schematic's corner spread
would leave at the top of ss and the bottom of ff, but the extracted core spreads less at ss, and
the margins came out unequal. With it the range is 3.668 to 4.348 GHz at tt, 3.511 to 4.239 GHz at
ss and 3.811 to 4.435 GHz at ff (`benches/vco.py --corner C` on the unmerged extraction).

The smaller tank swings higher, and the peak at ff rose to 1.943 V against the 1.95 V limit, on the
drain of the pair. The tap feed went from 4.6 to 5.5 um long (18 to 22 ohm at ff), which lowers the
tank's DC level most at ff, where the pair draws the most current. The peak at ff is now 1.925 V on
the bank's bit 0 switch, the range 3.668 to 4.354 GHz at tt, 3.511 to 4.243 GHz at ss and 3.812 to
4.443 GHz at ff in the same runs, and the tap sits at 0.87 of vosc at every corner instead of 0.88. The benches that
stand a divided vosc in for the running tap (filter, pump, start-up) follow it. On the merged
extraction the sign-off run of b8f3ae2 gives a peak of 1.924 V at ff and margins of 145 MHz above
4.10 GHz at ss and 83 MHz below 3.90 GHz at ff.
