* LC oscillator
.subckt vco tp tn ct vp vi b0 b1 b2 vosc vdd vss
Xcore tp tn ct vp vi b0 b1 b2 vosc vdd vss vco_core $ pair, varactors, band bank and tap feed
Xcoil tp tn ct vss coil $ centre-tapped coil model, fed at ct
Cw1 ct vss 5f $ wire estimate, tap to the core's feed
.ends vco
