* Behavioural charge pump
.subckt cp up upb dn dnb out force_up force_dn t0 t1 t2 t3 ibias vdd vss
* diode load for the reference current, sensed across 1 kohm
Vdiode knee vss 0.55
Rdiode ibias knee 1k

* trim code and current per unit of switch drive
Bcode code vss V = u(v(t0,vss) - v(vdd,vss)/2) + 2*u(v(t1,vss) - v(vdd,vss)/2) + 4*u(v(t2,vss) - v(vdd,vss)/2) + 8*u(v(t3,vss) - v(vdd,vss)/2)
Rcode code vss 1meg
Bunit unit vss V = max(v(ibias,knee), 0)*1e-3*pow(1.076, v(code,vss) - 9)
Runit unit vss 1meg

* switched currents with soft compliance at both rails
Bsource vss out I = v(unit,vss)*(min(max(v(up,vss)/v(vdd,vss), 0), 1) + min(max(v(force_up,vss)/v(vdd,vss), 0), 1)/8)*tanh(max(v(vdd,out), 0)/0.15)
Bsink out vss I = v(unit,vss)*(min(max(v(dn,vss)/v(vdd,vss), 0), 1) + min(max(v(force_dn,vss)/v(vdd,vss), 0), 1)/8)*tanh(max(v(out,vss), 0)/0.15)
Cout out vss 20f
.ends cp
