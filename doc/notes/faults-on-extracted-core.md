# Schematic fault no longer reached the simulated core

The planted fault that wires two bank switch groups to one bit patched only cells/vco_core.spice.
Once every bench simulates the extracted core, that patch changes nothing that the vco bench runs,
and it would have failed LVS without moving band_overlap. The fault now patches the layout script
and the schematic together: bit 1's gate bus is strapped in metal 3 to bit 0's, and the schematic
wires the bit-1 switches to b0, so LVS still matches and the extracted core carries the slip. Its
build step is `make extract`. In the CI run of 845f508 it was caught with an overlap of -15%.
