# Varactor gate buses missing from the first drawing

LVS of the first drawing found eight varactor devices where the schematic has four, and the tn
port lacking two varactor gates. The script placed the vias from the gate straps and the stacks up
to the tank spines, but drew neither the tp nor the tn bus in metal 2 beneath the varactor rows, so
only the groups whose vias happened to fall on a stack's pad were connected. Both buses now span each
row, and LVS matches.
