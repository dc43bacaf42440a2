# Proportional node heavier on the extracted core

On the extracted core the model bench measured 0.69, 0.66 and 0.69 pF on the whole vp node at tt, ss
and ff, against 0.60, 0.59 and 0.62 pF on the schematic. The varactor rows put their source and drain
strips, the vp bus and their couplings to the tank buses on it, and Magic gives the varactors' shared
diffusion more area than is drawn (108 um^2 on vp against 73 um^2). The pole of Rp with that node
moved toward the crossover, and the phase margin at ff, with the trim set at one end of -40 to 125 C
and read at the other, fell to 54.6 deg against the 55 deg of the specification
(`python3 benches/model.py --corner ff` on the merged extraction).

The filter's own Cp went from 6.9 to 4 um a side (0.10 to 0.035 pF), which returns the node to 0.63,
0.58 and 0.60 pF. With the trim table generated from the first extraction's tt parameters the margin
at ff came to 55.3 deg, but the table generated from the final tt parameters sets four thresholds one
count higher, one code flips at the temperature end, and the margin at ff is 54.0 deg with a
high-end bandwidth of 3.94 MHz. The row stays unmet. Kp Ip Rp drifts by 26% over temperature at ff,
which is what sets both this margin and the unmet bandwidth at the other end, and one trim step moves
the bandwidth by about 7%, so the margin follows the trim's quantisation by about a degree.
