# Switch gates above the stress limit on the ff tank swing

The coupled switch gates of the first stage peak at their bias plus about 0.9 of the tank swing. Driven by the oscillator at ff in band 0, whose tank reached 1.0 V single-ended peak, the gates reached 2.01 V against vss with a bias of 0.55 vdd and 80 fF coupling (benches/divider.py --vco, ff), beyond the 1.95 V limit of the thin-oxide devices.

The bias is now 0.53 vdd and the coupling 60 fF, which keeps the gates about 0.1 V below the tank's own peak (1.93 V against 2.04 V in the same run). With the later oscillator netlist the ff tank reaches 2.09 V and the gates 1.98 V, so the gates meet 1.95 V only once the tank itself does. The cost is sensitivity, because the smallest swing that still divides at ss rose from 0.2 V to 0.3 V peak at 3.5 GHz and 0.4 V at 4.5 GHz.

With the current oscillator the ff tank reaches 2.12 V a side, and this fix no longer held. The note "First-stage switch gates above 1.95 V on the real tank" gives the coupling and bias that replaced it.
