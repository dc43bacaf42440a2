* Behavioural bias
.subckt bias en ibias_p ibias_i vbn vdd vss
Benable on vss V = u(v(en,vss) - v(vdd,vss)/2)
Ron on vss 1meg
Bp vdd ibias_p I = 67e-6*v(on,vss)
Bi vdd ibias_i I = 10e-6*v(on,vss)

* reference diode stand-in
Vknee knee vss 0.6
Bn vdd vbn I = 20e-6*v(on,vss)
Rn vbn knee 5k
.ends bias
