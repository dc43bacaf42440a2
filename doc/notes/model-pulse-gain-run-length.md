# Run length of the pulse-gain deck

The pulse-gain deck runs six pulse trains through the pfd into both pumps, at skews of 100, 200
and 340 ps of both signs, and took 62 s at tt. It ran 48 ns a train and averaged pulses 3 to 6.
It runs in every block measurement (the model bench, the drift bench at three temperatures, the Cp
fault) and in the loop and whole benches, 19 times in a sign-off, so it cost about 20 CPU minutes.

The deck that the loop bench wrote at tt (outside CI, with the pulse deck of 6bf3c82) was run once to
48 ns with the charge of every pulse printed (fC, pulses 1 to 6, each from the middle of the cycle
before it to the middle of the cycle after it):

| Skew | proportional pump | integral pump |
|---|---|---|
| +100 ps | 7.4115, 7.4340, 7.4370, 7.4372, 7.4367, 7.4360 | 7.9173, 7.9398, 7.9343, 7.9274, 7.9205, 7.9138 |
| +200 ps | 15.6710, 15.7377, 15.7433, 15.7418, 15.7387, 15.7355 | 16.1563, 16.2091, 16.1878, 16.1637, 16.1404, 16.1187 |
| +340 ps | 27.4268, 27.5354, 27.5452, 27.5396, 27.5310, 27.5230 | 27.8786, 27.9519, 27.9082, 27.8573, 27.8090, 27.7640 |
| -100 ps | -10.2592, -10.2702, -10.2711, -10.2698, -10.2679, -10.2660 | -9.7740, -9.7568, -9.7298, -9.7042, -9.6805, -9.6587 |
| -200 ps | -18.4337, -18.4776, -18.4803, -18.4790, -18.4765, -18.4739 | -17.9419, -17.9419, -17.9004, -17.8607, -17.8236, -17.7895 |
| -340 ps | -29.3880, -29.4476, -29.4530, -29.4514, -29.4490, -29.4460 | -28.8989, -28.8959, -28.8357, -28.7775, -28.7240, -28.6720 |

From the second pulse on, the proportional pump's charge holds within 0.08%. The integral pump's
falls by 0.1 to 0.25% a pulse and has not stopped by the sixth, so the mean of pulses 3 to 6 was
not a settled figure either: it depends on how many equal pulses came before. The second pulse lies
0.2 to 0.66% above that mean on the integral pump and within 0.04% of it on the proportional pump.
In lock the pumps see small pulses of either sign, nearer to a pump after a quiet stretch than to
one after five equal pulses, so the deck now runs 14.5 ns a train and reads the second pulse alone.
The first pulse is left out, since it follows the operating point.

The model bench at tt, on the tt header and netlist of the CI run of fb6a2b3 and outside CI, gave
with the old and new deck: pulse gain of the proportional pump 1.28088 and 1.28082, of the integral
pump 1.27262 and 1.27867 (+0.5%), bandwidth 3.001 to 3.088 MHz and 3.004 to 3.091 MHz, phase margin
66.85 and 66.78 degrees. The deck takes 19.7 s in place of 62 s, and that bench 3.38 CPU minutes in
place of 3.81.

Why the integral pump's charge falls pulse after pulse, while its twin on the proportional
reference does not, has not been traced; its bias reference is the constant-gm core, and a node
there that moves with the pulses is the first place to look.

The block tables in tests/cases and the trim table centred on the tt one were generated with the
old deck and have not been regenerated. Centred on the blocks of the model bench at tt with the new
deck (outside CI, with the pulse deck of 6bf3c82), the trim table would move one threshold, the sixth,
from 107 to 106.
