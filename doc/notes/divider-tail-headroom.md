# First CML stage starved by the tank common mode

With the clock pair driven straight from the tank (0.85 V common mode) and standard-threshold nfet_01v8 devices, the shared tail node sat at 0.1 to 0.2 V, so the l=1 tail mirror was in triode and each latch carried 0.3 mA instead of 0.8 mA. The latches never regenerated, and the chain stayed at its symmetric state with no output at tt and 4 GHz (benches/divider.py, tt, 4.0 GHz, 0.8 V peak). A short nfet_01v8 needs about 1.0 V of gate drive for 75 uA per um, which leaves no room for three devices stacked on 0.85 V.

The clock is now coupled through 80 fF MIM capacitors onto switch gates biased at 0.67 vdd from a resistor divider, and the switches and both latch pairs are nfet_01v8_lvt. The tank then sees about 10 fF a side.
