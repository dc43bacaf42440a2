# Sizing error in the A1 = 0 branch

In SKY130 the tap (0.9 V) is below twice the triode threshold of the pair (1.0 V), so the cosine balance of the first harmonic only holds with A1 = 0 and B1 comes from a quadratic. The first sizing took half the right constant term under the root, which raised B1 and a0 and put the border design at 0.89 nH and 90 um. With the root corrected (python3 -m lacus.oscillator, tt) the border design is 1.07 nH and 75 um at 6 mW, and the coil and bank were rescaled to it.

The larger coil raised the tank peak in band 0 at tt from 1.93 V to 1.99 V (benches/vco.py, tt), because R_eq grows with L at a fixed Q.
