* Output noise current of both pumps with up and dn on, as in the reset overlap
.include header.spice
.include cells.spice
.param vp=1.0 vi=1.0 t0=1 t1=0 t2=0 t3=1
.param fstart=1e3 fstop=2e10 points=5
.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam points={points}

* supplies, switch levels and trim code
* vdd carries the AC unit that the noise analysis refers its input to
Vdd vdd 0 dc {vdd} ac 1
Ven en 0 {vdd}
Von on 0 {vdd}
Vt0 t0 0 {t0*vdd}
Vt1 t1 0 {t1*vdd}
Vt2 t2 0 {t2*vdd}
Vt3 t3 0 {t3*vdd}

* bias and both pumps, up and dn on, each output held at its lock point
Xbias en ibias_p ibias_i vbn vdd 0 bias
Xcpp on 0 on 0 out_p 0 0 t0 t1 t2 t3 ibias_p vdd 0 cp
Xcpi on 0 on 0 out_i 0 0 t0 t1 t2 t3 ibias_i vdd 0 cp
Cw1 ibias_p 0 10f $ wire estimate
Cw2 ibias_i 0 10f $ wire estimate
Vhp out_p 0 {vp}
Vhi out_i 0 {vi}

* output currents, 1 V per A
Hp np 0 Vhp 1
Hi ni 0 Vhi 1

.option noopiter
.control
op
let ip = i(Vhp)
let ii = i(Vhi)
echo "net_p = $&ip"
echo "net_i = $&ii"
noise v(np) Vdd dec $&points $&fstart $&fstop
setplot noise1
wrdata pump_p.txt onoise_spectrum
noise v(ni) Vdd dec $&points $&fstart $&fstop
setplot noise3
wrdata pump_i.txt onoise_spectrum
.endc
.end
