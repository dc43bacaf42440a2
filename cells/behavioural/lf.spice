* Behavioural loop filter
.subckt lf vp vi vcm preset_i vdd vss
Rp vp vcm 20k
Cp vp vcm 0.4p
Ci vi vss 1.6p

* common mode at half supply
Rtop vdd vcm 12k
Rbottom vcm vss 12k
Ctop vcm vdd 3p
Cbottom vcm vss 3p

* vi preset switch, about 5 kohm when on
Bpreset vi vcm I = 2e-4*u(v(preset_i,vss) - v(vdd,vss)/2)*v(vi,vcm)
.ends lf
