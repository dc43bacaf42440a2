* pfd edges with reference and divider together: reset overlap, slews and node capacitances
.include header.spice
.include cells.spice
.param vp=1.0 vi=1.0 t0=1 t1=0 t2=0 t3=1
.param step=2.5p stop=3.5n
.csparam step={step}
.csparam stop={stop}

* supplies and trim code
Vdd vdd 0 {vdd}
Vt0 t0 0 {t0*vdd}
Vt1 t1 0 {t1*vdd}
Vt2 t2 0 {t2*vdd}
Vt3 t3 0 {t3*vdd}

* reference and divider edges together, through their source resistance
Vref refsource 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rref refsource ref 50
Vdiv divsource 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rdiv divsource div 100
Cw1 div 0 4f $ wire estimate, divider output to the pfd

* pfd and both pumps crossed as at the top level, outputs held at the lock point
Xbias vdd ibias_p ibias_i vbn vdd 0 bias
Xpfd ref div vdd up upb dn dnb lk_up lk_dn vdd 0 pfd
Xcpp dn dnb up upb outp 0 0 t0 t1 t2 t3 ibias_p vdd 0 cp
Xcpi dn dnb up upb outi 0 0 t0 t1 t2 t3 ibias_i vdd 0 cp
Clk_up lk_up 0 5f $ logic input estimate
Clk_dn lk_dn 0 5f $ logic input estimate
Cw2 up 0 3f $ wire estimate
Cw3 dn 0 3f $ wire estimate
Vp outp 0 {vp}
Vi outi 0 {vi}

* capacitance probes, idle during the transient
Iprobe1 0 xpfd.qup dc 0 ac 0
Iprobe2 0 xpfd.up_mid dc 0 ac 0
Iprobe3 0 up dc 0 ac 0
Iprobe4 0 xpfd.qdn dc 0 ac 0
Iprobe5 0 xpfd.dn_mid dc 0 ac 0
Iprobe6 0 dn dc 0 ac 0

.option method=trap noopiter
.control
let half = @vdd[dc] / 2

* the reset overlap: both outputs' pulses at half the supply
tran $&step $&stop 0 $&step
meas tran up_rise when v(up)=$&half rise=1
meas tran up_fall when v(up)=$&half fall=1
meas tran dn_rise when v(dn)=$&half rise=1
meas tran dn_fall when v(dn)=$&half fall=1
let width_up = up_fall - up_rise
let width_dn = dn_fall - dn_rise
echo "width_up = $&width_up"
echo "width_dn = $&width_dn"
wrdata pfd_edges.txt v(xpfd.qup) v(xpfd.up_mid) v(up) v(xpfd.qdn) v(xpfd.dn_mid) v(dn)

* node capacitances at the operating point, one probe at a time
op
set index = 0
foreach node xpfd.qup xpfd.up_mid up xpfd.qdn xpfd.dn_mid dn
  let next = $index + 1
  set index = "$&next"
  alter iprobe$index ac = 1
  ac lin 1 1e9 1e9
  let cap = imag(1 / v($node)) / (2 * pi * 1e9)
  echo "cap_$index = $&cap"
  alter iprobe$index ac = 0
end
.endc
.end
