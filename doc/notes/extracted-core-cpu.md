# Extracted core doubled the oscillator benches' CPU time

Magic writes every finger of the drawn core as its own transistor, 195 in all against 17 in the
schematic. On that netlist the vco bench took 5.8 to 7.1 CPU minutes a corner against about 2.7, and
the model bench 13.7 to 13.9 against 9.6. With the planted faults that rerun those two benches at
every corner, the sign-off would have passed its 180 CPU minutes.

`layout/merge.py` now merges the fingers that share gate, bulk and their pair of source and drain
nets into one device of nf fingers, with widths, areas and perimeters summed on each net, which is
the form of the schematic. Magic's own merge was tried first and dropped. It writes the fingers as
one device with M, which ngspice ignores on the kit's transistor subcircuits (the merged pair did not
start), and it keeps one finger's diffusion areas for the whole device. The merged netlist keeps every
capacitor of the extraction, and signoff holds it to the schematic and to Magic's capacitance as the
core's extracted netlist. At tt the vco bench took 2.9 CPU minutes on it, with the band edges within
6 MHz and the gains within 1.2% of the unmerged run (`benches/vco.py --corner tt` on each netlist).
