# Proportional node heavier on the extracted core

On the extracted core the model bench measured 0.69, 0.66 and 0.69 pF on the whole vp node at tt, ss
and ff, against 0.60, 0.59 and 0.62 pF on the schematic. The varactor rows put their source and drain
strips, the vp bus and their couplings to the tank buses on it, and Magic gives the varactors' shared
diffusion more area than is drawn (108 um^2 on vp against 73 um^2). The pole of Rp with that node
moved toward the crossover, and the phase margin at ff, with the trim set at one end of -40 to 125 C
and read at the other, fell to 54.6 deg against the 55 deg of the specification
(`python3 benches/model.py --corner ff` on the merged extraction).

The filter's own Cp went from 6.9 to 4 um a side (0.10 to 0.035 pF), which returns the node to 0.63,
0.58 and 0.60 pF. In the sign-off run of b8f3ae2 the margin at ff is 55.25 deg, met by a quarter of a
degree. The margin stays thin because Kp Ip Rp drifts by 26% over temperature at ff, which also
keeps the bandwidth row at the other end unmet, and one trim step moves the bandwidth by about 7%.

The settling run of the `loop` bench pays for the smaller Cp. Its fitted oscillator has no varactor
capacitance on vp, so that run's vp node fell from about 0.15 to 0.08 to 0.09 pF, and the model
against it rose to 19.2, 22.1 and 12.9% of the step at tt, ss and ff against the 20% of the
specification. The fitted oscillator now carries the varactors' load on vp and vi, measured by the
bench at its corner, and the row reads 2.7, 5.1 and 5.4% in the CI run of d2e21eb (note on the
varactor load of the fitted oscillator).
