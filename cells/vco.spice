* LC oscillator
.subckt vco tp tn vp vi b0 b1 b2 vosc vdd vss
Xcore tp tn vp vi b0 b1 b2 vdd vss vco_core
Xcoil tp tn vosc vss coil
.ends vco
