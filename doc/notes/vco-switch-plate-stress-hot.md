# Band switch gate to plate at the fast corner and 125 C

At ff, 1.89 V, 0.945 V tap and 125 C the on bank switch of bit 0 came within 1.2 mV of the 1.95 V
thin-oxide limit, gate to plate. The oscillator bench's stress case (`benches/vco.py --corner ff
--temp 125 --passives high --stress 1`) runs band 1 alone with vi ramped from 0.3 V to vdd - 0.03 V
at vp = vcm, then vp 0.85 V below and above vcm (stopped at a rail) with vi at 0 V and at vdd, and
halves the time step until the peak moves by less than 0.1 mV. On the working tree of 2026-12-25 on
8a3c87e, with the extracted core as drawn there, it read:

| Passives | Peak at 4.444, 2.222, 1.111 ps | Device |
|---|---|---|
| res and cap high | 1.9486, 1.9488, 1.9488 V | bit-0 series switch, b0 to its plate |
| res and cap low | 1.9479, 1.9479 V | the same |

Bits 1 and 2 in their own highest bands (2 and 4) read 1.9448 and 1.9369 V with high passives. At
-40 C the bit-0 switch read 1.9246 V at 1.111 ps with high passives (25.4 mV inside), and with low
passives the worst pair was tank node tp to the varactors' n-well on vdd, 1.9389 V at 0.556 ps and
still moving by 0.3 mV a halving when the run was stopped.

## Cause

b0 holds the gate at vdd, and the plate rings below ground. The peak falls at vi near 1.0 V,
where the swing is largest. There the plate's waveform holds 32 mV at the oscillation frequency,
the tank's differential current through the series switch with the two shunts beside it, and 30 mV
at twice the frequency, the tank's common mode through the unit capacitors into the shunts. Together
they take the plate 59 mV below ground (scratch copy of the bench's deck with the plate saved, at
2.222 ps). The nfets' on-resistance is largest at 125 C, so the dip is deepest there.

## Attempts

Screens scaled the bank switches' widths, areas and perimeters in a copy of the merged extraction,
then ran the stress case at ff, 125 C with high passives and the core bench at ss (band 0 at vi
0.3 V, the top of the range):

| Switches a unit | Stress peak | Highest frequency, core bench at ss |
|---|---|---|
| series 25 um, shunts 10 um (as drawn before) | 1.9488 V | 4.246 GHz |
| shunts doubled to 20 um | 1.9272 V | 4.212 GHz |
| every switch 1.5 times | 1.9254 V | 4.190 GHz |
| every switch doubled | 1.9161 V | 4.145 GHz |
| series 30 um, shunts 20 um | 1.9233 V | 4.197 GHz |

Doubling only the shunts costs the least range for its gain, but bit 2's row would then hold 52
fingers of 5 um and no longer fit between the bank's resistor columns.

## Attempt 1: wider switches (22c2124)

Every bank finger 10 um wide, three series fingers a unit (30 um) and two shunt fingers a unit on
each plate (20 um), bit 2's row 28 fingers long. The core passed DRC, LVS and its planted missing
via, and the stress case read 1.9225 V (high passives) and 1.9213 V (low) at 125 C. But the off
switches' drain junctions added 42 fF a side to band 0 and 5 fF to band 7 at ss (core bench), so
the top of the range fell by 64 MHz at ss and every band between moved down with it. The model
bench then put 4.00 GHz at ss 8 MHz above band 1 at the search's count point, the search ended in
band 0, and the one-band step path took 10.25 us against the 10 us limit (sign-off run of 22c2124
on a clean clone, stopped after the model and drift benches). Scaling that corner's tuning tables
by -1 to +1.5% in a scratch run of the model gave a worst lock time between 9.29 and 10.25 us, so
the row depends on where the targets fall against the bands. With its 66 MHz band step at ss this
core held lock on every drift ramp at ss, tt and ff.

## Attempt 2: wider switches with the bank re-balanced (b300bc8)

The same switches, each unit capacitor 6.17 um rather than 5.95 um a side (5.5 fF more at typical,
the kit's 2.0 fF/um2 and 0.19 fF/um) and the fixed capacitors 16.0 um rather than 16.7 um (46 fF
less), so that band 0, band 7 and the bands between land where they were. On the working tree of
2026-12-25 on 22c2124 with these sizes:

| Conditions | Stress case | Device |
|---|---|---|
| ff, 125 C, high passives, band 1 | 1.9264 V (23.6 mV inside) at 2.222 ps | bit-0 series switch, b0 to its plate |
| ff, 125 C, low passives, band 1 | 1.9250 V (25.0 mV inside) at 2.222 ps | the same |
| ff, 125 C, high passives, band 2 | 1.9237 V (26.3 mV inside) at 2.222 ps | bit-1 shunt, b1 to its plate |
| ff, 125 C, high passives, band 4 | 1.9189 V (31.1 mV inside) at 2.222 ps | bit-2 shunt, b2 to its plate |
| ff, -40 C, high passives, band 1 | 1.9261 V (23.9 mV inside) at 0.556 ps | tank node tp to the varactors' n-well on vdd |
| ff, -40 C, low passives, band 1 | 1.9433 V (6.7 mV inside) at 0.556 ps | the same |

Range 3.684 to 4.331, 3.544 to 4.220 and 3.812 to 4.421 GHz at tt, ss and ff, overlap 88.8, 87.9
and 101.2%, peak 1.827, 1.740 and 1.910 V, lock time 9.07, 9.67 and 9.13 us, core range margin
226.4, 155.0 and 79.2 MHz (vco_core SIGNOFF PASS), crossing A' 3.885 to 4.474 GHz; the drift bench
at ss dropped the ramp of 4.00 GHz from 125 C at the top trip again (-4.2 mV at the drop). In the
sign-off run of b300bc8 on a clean clone the vco, model, drift, pump, spur, jitter, whole, flow and
logic benches met every row that is not on the pending list (whole loop 19.2 ps, 14.9 mW, model
14.8%), but the loop bench failed at ss: its ten-cycle pilot on transistors started vi at 16.3 V, outside the rails, after its first
open-loop pilot had settled at vi -0.71 V and vp -0.61 V, and at ff one open-loop band deck was
still running after 58 CPU minutes. The pilots' operating points are the bench's known weak point
(note on the pfd's output paths), and they were not mended in the time left.

## State

Neither attempt is adopted: the core stays as drawn on 8a3c87e, where the stress case reads 1.9488
and 1.9479 V on the extracted core, inside 1.95 V by 1.2 and 2.1 mV, and the item stands in the pending list. Attempt 2
waits on the loop bench's pilots at ss and ff.
