# Varactor gain spread at the crossings

The varactors only start to invert about 0.3 V below vcm, so Kp at vcm sits on the steep start of their curve and follows the pfet_01v8_lvt threshold with temperature. At the slow corner at -40 C, Kp at vcm fell to 117 MHz/V and Ki to 66 MHz/V (benches/vco.py --corner ss --temp -40), and at the fast corner at 125 C with 1.71 V and 0.855 V supplies they rose to 470 and 257 MHz/V (benches/vco.py --corner ff --temp 125 --vdd 1.71 --vosc 0.855). The spread of 4 to 1 is wider than the pump trim covers, and it is not mended yet. Range and overlap were met at both crossings (3.55 to 4.26 GHz with 49% overlap, and 3.68 to 4.41 GHz with 263% overlap).

These figures are from the oscillator with its tap feed. Before the feed they were 113 and 64 MHz/V cold at ss and 456 and 249 MHz/V hot at ff, so the feed leaves the spread as it was.
