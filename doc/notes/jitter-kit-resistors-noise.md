# Kit resistors silent in the noise runs

The first noise run of the loop filter at ss gave Rp only 1.3 to 7.4% of the filter's noise on vp
and vi, and the tap-level divider that sets vcm almost none, while the filter's MOS devices made up
the rest. The whole spectrum at 100 kHz was 3.0e-11 MHz^2/Hz of oscillator frequency.

Cause: the kit writes the body of sky130_fd_pr__res_xhigh_po as a resistor whose value is an
expression of its own terminal voltages, and sky130_fd_pr__res_iso_pw the same way. ngspice turns such
a resistor into a behavioural source, which has no thermal noise, so .noise counts only the heads of
an xhigh_po (about 90 ohm each) and only the well diodes of an iso_pw. On a lone xhigh_po_0p69 of
l = 4.1 at tt the kit cell gives 1.7 nV/rtHz, against the 14.6 nV/rtHz of 4 k T R that the copy below
gives, and on the bias cell's iso_pw at ss it gives 40 pV/rtHz against 20 nV/rtHz. This is the same conversion that
drops tc1 and tc2 on these bodies.

Fix: the jitter bench's noise decks run on `benches/kit_resistors_plain.spice`, bench-side copies whose
bodies are plain resistors at the kit's value at their bias (xhigh_po within 0.1% at the filter's
bias, iso_pw within 0.5% at 0.38 V across it), with the kit's heads, parasitics, diodes and
mismatch. `lacus.noise.with_noisy_resistors` points a netlist at them, and `tests/test_noise.py`
holds the kit's silence and the copy's 4 k T R in ngspice. With the copies the filter's noise at
100 kHz is 1.9e-10 MHz^2/Hz, the divider's 26 kohm gives 58% of it and Rp takes over above a few
megahertz, as the jitter budget of the design review expects.

Run: `python3 benches/jitter.py --corner ss` and the filter deck on its own, working tree of
2026-12-24 on fc8ac80.
