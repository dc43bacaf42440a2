# vi preset shares charge with the vcm decoupling

Closing the preset gate puts Ci (1.6 pF) across the vcm node, whose 6 pF of decoupling then dips by about 0.11 V and recovers through the divider. With 16 kohm divider resistors (8 kohm Thevenin) vi was still 11.7 mV short of vcm 0.2 us after a preset from 0.3 V at ss. The divider resistors are now 12 kohm (75 uA from vdd), which leaves 4.6 mV at ss and 1.8 mV at tt.

Shown by a preset step from vi = 0.3 V at tt, ss and ff on the filter alone (build/runs/pump/lfcheck); the pump bench now reports preset_settle_ns (145 ns to 1% at tt).

Ci now returns to vcm, and vcm comes from a low-impedance follower rather than a divider. Closing the
preset then only discharges Ci through the switch, and the current leaves and re-enters the vcm node
through Ci's other plate, so vcm no longer dips at the preset. The divider and its 75 uA are gone.
The preset from the bottom level to vcm now takes 17 to 43 ns to come within 5 mV (`benches/lf.py`
at tt, ss and ff, -40 to 125 C, preset_settle_ns).
