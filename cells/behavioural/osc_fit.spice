* Made-up oscillator frequency table
.subckt osc_fit vp vi b0 b1 b2 freq vdd vss
* band code from the bank inputs
Bcode code vss V = u(v(b0,vss) - v(vdd,vss)/2) + 2*u(v(b1,vss) - v(vdd,vss)/2) + 4*u(v(b2,vss) - v(vdd,vss)/2)
Rcode code vss 1meg

* frequency in GHz, 80 MHz a band step, 300 MHz/V on vp, 150 MHz/V on vi
Bfreq freq vss V = 4.0 - 0.08*(v(code,vss) - 4) - 0.3*(v(vp,vss) - v(vdd,vss)/2) - 0.15*(v(vi,vss) - 0.9)
Rfreq freq vss 1meg
.ends osc_fit
