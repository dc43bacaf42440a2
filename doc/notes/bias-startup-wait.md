# Start-up wait and the proportional pump

The sequencer waits 125 reference cycles (1.0 us) after bias_en with the vi preset closed before it makes the first band count. The start-up deck runs the bias, both pumps idle at trim code 9, and the filter together. It times every output from bias_en to within 1% (the pump references and vbn) or 5 mV (vcm, vi and vp) of its final value, once with the rails long settled and once with bias_en rising as soon as the rails reach their level after a 100 ns ramp (`python3 benches/bias.py --startup --corner ss`, 1.71 V).

| Corner | -40 C (ns) | 27 C (ns) | 125 C (ns) |
|---|---|---|---|
| ss, 1.71 V | 1407 | 1111 | 935 |
| tt, 1.80 V | 1169 | 803 | 691 |
| ff, 1.89 V | 903 | 580 | 514 |

The bias settles within 461 ns and vcm and vi within 250 ns at every corner and temperature. vp is the slow output. As the proportional pump's replica loop comes up, its idle output sources up to about 1.8 uA into vp for about a microsecond, and through Rp this pushes vp up to 36 mV away from vcm. With that pump's output moved to a fixed 1.25 V in a copy of the deck, vp follows vcm within 1 mV after 400 ns at ss and -40 C. A vp 36 mV off vcm moves the oscillator by about 11 MHz, more than the 7.8 MHz resolution of a band count, so the wait must cover it.

A wait of 250 reference cycles (2.0 us) covers the slowest case, 1.41 us at ss and -40 C, with 0.59 us (42%) of margin. If the pump's output is kept quiet during its own start-up, the wait can return to 125 cycles, which is more than twice the 461 ns of the bias.

## Wait shortened to 200 cycles

With the window monitor's buffer presetting vi to the search level, the start-up deck settles every
output within 1134 ns at ss, the slowest being vp at -40 C, and vi within 512 to 759 ns
(`benches/bias.py --startup --corner ss`, working tree of 2026-12-24 on 01cdab1). The bias alone
takes 575 ns at -40 C. The one-band step after a window exit before lock adds 0.5 to 1.1 us to a cold
start, and the model's lock time on that path reached 9.99 us at ss with the 250-cycle wait (model
bench at ss, working tree of 2026-12-24 on edc35b9). The wait is now 200 cycles (1.6 us), which
keeps 0.47 us (41%) over the slowest output and brings the step path back under 9.7 us in the model.
