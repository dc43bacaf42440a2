# Varactor gain spread at the crossings

With vcm at vdd/2 the varactors only started to invert about 0.3 V below vcm, so Kp at vcm sat on the
steep start of their curve and followed the pfet_01v8_lvt threshold with temperature. At the slow
corner at -40 C, Kp at vcm fell to 117 MHz/V and Ki to 66 MHz/V (benches/vco.py --corner ss --temp -40),
and at the fast corner at 125 C with 1.71 V and 0.855 V supplies they rose to 470 and 257 MHz/V
(benches/vco.py --corner ff --temp 125 --vdd 1.71 --vosc 0.855). The spread of 4 to 1 was wider than
the pump trim covers.

vcm now comes from a replica of the proportional varactor (see the note on the vcm replica), and
the same two runs give 289 and 347 MHz/V for Kp and 243 and 293 MHz/V for Ki at vcm, a spread of
1.2 to 1. Range and overlap are met at both crossings (3.539 to 4.223 GHz with 49% overlap, and
3.759 to 4.537 GHz with 262% overlap). The overlap at ss and -40 C is the smallest of all runs,
because vcm is highest there and the integral varactor has the least room above it.

## Kp at vcm over temperature

Each run is at the corner's process and supply, with the temperature changed alone.

| Corner | -40 C | 27 C | 125 C | Change from -40 to 125 C |
|---|---|---|---|---|
| tt, Kp | 288 MHz/V | 296 MHz/V | 308 MHz/V | +7.0% |
| ss, Kp | 289 MHz/V | 293 MHz/V | 303 MHz/V | +5.0% |
| ff, Kp | 288 MHz/V | 298 MHz/V | 313 MHz/V | +8.5% |
| tt, Ki | 242 MHz/V | 249 MHz/V | 260 MHz/V | +7.2% |
| ss, Ki | 243 MHz/V | 248 MHz/V | 256 MHz/V | +5.3% |
| ff, Ki | 242 MHz/V | 251 MHz/V | 263 MHz/V | +8.8% |
| tt, vcm | 1.230 V | 1.126 V | 0.990 V | |
| ss, vcm | 1.263 V | 1.158 V | 1.022 V | |
| ff, vcm | 1.199 V | 1.097 V | 0.962 V | |

The figures are from `benches/vco.py --corner C --temp T`, with the corner's own temperature run
as `--corner C`. Kp still rises by 5 to 9% from -40 to 125 C, because the varactor's peak gain
itself rises by 5 to 8% over that range and vcm keeps close to the same share of it. At ff and
125 C on the 1.89 V supply the tank peaks at 1.946 V, within the 1.95 V limit but closer to it than
at any corner.
