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

## Fix and results

The schematic and the layout script carry the new sizes, and the drawn core passes DRC and LVS
and catches its planted missing via (`signoff run signoff/vco_core.toml`, SIGNOFF PASS). The runs
below are on the redrawn and re-extracted core (working tree of 2026-12-25 on 8a3c87e):

| Conditions | Stress case, band 1 | Device |
|---|---|---|
| ff, 125 C, high passives | 1.9225 V at 2.222 ps | bit-0 series switch, b0 to its plate |
| ff, 125 C, low passives | 1.9213 V at 2.222 ps | the same |
| ff, -40 C, high passives | 1.9219 V at 0.278 ps | a proportional varactor's gate to its n-well |
| ff, -40 C, low passives | 1.9373 V at 0.278 ps | the same |
| ff, 125 C, high passives, band 2 | 1.9204 V at 2.222 ps | bit-1 shunt, b1 to its plate |
| ff, 125 C, high passives, band 4 | 1.9165 V at 2.222 ps | bit-2 shunt, b2 to its plate |

The off switches' drain junctions add to the bank's smallest capacitance, so the top of the range
fell and the band step shrank. The after column is from `benches/vco.py --corner C` at each corner
on that tree, and its core bench margins from the `signoff run signoff/vco_core.toml` above:

| Row, `benches/vco.py` | Before (CI run of 5d49a09) | After |
|---|---|---|
| Range at tt | 3.680 to 4.323 GHz | 3.675 to 4.260 GHz |
| Range at ss | 3.540 to 4.211 GHz | 3.535 to 4.147 GHz |
| Range at ff | 3.808 to 4.413 GHz | 3.802 to 4.354 GHz |
| Band overlap, tt, ss, ff | 91.6, 91.9, 104.4% | 107.8, 106.1, 122.0% |
| Band step, tt, ss, ff | | 63.6, 66.3, 58.8 MHz |
| Peak at the sign-off corners, tt, ss, ff | 1.841, 1.752, 1.924 V | 1.824, 1.736, 1.908 V |
| Core bench range margin, tt, ss, ff | 230.8, 145.7, 82.7 MHz | 196.4, 79.2, 88.7 MHz |

The fixed capacitors were not re-centred. The top of the range keeps 47 MHz above 4.10 GHz at ss,
and 21 MHz at ff, 125 C with high passives (3.483 to 4.121 GHz), while the slow and cold crossing
with low passives keeps only 26 MHz below 3.90 GHz at its bottom (3.874 to 4.406 GHz), so a shift
up would trade one thin margin for another. Band 7 still starts at ss in the core bench.

The smaller band step also widens each band's span inside the monitor's window against the step.
The drift bench at ss (`benches/drift.py --corner ss --jobs 2`) now holds lock on all four ramps,
with 32.9 mV to the top trip and 91.1 mV to the bottom one, where the same bench on the core as
drawn before dropped lock at the top trip (-1.5 mV); bandwidth 2.45 to 3.38 MHz and phase margin
68.4 deg after the drift, and no calibration misses.
