# Long op-amp mirror cut the replica loop margin

Lengthening the op-amp's cascode mirror to 16 x 8 um for offset put about 1.5 pF on the mirror gate, a pole near 1.6 MHz in the integral pump, where the op-amp runs at 0.15 of its nominal current. The replica loop then had 21 to 54 degrees of phase margin at ss. The mirror is back to 4 x 2 um and the Miller capacitor from vpg to vrep is 2 pF, which gives at least 69 degrees at tt, ss and ff (crossings 0.8 to 1.5 MHz for the integral pump and 2.6 to 8.8 MHz for the proportional pump).

Shown by the replica loop gain deck of `benches/pump.py --corner ss` (loop.sp, the loop opened at the op-amp input with a 1 GH and 1 F break).
