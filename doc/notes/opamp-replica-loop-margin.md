# Long op-amp mirror cut the replica loop margin

Lengthening the op-amp's cascode mirror to 16 x 8 um for offset put about 1.5 pF on the mirror gate, a pole near 1.6 MHz in the integral pump, where the op-amp runs at 0.15 of its nominal current. The replica loop then had 21 to 54 degrees of phase margin at ss with a 0.5 pF Miller capacitor. The mirror is now 8 x 4 um and the Miller capacitor from vpg to vrep is 3 pF, which gives at least 71 degrees at tt, ss and ff (crossing near 0.8 to 1.0 MHz for the integral pump and 3.3 to 5.4 MHz for the proportional pump at 0.9 V).

Shown by the replica loop gain deck of `benches/pump.py --corner ss` (loop.sp, the loop opened at the op-amp input with a 1 GH and 1 F break).
