# Varactor threshold leaves no gain at vcm

With its n-well on vdd, a pfet_01v8 varactor only inverts where its gate falls about 0.85 V below the control node, because the well sits 0.9 V above the source and raises the threshold. The tank never swings below about 0 V, so vp had to pass 1.1 V before the proportional varactor moved, and Kp at vcm was 64 MHz/V (varactors as pfet_01v8 l=0.35, tt, band 3, vp swept with vi at vcm). AC-coupling the gates cannot help, because the gate to n-well pair must stay within 1.95 V and so the gate can never go lower than the tank already takes it.

The varactors are now pfet_01v8_lvt, whose inversion starts about 0.15 V earlier, and Kp at vcm rose to 270 MHz/V in the same run. Below about 0.6 V on vp or vi the varactors are still flat, so the smallest gains over the 0.3 to 1.5 V window stay under 11 MHz/V at every corner.
