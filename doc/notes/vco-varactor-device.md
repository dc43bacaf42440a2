# Thin-oxide pfet as the varactor with vcm from its own replica

The specification names pfet_01v8 for the varactors. Once vcm follows a replica of the varactor, vcm
no longer has to sit at vdd/2, so pfet_01v8 was tried again. A trial copy of the core had both
proportional varactors as pfet_01v8 (127.6 um, l = 0.35, n-well on vdd), and vp was swept from 0.6
to 1.8 V in band 3 with vi at 0.9 V.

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
2.2 V at ff, over the 1.95 V limit. The varactors therefore stay pfet_01v8_lvt.

The sweeps were made with a trial copy of the core, band 3, with the divider and buffer cells on the
tank, at tt and at ss with -40 C and 1.71 V.
