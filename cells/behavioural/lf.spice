* Behavioural loop filter
.subckt lf vp vi vcm ct preset_i vdd vss
Rp vp vcm 20k
Cp vp vcm 0.4p
Ci vi vcm 10.7p

* common mode following the tap level
Bfollow follow vss V = 0.88*v(ct,vss) + 0.40
Rfollow follow vcm 1k
Ccm vcm vss 6p

* vi preset to vcm, about 1 kohm when on
Bpreset vi vcm I = 1e-3*u(v(preset_i,vss) - v(vdd,vss)/2)*v(vi,vcm)
.ends lf
