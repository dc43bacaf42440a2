# Phase margin lost to the vp node capacitance

The loop budget placed the proportional pole at 20 MHz with Rp = 20 kohm and Cp = 0.40 pF. The vp node also carries the proportional pump's output, with its switches and the replica op-amp's input, the proportional varactors and the wiring, and all of it acts in parallel with Cp at loop frequencies. The model bench therefore reads Blocks.cp and Blocks.ci as whole node capacitances. It measures them with the oscillator running in band 3, the filter and both idle pumps on the nodes, and a current step into vp and then into vi. The capacitance is the step current over the jump in the slope of the node voltage against vcm.

With Cp at 0.40 pF the vp node held 1.78 pF at tt, which put the pole at 4.5 MHz. The phase margin after trim fell below the specification's 55 degrees at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| vp node, pF (cp_pf) | 1.78 | 1.90 | 1.73 |
| Filter Cp, pF (cp_filter_pf) | 0.41 | 0.46 | 0.36 |
| vi node, pF (ci_pf) | 13.9 | 15.5 | 12.5 |
| Filter Ci, pF (ci_filter_pf) | 10.75 | 12.06 | 9.51 |
| phase_margin_deg | 51.4 | 50.0 | 53.5 |
| drift_phase_margin_deg | 46.6 | 45.8 | 47.7 |

The same Blocks with the filter's own Cp in place of the vp node gave 68.8, 69.8 and 68.0 degrees (lacus.model after_trim), so the extra node capacitance alone cost about 16 degrees. An AC run of the idle proportional pump at tt with its output held at 1.125 V showed 0.93 pF on that output at 10 MHz, the largest share. The varactors and wires held about 0.44 pF.

These figures come from `python3 benches/model.py --corner tt` (ss, ff) on the repaired filter, oscillator core and bias with the first-cut pump. The node records are in the run folders build/runs/model/CORNER/TEMPERATURE/node, where node.txt holds vp and vi against vcm around the two current steps.

Cp was then cut to 0.10 pF. The vp node fell to 1.43, 1.49 and 1.40 pF at tt, ss and ff (pump of the cascode repair). The filter's Rp then fell to 12.9 kohm and Ci grew to 16.0 pF, and the op-amp's sensing input on the pump output went behind a kit resistor. The vp node is now about 0.6 pF at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| vp node, pF (cp_pf) | 0.60 | 0.59 | 0.62 |
| Filter Cp, pF (cp_filter_pf) | 0.105 | 0.119 | 0.091 |
| vi node, pF (ci_pf) | 17.5 | 19.5 | 15.5 |
| Filter Ci, pF (ci_filter_pf) | 16.1 | 18.1 | 14.3 |
| phase_margin_deg | 66.3 | 68.8 | 63.4 |

These come from `python3 benches/model.py --corner tt` (ss, ff) on the cells of 17:20 with the trim table generated from the tt Blocks of that run.

With most of the vp node now in the pump and varactors rather than in Cp, the planted fault that enters Cp with ten times its area no longer fails the phase margin row. At tt it raised the vp node to 1.50 pF and gave 59.2 degrees against 66.3 (`python3 benches/model.py --corner tt` in a copy of the project with the fault's patch applied), which still meets the specification's 55 degrees.
