# Second stage stopped by an attenuated clock

The first attempt at a lower gate peak divided the clock to about 0.65 with a shunt capacitor. The first stage then divided at ss, but the second stage, which uses the same cell and sees only the first stage's 0.4 V differential swing at ss, ran at its own rate and the chain counted wrong at 0.6 V peak (build/runs/inputs/divider/ss_v7_ss_3.5_600, ss, 3.5 GHz). Biasing the gates from the input's common mode instead of vdd let the first stage's bias fall at ff, but it lifted the second stage's gates to about 1.3 V at ss, where its switches left saturation, and lowering the tracking ratio to 0.7 or 0.8 starved the first stage's tail (ss_v3, ss_v5 and ss_v6 in the same folder).

The fix keeps the vdd-referenced bias, takes the attenuation only from the switch gates (about 0.75), and widens the switches to 6 um so that the first stage keeps its tail current at 0.48 vdd.
