# Tank peak above 1.95 V at the fast corner

The tail-less pair runs at its voltage limit, where the tank falls to about 0 V in the conducting half and rings freely in the other. The free half is taller than the conducting half is deep, because the varactors hold more charge near the bottom of the swing, so with the tap on the 0.945 V rail the peak rose about 1.25 V above it in band 0 at ff. The drain of the pair then saw 2.20 V to its source and to its gate, and 1.99 V already at tt (benches/vco.py, ff and tt, band 0, vp swept with vi at vcm).

A narrower pair or a lower gate bias only moves the failure to the slow corner, because the drive at ss and 125 C is less than half that at ff and -40 C. The fix is a resistive tap feed in the oscillator (cells/vco.spice), a res_generic_po of 18 ohm at ff from the 0.90 V rail to the centre tap with 3.6 pF of MIM decoupling on the tap. The DC current of the pair through it lowers the tank DC level A0, and the drop is largest where the current is largest, at ff. The oscillator sizing (python3 -m lacus.oscillator --feed) takes the feed into the series drop of A0 and puts the estimated ff peak at 1.95 V with 18.3 ohm. The same resistor is 28 ohm at ss, where it leaves the rest gain of the pair (gm R_eq with the coil loss alone) at 2.28 against 2.99 without the feed.

The lower tank level biases the varactors further into inversion at vcm, which raised Kp and Ki by 18% with the varactors as they were. The varactors were narrowed to 0.86 of their width and the fixed capacitors grown to re-centre band 4, and the band switch shunts were widened (see the note on the band switch gate to plate).

## Attempts

The first five rows were run before the feed, the last four on trial copies of the core with the feed in the parent. Peaks are those of the core's own devices, and the swing at ss is single-ended.

| Attempt | Band 0 at ff | Band 0 peak at ff | Peak at ff, all bands | Band 7 at ss | Range and overlap |
|---|---|---|---|---|---|
| 48 um pair on the 1.07 nH coil, tap on the rail | 4.42 GHz | 2.20 V | 2.20 V | starts, 0.69 V | 3.79 to 4.46 GHz, 102% (ff) |
| 48 um pair on a 0.89 nH coil | 4.47 GHz | 2.14 V | not run | starts | not run |
| 34 um pair, 0.89 nH | 4.48 GHz | 2.02 V | not run | does not start | not run |
| 24 um pair, 0.89 nH, smaller tank capacitance | 5.1 GHz | 1.99 V | not run | does not start | not run |
| 48 um pair, 0.89 nH, gates coupled through 0.2 pF MIM and biased at 0.8 V | 4.66 GHz | 2.00 V | not run | does not start | not run |
| 16 ohm feed (ff), gates on the tank | 4.45 GHz | 1.946 V | 1.954 V, on a band switch | starts, 0.52 V | 3.80 to 4.50 GHz, 133% (ff) |
| 20 ohm feed (ff), gates on the tank | 4.45 GHz | 1.923 V | 1.952 V, on a band switch | starts, 0.47 V | 3.80 to 4.50 GHz, 142% (ff) |
| 16 ohm feed, shunts widened 2.5 times | 4.43 GHz | 1.942 V | 1.942 V | starts | 3.64 to 4.36, 3.46 to 4.21, 3.79 to 4.47 GHz, at least 141% (tt, ss, ff) |
| 18 ohm feed, shunts widened, varactors 0.86 wide, fixed capacitors re-centred (the cell as it stands) | 4.44 GHz | 1.924 V | 1.925 V | starts, 0.50 V | 3.65 to 4.35, 3.47 to 4.20, 3.81 to 4.48 GHz, at least 115% (tt, ss, ff) |

The rows with the 0.89 nH coil, the 34 um and 24 um pairs and the coupled gates were run with ideal 40 fF loads in place of the divider and buffer. The feed rows were run with the divider and buffer cells on the tank. Kp at vcm rose by 18% with the 16 ohm feed and by 23% with the 20 ohm feed, and the narrower varactors bring the rise back to about 6%. Coupling the gates through MIM was not needed once the feed was in, because the pair still starts in band 7 at ss with its gates on the tank.

With the feed in place the core's worst pair at ff is a varactor gate to its n-well (1.925 V), where the bottom of the swing dips about 35 mV below ground with the well on vdd at 1.89 V, and the band switches follow at 1.92 V. The feed also cut the oscillator power at tt from 6.1 to 4.5 mW and the swing at ss in band 7 from 0.69 to 0.50 V single-ended. The divider chain driven from this oscillator still divides by 32 in bands 0 and 7 at tt and ss (benches/divider.py --vco).
