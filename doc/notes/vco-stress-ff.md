# Tank peak above 1.95 V at the fast corner

The tail-less pair runs at its voltage limit, where the tank falls to about 0 V in the conducting half and rings freely in the other. The free half is taller than the conducting half is deep, because the varactors hold more charge near the bottom of the swing, so the peak rises about 1.25 V above the 0.945 V tap in band 0 at ff. The drain of the pair then sees 2.20 V to its source and to its gate, and 1.99 V already at tt (benches/vco.py, ff and tt, band 0, vp swept with vi at vcm).

A narrower pair or a lower gate bias only moves the failure to the slow corner, because the drive at ss and 125 C is less than half that at ff and -40 C. These attempts were recorded:

| Attempt | Band 0 at ff | Peak at ff | Band 7 at ss |
|---|---|---|---|
| 48 um pair on the 1.07 nH coil (the cell as it stands) | 4.46 GHz | 2.20 V | starts, 0.6 V single-ended |
| 48 um pair on a 0.89 nH coil | 4.47 GHz | 2.14 V | starts |
| 34 um pair, 0.89 nH | 4.48 GHz | 2.02 V | does not start |
| 24 um pair, 0.89 nH, smaller tank capacitance | 5.1 GHz | 1.99 V | does not start |
| 48 um pair, 0.89 nH, gates coupled through 0.2 pF MIM and biased at 0.8 V | 4.66 GHz | 2.00 V | does not start |

The last three were run on trial copies of the core with ideal 40 fF loads in place of the divider and buffer. No pair width or gate bias meets both corners with the tap at 0.945 V, so the stress row stays unmet. It needs a lower tap, a current limit on the pair, or devices rated for the swing.
