* Oscillator and divide-by-32 phase model
.subckt osc_div vp vi b0 b1 b2 div vdd vss params: ratio=32 phase=0 edge=40p rout=100
.param wdiv = {6.2831853e9/ratio}
.param steep = {2.2/(edge*6.2831853*4e9/ratio)}
Xfit vp vi b0 b1 b2 freq vdd vss osc_fit

* phase integrator as a unit-radius quadrature pair turning at 2 pi f/ratio
Cx x vss 1p
Cy y vss 1p
Bx vss x I = 1e-12*(-{wdiv}*v(freq,vss)*v(y,vss) + 2e8*(1 - v(x,vss)^2 - v(y,vss)^2)*v(x,vss))
By vss y I = 1e-12*({wdiv}*v(freq,vss)*v(x,vss) + 2e8*(1 - v(x,vss)^2 - v(y,vss)^2)*v(y,vss))

* start phase, held during the operating point only
Bhx vss x I = (time < 1e-12 ? 1 : 0)*(cos(6.2831853*{phase}) - v(x,vss))
Bhy vss y I = (time < 1e-12 ? 1 : 0)*(sin(6.2831853*{phase}) - v(y,vss))

* divided clock, rising as y crosses zero upwards
Bout drive vss V = v(vdd,vss)/2*(1 + tanh({steep}*v(y,vss)))
Rout drive div {rout}
.ends osc_div

* Tank DC level at the coil tap
.subckt tap_dc ct vss params: level=0.8 rout=20
Bct drive vss V = {level}
Rct drive ct {rout}
Cct ct vss 3.6p
.ends tap_dc
