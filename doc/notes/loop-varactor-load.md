# Varactor load in the settling run's fitted oscillator

The settling run of the `loop` bench replaces the oscillator and divider by a model fitted to open-loop
pilots of the transistor deck. Up to the sign-off run of b8f3ae2 that model put no capacitance on vp
and vi. Once the filter's Cp went to 0.035 pF, the run's vp node was 0.08 to 0.09 pF against about
0.6 pF on the transistor core, and the model against the run missed the specification's 20% at ss
(19.2, 22.1 and 12.9% of the step at tt, ss and ff).

## Measurement

The bench now measures the load itself at its own corner, in the band it fits, with vp at vcm and vi
at the level the fit gives for 4.0 GHz. The deck `benches/loop_varactor.sp` runs the oscillator with
its tank loads (two CML dividers, the output buffer with 200 fF a side, and the bias for vbn), holds
vp and vi through 50 ohm, and steps each by 20 mV across its operating level, vp at 10 ns and vi at
14 ns. The charge and the node voltage are averaged over each whole tank cycle in the 2.2 ns before and
after a step, and one straight line and a step are fitted through both windows, because the charge
drifts by about 0.1 fC/ns in a steady run. The capacitance is the charge step over the voltage step.
The figure fails if the node moved more than 10% away from the commanded step, if a cycle strays from
the line by more than 10% of the step's charge, or if either window holds fewer than six cycles.

The fitted subcircuit then carries `Cvp` from vp to vss and `Cvi` from vi to vss, and the model that is
compared with the settling run gets the same capacitors added to the filter and pump nodes it already
measured. The whole transistor loop's own short settling run uses the same fitted subcircuit, and the
model compared with the whole loop gets the same load, since the transistor core carries the
varactors too. Before, that model was given only the filter and idle pumps, 0.08 pF on vp.

The deck costs about 4 CPU seconds a corner on the extracted core. Its source resistance sets how
much of the varactors' ripple at twice the tank frequency stays on vp. At tt with vp and vi at 1.1 V,
10, 50 and 200 ohm gave 0.527, 0.541 and 0.556 pF on vp and 0.447, 0.453 and 0.468 pF on vi.

## Results

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Band | | 3 | | 1 | | 5 |
| Varactor load on vp, pF | none | 0.540 | none | 0.505 | none | 0.566 |
| Varactor load on vi, pF | none | 0.534 | none | 0.582 | none | 0.498 |
| Model against the settling run, % of the step | 19.2 | 2.7 | 22.1 | 5.1 | 12.9 | 5.4 |
| Same model without the load, % of the step | | 7.0 | | 11.4 | | 6.2 |
| Settled phase error, ps | 2.9 | 12.4 | 8.7 | 26.6 | 9.1 | 11.8 |
| Lock flag | 1 | 1 | 1 | 1 | 1 | 1 |
| Ten-cycle ratio and sign | 32, 1 | 32, 1 | 32, 1 | 32, 1 | 32, 1 | 32, 1 |
| CPU minutes of the bench | | 9.4 | | 9.8 | | 10.4 |

The before figures are those of the sign-off run of b8f3ae2. The after figures come from
`signoff sim signoff/lacus.toml loop --corner C -j 1 --out DIR` at tt, ss and ff, run side by side on
the extracted core. The three runs took 9.4, 9.9 and 10.5 minutes of wall time.

With the load, the settling run's vp node is 0.62, 0.60 and 0.64 pF, close to the 0.63, 0.58 and 0.60
pF that the model bench measures on the whole node of the transistor core (note on the heavier
proportional node of the extracted core). The settled error rose. The run stops at its first check
with lock asserted, and there the error at tt and ss still shrinks by 0.3 to 0.5 ps a cycle, so these
figures read the tail of the step response rather than a static offset.

The `whole` bench at tt, whose short settling run now uses the loaded subcircuit, gave 27.8 ps
settled error and 14.66 mW, against 26.5 ps and 14.7 mW in the sign-off run of b8f3ae2
(`signoff sim signoff/lacus.toml whole --corner tt -j 1 --out DIR`, 11.9 CPU minutes). Its settling
run gave vi 1.2632 V for the start of the transistor loop. Its model, with the varactor load on
its nodes (0.622 pF on vp), differs by 15.2% of the step, and by 14.9% without it, against 14.8% in
the sign-off run of b8f3ae2. Over the 38 cycles of that run the proportional pole matters little.
