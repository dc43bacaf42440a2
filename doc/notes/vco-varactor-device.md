# Thin-oxide pfet as the varactor with vcm from its own replica

The specification names pfet_01v8 for the varactors. Once vcm follows a replica of the varactor, vcm
no longer has to sit at vdd/2, so pfet_01v8 was tried again. A replica puts vcm about 0.3 V below the
varactor's steepest point, where Kp is 92% of its peak, and it can use 0.96 to 1.37 V. The top is the
ceiling that the pumps' balanced range sets on 1.71 V. A device therefore meets the need when its 92%
point lies inside that range at every corner and temperature.

Every attempt was run on a trial copy of the core with only the proportional varactors changed. The
integral varactors stayed pfet_01v8_lvt. vp was swept from 0.6 to 1.8 V in band 3 with vi at 0.9 V and
the divider and buffer cells on the tank, and Kp was read from neighbouring 50 mV steps.

## Attempt 1: n-well on vdd

Both proportional varactors were pfet_01v8 (127.6 um, l = 0.35, n-well on vdd).

| Corner | Kp at 1.0 V | Kp at 1.37 V | Kp at 1.7 V | Steepest point |
|---|---|---|---|---|
| tt, 27 C | 65 MHz/V | 268 MHz/V | 335 MHz/V | above 1.7 V |
| ss, -40 C, 1.71 V | 21 MHz/V | 236 MHz/V | 339 MHz/V | above 1.7 V |

The curve of pfet_01v8 still rises at 1.7 V at both corners. Its point at 92% of the peak therefore
lies above 1.55 V, and a replica of it would put vcm there, beyond the 1.37 V ceiling that the pumps'
balanced range sets at 1.71 V. Held at 1.37 V instead, vcm would sit on the steep start of the curve,
where Kp follows the threshold over temperature, which is the drift the replica is meant to remove.
The lvt device of the same length peaks at 1.3 to 1.6 V (tt, ss and ff, -40 to 125 C), so its 92%
point falls at 0.96 to 1.30 V, inside the pumps' range.

AC-coupled gates biased by a kit resistor were not simulated. The tank's lowest point is already
0.02 to 0.16 V above ground at every corner, so a gate bias low enough to move the curve by the
0.3 V needed would take the gate about 0.3 V below ground and the gate to n-well pair to about
2.2 V at ff, over the 1.95 V limit.

The sweeps were made with a trial copy of the core, band 3, with the divider and buffer cells on the
tank, at tt and at ss with -40 C and 1.71 V.

## Attempt 2: n-well on three quarters of vdd

The n-well of the proportional varactors was moved from vdd to a tap at 0.75 vdd, taken from four
equal xhigh_po_0p35 resistors (l = 6.5 um, about 9 uA) and decoupled by a 30 x 30 um MIM capacitor
(1.8 pF). The device was 122.85 um at l = 0.35 um in 26 fingers, the present core's size. On 1.71 V the
well sits at 1.28 V, so the junction from source and drain to the well is forward biased by 0.09 V
at vp = 1.37 V. The tap rail was not tried, because at 0.855 to 0.945 V it would forward-bias that
junction by 0.43 to 0.52 V at 1.37 V.

The divider and its capacitor settle in about 65 ns, so late in the sweep the well stood 20 to 70 mV
above its DC level. A second run held the well at 0.75 vdd from a source in the trial copy, which
gives the DC curve. The two differ by at most 9 mV at the 92% point. The first rows are attempt 1's
device on the same trial core, for reference.

| Corner | n-well | Kp at 1.0 V | Kp at 1.37 V | Kp at 1.7 V | Steepest point | 92% point |
|---|---|---|---|---|---|---|
| tt, 27 C | vdd | 76 MHz/V | 316 MHz/V | 383 MHz/V | 1.75 V | 1.49 V |
| tt, 27 C | divider, 1.35 V | 114 MHz/V | 333 MHz/V | 373 MHz/V | 1.66 V | 1.41 V |
| tt, 27 C | held at 1.35 V | 124 MHz/V | 346 MHz/V | 382 MHz/V | 1.64 V | 1.40 V |
| ss, -40 C, 1.71 V | vdd | 23 MHz/V | 286 MHz/V | 390 MHz/V | 1.78 V or above | 1.54 V or above |
| ss, -40 C, 1.71 V | divider, 1.28 V | 40 MHz/V | 315 MHz/V | 383 MHz/V | 1.70 V | 1.47 V |
| ss, -40 C, 1.71 V | held at 1.28 V | 48 MHz/V | 331 MHz/V | 396 MHz/V | 1.68 V | 1.46 V |

Lowering the well by 0.43 to 0.45 V moves the curve down by only 0.08 to 0.09 V, because the body
effect of the thin-oxide pfet is weak at these levels. The 92% point stays 0.09 to 0.10 V above the
ceiling at ss and -40 C, so the attempt does not meet the need, and ff was not run. A lower well
would forward-bias the junction inside the pumps' range.

The well bias would cost the divider's 9 uA, the MIM capacitor and an n-well of its own for the
proportional varactors, which now share one well on vdd with the integral varactors, with its own
tap strips and the spacing between wells. The well also carried 11 to 37 mV peak to peak of the
tank's 2f ripple. The junction is the larger cost. In a DC operating point of one varactor at ff,
125 C and 1.71 V with its well at 1.28 V, it draws 1.0 nA from vp at 1.37 V but 12 uA at 1.8 V.
Two varactors then draw more than the divider supplies, so vp near the top rail during acquisition
would lift the well and inject into the substrate through the parasitic vertical pnp.

## Attempt 3: l = 0.15 um in 0.5 um fingers

In the kit's binned model the threshold of pfet_01v8 falls at its shortest length and at narrow
fingers. A capacitance screen of one finger at tt (gate swept, source and drain at 1.37 V, n-well on
vdd) put the midpoint of the capacitance swing at these gate-to-source voltages:

| Device | Midpoint | Swing of capacitance | Cmin / Cmax |
|---|---|---|---|
| pfet_01v8, l = 0.35 um, 4.725 um fingers | 1.00 V | 2.02 fF/um | 0.24 |
| pfet_01v8, l = 0.15 um, 4.725 um fingers | 0.81 V | 0.75 fF/um | 0.37 |
| pfet_01v8, l = 0.15 um, 0.5 um fingers | 0.72 V | 0.78 fF/um | 0.35 |
| pfet_01v8_lvt, l = 0.35 um, 4.725 um fingers | 0.58 V | 2.23 fF/um | 0.22 |

Each proportional varactor of the trial core was therefore pfet_01v8 of 320 um at l = 0.15 um in 640
fingers of 0.5 um, which swings as much capacitance as 122.85 um at l = 0.35 um. Its fixed part is
larger, so XC15 and XC16 were cut from 16.7 to 15.85 um on a side. The n-well stayed on vdd. The ff
runs on 1.71 V used a vosc of 0.855 V.

| Corner | Kp at 1.0 V | Kp at 1.37 V | Kp at 1.7 V | Steepest point | 92% point |
|---|---|---|---|---|---|
| tt, -40 C | 181 MHz/V | 336 MHz/V | 361 MHz/V | 1.67 V | 1.35 V |
| tt, 27 C | 245 MHz/V | 357 MHz/V | 345 MHz/V | 1.51 V | 1.24 V |
| tt, 125 C | 308 MHz/V | 362 MHz/V | 258 MHz/V | 1.31 V | 1.09 V |
| ss, -40 C, 1.71 V | 151 MHz/V | 356 MHz/V | 378 MHz/V | 1.61 V | 1.36 V |
| ss, 27 C, 1.71 V | 228 MHz/V | 382 MHz/V | 341 MHz/V | 1.47 V | 1.26 V |
| ss, 125 C, 1.71 V | 309 MHz/V | 378 MHz/V | 219 MHz/V | 1.29 V | 1.11 V |
| ff, -40 C, 1.71 V | 250 MHz/V | 374 MHz/V | 386 MHz/V | 1.61 V | 1.27 V |
| ff, 125 C, 1.71 V | 356 MHz/V | 374 MHz/V | 228 MHz/V | 1.23 V | 1.00 V |
| ff, -40 C, 1.89 V | 203 MHz/V | 322 MHz/V | 351 MHz/V | 1.78 V or above | 1.38 V or above |

The curve is broader than attempt 1's and starts about 0.25 V earlier. Its top is flat within 2%
over 0.15 to 0.25 V, so the steepest point is less certain than the 92% point. On 1.71 V the 92% point
lies at 1.00 to 1.36 V at every corner and temperature that was run, inside the 0.96 to 1.37 V range,
with 13 mV to spare at ss and -40 C and 41 mV at ff and 125 C. At tt on 1.8 V it lies at 1.09 to
1.35 V. At ff and -40 C on 1.89 V the curve still rises at 1.8 V and its 92% point lies above 1.38 V.
The 1.37 V ceiling belongs to 1.71 V, and the pumps' balanced range on 1.89 V has not been measured.
With the held well of attempt 2 added, the 92% point at ss and -40 C falls to 1.31 V (Kp 190, 379 and
369 MHz/V at 1.0, 1.37 and 1.7 V), 58 mV under the ceiling, at the costs of attempt 2.

Over temperature the 92% point falls by 1.6 mV/K at tt and 1.5 mV/K at ss, where the lvt replica's
vcm falls by 1.45 mV/K. A replica that holds vcm at the 92% point holds Kp within 1.5% from -40 to 125 C
(333, 335 and 335 MHz/V at tt, 353, 358 and 354 MHz/V at ss). Held at the 27 C point instead, Kp would
rise by 18 to 20% (306 to 361 MHz/V at tt, 320 to 384 MHz/V at ss). At the vcm that the present lvt
replica gives on the running tank (note on the replica), Kp is 303, 303 and 305 MHz/V at tt and 323,
321 and 320 MHz/V at ss, 83 to 84% of the peak, because the curve is broad there.

The attempt meets the need on the schematic core at every corner and temperature run on 1.71 V and at
tt, but with 13 mV to spare at ss and -40 C. It was not adopted. Adopting it would take these steps:

- Redraw the proportional varactors of vco_core as 640 fingers each where they have 26, extract again,
  and re-centre the bands. Band 3 at vp = 1.2 V ran 101 MHz lower than with attempt 1's device on the
  same trial core at tt (4.267 against 4.368 GHz), which by the band step is about 0.1 pF per side more
  to take out of XC15 and XC16.
- Decide the replica. Redrawn as the same device, it puts vcm at the 92% point, 1.357 V at ss and
  -40 C. Kept as lvt, it gives the flat Kp above but no longer follows the varactor's own threshold
  over process.
- Check the proportional path again, because the varactors load vp more. One varactor alone at tt,
  with its gate at 0.78 V, puts 404 fF on vp at 1.37 V where the lvt device puts 310 fF, and 240 fF
  at 1.0 V against 72 fF.
- Change the integral varactors as well, since the specification names pfet_01v8 for both paths.
  In the screen the device inverts 0.14 V later than lvt, which would raise the bottom of the lock
  window by about as much. This was not run.

The extracted core, sf and fs, mismatch and ff at 27 C were not run. Leakage from source and drain to
the well is 2.7 nA per varactor at ff and 125 C. The varactors stay pfet_01v8_lvt.

## Runs of attempts 2 and 3

Every sweep of attempts 2 and 3 was made on a trial copy of the core on the working tree of
2026-12-24 on fc8ac80, in the run folder /work/runs/varactor, with
`python3 sweep.py LABEL --cells FOLDER --corner CORNER [--temp T] [--vdd V --vosc V]`. It runs
benches/vco.sp on the trial cells. The folders are cells_a1 (attempt 1's device), cells_a2 (divider),
cells_a2h (held well), cells_a3 and cells_a23 (attempt 3 with the held well). The capacitance screen
and the DC junction and vp loading points are cv/screen.py, cv/dc.py and cv/junction.py there.
