* Behavioural oscillator at the tank rate
.subckt vco tp tn ct vp vi b0 b1 b2 vosc vdd vss params: amplitude=0.8 rout=50
Xfit vp vi b0 b1 b2 freq vdd vss osc_fit

* quadrature pair at 2 pi f, started at full radius
Cx x vss 1p
Cy y vss 1p
Bx vss x I = 1e-12*(-6.2831853e9*v(freq,vss)*v(y,vss) + 1e9*(1 - v(x,vss)^2 - v(y,vss)^2)*v(x,vss))
By vss y I = 1e-12*(6.2831853e9*v(freq,vss)*v(x,vss) + 1e9*(1 - v(x,vss)^2 - v(y,vss)^2)*v(y,vss))
Bhx vss x I = (time < 1e-12 ? 1 : 0)*(1 - v(x,vss))
Bhy vss y I = (time < 1e-12 ? 1 : 0)*(0 - v(y,vss))

* tank swing around the tap, which sits 50 mV below the rail
Btap tap vss V = v(vosc,vss) - 0.05
Rtap tap ct 20
Bp sp vss V = v(ct,vss) + {amplitude}*v(y,vss)
Bn sn vss V = v(ct,vss) - {amplitude}*v(y,vss)
Rp sp tp {rout}
Rn sn tn {rout}
.ends vco
