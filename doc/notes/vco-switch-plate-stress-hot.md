# Band switch gate to plate at the fast corner and 125 C

At ff, 1.89 V, 0.945 V tap and 125 C the on bank switch of bit 0 came within 1.2 mV of the 1.95 V
thin-oxide limit, gate to plate. The oscillator bench's stress case (`benches/vco.py --corner ff
--temp 125 --passives high --stress 1`) runs band 1 alone with vi ramped from 0.3 V to vdd - 0.03 V
at vp = vcm, then vp 0.85 V below and above vcm (stopped at a rail) with vi at 0 V and at vdd, and
halves the time step until the peak moves by less than 0.1 mV. On the working tree of 2026-12-25 on
8a3c87e, with the core as drawn there, it read:

| Passives | Peak at 4.444, 2.222, 1.111 ps | Device |
|---|---|---|
| res and cap high | 1.9486, 1.9488, 1.9488 V | bit-0 series switch, b0 to its plate |
| res and cap low | 1.9479, 1.9479 V | the same |

Bits 1 and 2 in their own highest bands (2 and 4) read 1.9448 and 1.9369 V with high passives. At
-40 C the bit-0 switch read 1.9246 V with high passives, and with low passives the worst pair was
a varactor's gate to its n-well at about 1.939 V.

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
fingers of 5 um and no longer fit between the bank's resistor columns. The last row keeps the
rows short: every bank finger is now 10 um wide, with three series fingers a unit (30 um) and
two shunt fingers a unit on each plate (20 um). Bit 2's row is 28 fingers long, shorter than
before, and each bit's row is 5 um taller.

Drawn that way with the bank's capacitors unchanged, the core read 1.9225 V (high passives) and
1.9213 V (low) at 125 C, but the off switches' drain junctions added 42 fF a side to band 0 and
5 fF to band 7 at ss (core bench), so the top of the range fell by 64 MHz at ss and every band
between moved down with it. The model bench then put 4.00 GHz at ss 8 MHz above band 1 at the
search's count point, so the search ended in band 0 and the one-band step path took 10.25 us
against the 10 us limit (sign-off run of 22c2124 on a clean clone, stopped after the model and
drift benches). Scaling that corner's tuning tables by -1 to +1.5% in a scratch run of the model
gave a worst lock time between 9.29 and 10.25 us, so the row depends on where the targets fall
against the bands, and the bands were put back where they were.

## Fix

The switches keep the sizes above. Each unit capacitor grows from 5.95 to 6.17 um a side, 5.5 fF
more at typical (the kit's 2.0 fF/um2 and 0.19 fF/um), which the on switch puts in the tank, and
the fixed capacitors shrink from 16.7 to 16.0 um a side, 46 fF less. With the off unit's larger
junction capacitance, band 0 and band 7, and the bands between them, land where they were before
the switches were widened. The drawn core
passes DRC and LVS and catches its planted missing via (`signoff run signoff/vco_core.toml`,
SIGNOFF PASS). Every run below is on the working tree of 2026-12-25 on 22c2124 with these sizes,
the core of b300bc8.

| Conditions | Stress case | Device |
|---|---|---|
| ff, 125 C, high passives, band 1 | 1.9264 V at 2.222 ps | bit-0 series switch, b0 to its plate |
| ff, 125 C, low passives, band 1 | 1.9250 V at 2.222 ps | the same |
| ff, 125 C, high passives, band 2 | 1.9237 V at 2.222 ps | bit-1 shunt, b1 to its plate |
| ff, 125 C, high passives, band 4 | 1.9189 V at 2.222 ps | bit-2 shunt, b2 to its plate |
| ff, -40 C, high passives, band 1 | 1.9261 V at 0.556 ps | tank node tp to the varactors' n-well on vdd |
| ff, -40 C, low passives, band 1 | 1.9433 V at 0.556 ps | the same |

| Row | Before (CI run of 5d49a09) | After |
|---|---|---|
| Range at tt, `benches/vco.py` | 3.680 to 4.323 GHz | 3.684 to 4.331 GHz |
| Range at ss | 3.540 to 4.211 GHz | 3.544 to 4.220 GHz |
| Range at ff | 3.808 to 4.413 GHz | 3.812 to 4.421 GHz |
| Band overlap, tt, ss, ff | 91.6, 91.9, 104.4% | 88.8, 87.9, 101.2% |
| Peak at the sign-off corners, tt, ss, ff | 1.841, 1.752, 1.924 V | 1.827, 1.740, 1.910 V |
| Core bench range margin, tt, ss, ff | 230.8, 145.7, 82.7 MHz | 226.4, 155.0, 79.2 MHz |
| Lock time, `benches/model.py`, tt, ss, ff | 9.42, 9.62, 9.06 us | 9.07, 9.67, 9.13 us |
| Range at ss, -40 C, 1.71 V, low passives (crossing A') | 3.880 to 4.470 GHz | 3.885 to 4.474 GHz |

The model bench's bandwidth after trim is 2.99 to 3.12, 2.95 to 3.20 and 2.97 to 3.06 MHz and
its phase margin 66.8, 69.9 and 62.9 deg at tt, ss and ff. Band 7 still starts at ss in the core
bench. The slow and cold crossing with low passives keeps 15 MHz below 3.90 GHz (crossings
record).

With the bands back where they were, the drift bench at ss (`benches/drift.py --corner ss --jobs
2`) again drops the ramp of 4.00 GHz calibrated at 125 C in band 1 at the window's top trip (-4.2 mV
at the drop, which is vi's overshoot when the ramp stops, not the shortfall), and lock_drift stays
on the pending list. Its bandwidth after the drift is 2.40 to 3.43 MHz, its phase margin 68.2 deg,
and no calibration target misses. With the capacitors as they were, the 66 MHz band step at ss had
let all four ramps hold, with 32.9 mV to the top trip.
