# End-of-range preset is slow at the slow corner when cold

With Ci returned to vcm, moving vi from vcm to the bottom of its range takes all of Ci's charge
(10.7 pF times about 0.97 V) out of the vcm follower. The follower only sources its bias current,
which is about 100 uA at ss and -40 C, so vcm dips by up to 0.26 V and vi arrives late. 128 ns
(16 reference cycles) after preset_lo rises, vi was still 49 mV above its 0.284 V level at ss and
-40 C, 26 mV at ss and 27 C and 8 mV at tt and -40 C. After 256 ns it was within 1 mV at every corner
and temperature. The move to the top of the range is fast, because the follower's pfet can sink any
current, and it is within 7 mV after 128 ns everywhere (`benches/lf.py`, tt, ss and ff, each at
-40, 27 and 125 C, figures low_error_mv and low_error_long_mv).

An end-of-range count therefore needs a settling time (PRESET_SETTLE) of 32 reference cycles rather
than 16. An
end count only happens when the search ends in band 0 or 7, so the longer wait costs little lock
time. A stronger follower was not taken, because 150 uA at ss and -40 C means about 400 uA at ff and
125 C, and a current boost during the preset would shift vcm, and so vp, during the count.

The preset to vcm was slow as well with standard-threshold switches. vcm reaches 1.26 V on a 1.71 V
supply, where both halves of a standard transmission gate barely conduct, and vi took 128 ns to come
within 5 mV of vcm from the bottom level at ss and -40 C. With lvt devices in the gate it takes 34 to
43 ns at ss (`benches/lf.py --corner ss`, preset_settle_ns).
