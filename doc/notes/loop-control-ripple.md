# Ripple at twice the oscillator frequency on vp and vi

In the whole loop at tt, vp carries 131 mV peak to peak and vi 68 mV peak to peak at 8.0 GHz (benches/loop.py whole, corner tt, 0.5 us after the first reference edge, oscillator core of 22:47). The tank common mode swings at twice the oscillator frequency, and the varactors couple it to their source and drain nodes, which are the control nodes themselves and are held only by Cp (0.40 pF), Ci (1.6 pF) and the pump outputs.

The ripple also appears at both pump outputs. The loop benches therefore keep vp and vi as 1 ns means for the lock plot. A series kit resistor between each control node and its varactors, with a small MIM capacitor on the varactor side, would keep the ripple off the pumps.
