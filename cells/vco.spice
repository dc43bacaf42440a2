* LC oscillator
.subckt vco tp tn vp vi b0 b1 b2 vosc vdd vss
Xcore tp tn vp vi b0 b1 b2 vdd vss vco_core $ pair, varactors and band bank
Xcoil tp tn ct vss coil $ centre-tapped coil model, fed at ct

* tap feed
* The pair's DC current through the feed lowers the tank DC level, and most at the fast corner
* where the current is largest, which keeps the tank peak within the thin-oxide limit there.
XR1 vosc ct sky130_fd_pr__res_generic_po w=10 l=4.6 $ 18 ohm at ff, the feed that the oscillator sizing puts at a 1.95 V peak there
XC1 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, with XC2 about 5 ohm at the 8 GHz common-mode current of the tap
XC2 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ pair of XC1
Cw1 ct vss 5f $ wire estimate
.ends vco
