# Whole loop at tt settles outside 40 ps

The whole transistor loop at tt, started 300 ps from lock in band 3, comes within 31 ps after 0.15 us and then drifts to a steady +108 to +111 ps with div lagging, vp about 25 mV below vcm and vi creeping up by 20 mV (benches/loop.py whole, corner tt, cells of 01:15, plot doc/plots/lock_tt.png). The proportional path then holds about 7 MHz of the frequency, and the integral path, which should pull vi down while div lags, does not.

The same loop with the oscillator and divider as the fitted phase model settles to +47 ps (the settling run of the same bench), and to 9 ps with the pumps also behavioural. With the behavioural pumps and every other block on transistors the whole loop went to a steady +590 ps with vi rising from 1.19 to 1.29 V (benches/loop.py whole --model cp, corner tt), and with a 10 kohm kit resistor between the integral pump and the integral varactors it ran away to +1.75 ns with vp at 0.5 V (trial copy of cells/lacus.spice, corner tt). So the extra offset comes with the transistor oscillator on vi, and it grows as the pump's output impedance rises. With vp and vi held by sources, the oscillator draws 0.2 to 0.9 uA from vi for 300 ns after its start, which no loop model has yet.

The cause of that current is not isolated yet. The loop was mended by raising the integral pump to 67 uA with Ci scaled to keep Ii/Ci (note on the integral pump current), after which the whole loop settles to 8.5 ps. The oscillator's current on vi over a longer time, a start from a tank already in steady state, and the pfd input skew with the real divider edge against the model's are still to be run.
