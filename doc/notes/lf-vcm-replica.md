# vcm from a replica of the proportional varactor

With vcm at vdd/2 the proportional varactor sat on the steep start of its curve, and Kp at vcm rose
from 117 to 297 MHz/V between -40 and 125 C at ss. vcm now comes from a replica of the varactor, so it
moves with the varactor's threshold.

## Where vcm has to sit

The varactor's curve was measured in oscillation by sweeping vp in 50 mV steps in band 3 with vi at
0.9 V, on the core with its tap feed and the divider and buffer cells on the tank. The point where Kp
reaches 92% of its peak falls by 0.19 to 0.23 V from -40 to 125 C at every corner, while the tap level
stays within 10 mV.

| Corner | Steepest point, -40 / 27 / 125 C | 92% point, -40 / 27 / 125 C | Tap level |
|---|---|---|---|
| tt | 1.62 / 1.42 / 1.23 V | 1.20 / 1.12 / 1.00 V | 0.79 V |
| ss | 1.55 / 1.42 / 1.25 V | 1.29 / 1.21 / 1.10 V | 0.75 V |
| ff | 1.58 / 1.38 / 1.23 V | 1.16 / 1.06 / 0.93 V | 0.84 V |

## The replica

vcm is the source of a pfet_01v8_lvt follower (300 um, l = 0.35, n-well on vdd) whose gate sits at
0.88 of the coil tap's level through a resistive divider and a 40 ns filter. A pfet mirror feeds it
about 160 uA at tt. At 0.5 uA/um its source-gate voltage falls about 1.4 mV/K, close to the 92% point,
and it follows the varactor's threshold over process and supply because it is the same device with
its well on the same rail. The follower is also the low-impedance driver of vcm. Its pfet sinks any
current, and it can source its bias current, which is about 100 uA at ss and -40 C and covers the
proportional pump's 67 uA.

A flipped voltage follower would give a lower output impedance, but a hand estimate puts its two
poles close together with the 6 pF on vcm, so it would need compensation. The plain follower was
kept.

## Results of the filter alone

The tap is held at 0.88 of vosc behind the tap feed, which is where the running tank puts it.

| Corner | vcm, -40 / 27 / 125 C | vcm shift for 67 uA out / in | Supply current |
|---|---|---|---|
| tt | 1.224 / 1.123 / 0.991 V | 31 / 21 mV | 150 to 204 uA |
| ss | 1.258 / 1.155 / 1.022 V | 47 / 25 mV | 110 to 159 uA |
| ff | 1.189 / 1.090 / 0.960 V | 23 / 18 mV | 203 to 265 uA |

The figures are from `benches/lf.py` at tt, ss and ff (vcm_v, vcm_pull_mv, vcm_push_mv and supply_ua
at each temperature). The highest vcm is 1.26 V, at ss and -40 C, under the 1.37 V ceiling.

## Results with the oscillator

On the running tank the replica gives vcm of 1.230, 1.126 and 0.990 V at tt, 1.263, 1.158 and 1.022 V
at ss and 1.199, 1.097 and 0.962 V at ff, at -40, 27 and 125 C. Kp at vcm then moves by +5.0 to +8.5%
from -40 to 125 C at each corner, where it moved by 2.5 times at ss with vcm at vdd/2. The table of
Kp and Ki over temperature is in the note on the gain spread at the crossings.
