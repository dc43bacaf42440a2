# Proportional pump reference on a ratio of like resistors

## Cause

The loop gain of the proportional path is Kp·Ip·Rp. Ip came from the constant-gm core, which holds within 5 to 9% over temperature, while Rp is an xhigh_po resistor. ngspice drops tc1 and tc2 on a resistor whose value is an expression, and the kit writes the xhigh_po body that way, so Rp reads flat in simulation. With the kit's body law (tc1 = −1.47e-3 − 5e-7·rsheet, tc2 = 2.7e-6, tnom 25 °C) Rp falls from 15.1 to 10.1 kΩ between −40 and 125 °C at tt, and Kp·Ip·Rp would have followed it on silicon.

## Fix

The proportional pump's reference is now vz/Rx. Rx is four xhigh_po_0p69 segments of l = 4.1 µm in series, each the size of Rp, and is placed beside Rp in the layout. Ip·Rp = 4.5·vz·Rp/Rx then holds through xhigh_po's coefficient, modelled or not, and through its sheet corner. vz is the gate voltage of an nfet diode (w 3.25 µm, l 1 µm) that carries one 15 µA unit of the core current. At that density the diode sits below its zero-coefficient point, so vz falls 3 to 7% from −40 to 125 °C, which offsets the rise of Kp at vcm (292.6 to 310.5 MHz/V at tt, 291.5 to 301.2 at ss, 290.7 to 314.4 at ff, band 3).

An error amplifier inside the cell (an lvt nfet pair with its tail mirrored from the diode, and a pfet mirror load) drives the pfet that feeds Rx, and a 4.5 times copy of that pfet gives ibias_p. A 5 pF MIM capacitor on the shared gate sets the dominant pole. The integral pump's reference stays on the core, flat over temperature, because Ci is a MIM capacitor.

## Results

Each corner was run with `python3 benches/bias.py --corner tt` (then ss and ff), which runs the same deck twice: once with the kit's xhigh_po and once with the bench-side copy that carries the kit's coefficients. Kp·Ip·Rp is the product of the bench's ip_rp figures and Kp at vcm in band 3, which the block benches measured at each corner's process and supply and which the bias does not enter. The spread is the largest minus the smallest value, in percent of the 27 °C value.

| Corner | Reading | Ip·Rp −40 °C (V) | 27 °C (V) | 125 °C (V) | Kp·Ip·Rp spread (%) |
|---|---|---|---|---|---|
| tt, 1.80 V | simulated | 0.8843 | 0.8656 | 0.8327 | 0.2 |
| tt, 1.80 V | kit coefficients | 0.8853 | 0.8656 | 0.8306 | 0.4 |
| ss, 1.71 V | simulated | 0.8860 | 0.8647 | 0.8227 | 4.1 |
| ss, 1.71 V | kit coefficients | 0.8872 | 0.8647 | 0.8204 | 4.5 |
| ff, 1.89 V | simulated | 0.8828 | 0.8742 | 0.8512 | 4.2 |
| ff, 1.89 V | kit coefficients | 0.8836 | 0.8742 | 0.8492 | 3.9 |

The two readings of Ip·Rp agree within 0.28% at every point (ip_rp_reading_gap_pct), while ibias_p itself moves from 58.6 to 82.3 µA at tt in the kit reading. At ss Kp·Ip·Rp falls by 4.5% from −40 to 125 °C, and at ff it rises by 4.2%. The tilt of vz is a compromise between the two, because the diode's tilt is steepest at ss, where Kp moves least.

| Corner | ibias_p at 27 °C (µA) | Ii −40, 27, 125 °C (µA) | Start-up from bias_en (ns) | Power at the corner (mW) |
|---|---|---|---|---|
| tt | 66.99 | 63.67, 66.78, 64.25 | 407 | 0.408 |
| ss | 58.21 | 51.07, 54.24, 49.91 | 593 | 0.300 |
| ff | 79.56 | 78.11, 86.00, 85.55 | 323 | 0.506 |

Start-up is the worst of the three temperatures (startup_enable_ns). ibias_p is now the slowest output at ss and −40 °C, because the amplifier slews the 5 pF gate after the core has started; the bias alone took 461 ns there before. With the supply ramped over 1 µs the slowest case is 572 ns, at the ff process and 1.71 V (`python3 benches/bias.py --corner tt --crossings`). The three new branches add about 45 µA.

## Attempts

Characterisation runs of the cell alone at each corner's process and supply gave the figures below, and the saturation margins come from the same cell at 1.71 V. They were scratch operating-point and loop-gain runs, not benches of the project.

| Candidate | Outcome |
|---|---|
| vz from the core unit current into a kit resistor | rejected, every resistor whose coefficient ngspice applies rises: high_po 7 to 16%, generic_po 13 to 22%, n-diffusion 21 to 30% from −40 to 125 °C, the same way as Kp |
| nfet diode w 2 µm | vz falls 0.8 to 4.8%, too little at ff |
| nfet diode w 4 µm | vz falls 5.4 to 8.2% |
| nfet diode w 3.5 µm in the loop | Kp·Ip·Rp spread 1.0, 4.7 and 3.2% at tt, ss and ff, kit reading |
| nfet diode w 3 µm in the loop | 0.3, 3.7 and 4.5% |
| nfet diode w 3.25 µm in the loop | 0.6, 4.2 and 3.8%, kept |
| input pair w 4 µm | tail below its saturation voltage by up to 34 mV at 125 °C |
| input pair w 16 µm | tail 50 mV above saturation, but 44 to 47° of phase margin at −40 °C |
| input pair w 8 µm, 3.2 pF on the gate | 51 to 55° of phase margin at −40 °C |
| input pair w 8 µm, 5 pF on the gate | 56 to 77° over corners, temperatures and both readings, kept |

With the 8 µm pair the tail keeps 12 to 17 mV above its saturation voltage at 125 °C and 1.71 V, and its current stays at 0.89 to 0.90 of the diode's at every corner and temperature, so the margin left is channel-length modulation rather than the edge of triode. Every other device of the new branches keeps at least 0.21 V above saturation at 1.71 V. ibias_p overshoots its final value by at most 5% during start-up.

## Bench-side copy of xhigh_po

benches/xhigh_po_kit.spice holds the copy, and lacus/kit_resistor.py renames every xhigh_po instance of a netlist to it. The copy writes the body's law out with temper. ngspice re-evaluates temper inside the body's expression whenever the temperature changes in a control loop (option temp), so one deck covers −40, 27 and 125 °C. At 25 °C the copy equals the kit. At −40 and 125 °C a long 0p35 body moves by 1.172 and 0.780 of its 25 °C value, the kit's factors at 2000 Ω/sq (`python3 -m pytest tests/test_kit_resistor.py`).
