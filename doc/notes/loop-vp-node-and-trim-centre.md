# Phase margin and trim centre after the pump and node measurements

The first model bench runs on the repaired oscillator, filter and bias missed the phase-margin row at
every corner: 51.4, 50.0 and 53.5 degrees at tt, ss and ff after trim (limit 55), with the bandwidth
still inside 2 to 4 MHz (`python3 benches/model.py --corner C`, cells with the first-cut pump). Three
measured effects, none of them in the loop budget, added up.

| Effect | Budget | Measured at tt | Source |
|---|---|---|---|
| Capacitance of the vp node | Cp, 0.40 pF | 1.78 pF: Cp 0.41 pF, the pump output 0.68 to 0.95 pF (almost all of it the replica op-amp's sensing input), the varactors and wires the rest | node deck of the model bench, a current step into vp with the tank oscillating; the pump alone by its AC admittance |
| Charge of a pfd pulse against the DC current times the skew | 1 | 1.27 for both pumps (1.12 to 1.51 over 100 to 340 ps, lead below lag) | pulse-gain deck of the transistor pfd and both pumps on held outputs |
| Ki at vcm | 150 MHz/V average | 249 MHz/V at vcm, 151 MHz/V averaged over 0.3 to 1.5 V | vco bench |

The node capacitance put the proportional pole near 4.5 MHz instead of 20 MHz. The pulse gain raised
the loop gain by 27%, which the trim then took out by moving the typical die to code 3 of 0 to 15, so a
die with 1.6 times the typical gain ran out of codes and ended 27% high (lacus.model trim_spread on the
typical parameter set). The high Ki at vcm raised the integral gain by about 1.5 times, and with Ki at
twice that the margin fell to about 45 degrees (lacus.model margin_sweep).

## Fix

- Cp shrinks to 0.10 pF, because the pumps and varactors already set the pole.
- The replica op-amp senses the pump output through a series resistor, so the pump adds almost nothing
  to vp above loop frequencies.
- Rp falls from 20 to 12.9 kohm. The typical die then trims near code 9, and the pole moves up by 1.55
  times. To keep the count difference of the gain count, the forcing rises from one eighth to one
  quarter of the trimmed current, which leaves the forced points at or below about 1.45 V.
- Ci grows from 10.7 to 16.0 pF, so the integral gain returns to the plan's while the integral pump
  keeps its 67 uA and its charge errors stay small.
- The model takes the pulse gains and the node capacitances from the model bench's own decks, and the
  default trim table is generated from the typical parameter set so that the trimmed bandwidth centres
  on 2.83 MHz.
