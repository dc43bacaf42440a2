# No start-up in band 7 at the slow corner

With a 34 um pair and 16 um band switches for the unit, the oscillator held a 50 mV swing for 40 ns at ss and 125 C in band 7, where every bank switch is on. The switch resistance at 125 C and the inverted varactors took the tank Q low enough that the pair's gain barely covered the loss (trial copy of the core, band 7, ss, vi at vcm).

The band switches were doubled and the pair widened to 48 um, and band 7 at ss then settled to about 0.6 V single-ended in the same run. After the coil was rescaled to 1.07 nH the unit switch is 25 um, which keeps the same branch Q with the smaller unit capacitor.
