* Pump currents at every trim code, across the output, and the forcing
.include header.spice
.include cells.spice
.param vout=0.9 mid=9
.csparam mid={mid}

* supplies
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* switch levels, altered by the control section
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vfup fup 0 0
Vfdn fdn 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0

* bias and both pumps on one held output, as at the top level
Xbias en ibias_p ibias_i vbn vdd 0 bias
Xcpp up upb dn dnb out_p fup fdn t0 t1 t2 t3 ibias_p vdd 0 cp
Xcpi up upb dn dnb out_i 0 0 t0 t1 t2 t3 ibias_i vdd 0 cp
Cw1 ibias_p 0 10f $ wire estimate
Cw2 ibias_i 0 10f $ wire estimate
Vhold hold 0 {vout}
Vmp out_p hold 0
Vmi out_i hold 0

.option method=trap
.control
let high = @vdd[dc]
let low = 0

* currents at every code
* With up alone on, the replica loop sees the dumped sink and doubles the source, which a short
* pulse never does. The up current is therefore the net current with up and dn both on plus the
* dn current alone.
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let level0 = bit0 * high
  let level1 = bit1 * high
  let level2 = bit2 * high
  let level3 = bit3 * high
  alter Vt0 dc = level0
  alter Vt1 dc = level1
  alter Vt2 dc = level2
  alter Vt3 dc = level3

  alter Vdn dc = high
  alter Vdnb dc = low
  op
  let ip = -i(Vmp)
  let ii = -i(Vmi)
  echo "ip_dn_$&code = $&ip"
  echo "ii_dn_$&code = $&ii"

  alter Vup dc = high
  alter Vupb dc = low
  op
  let ip = i(Vmp)
  let ii = i(Vmi)
  echo "ip_net_$&code = $&ip"
  echo "ii_net_$&code = $&ii"

  alter Vup dc = low
  alter Vupb dc = high
  alter Vdn dc = low
  alter Vdnb dc = high
  let code = code + 1
end

* middle trim code for the sweeps and the forcing
let level0 = high * (mid - 2 * floor(mid / 2))
let level1 = high * (floor(mid / 2) - 2 * floor(mid / 4))
let level2 = high * (floor(mid / 4) - 2 * floor(mid / 8))
let level3 = high * floor(mid / 8)
alter Vt0 dc = level0
alter Vt1 dc = level1
alter Vt2 dc = level2
alter Vt3 dc = level3

* dn current across the output
alter Vdn dc = high
alter Vdnb dc = low
dc Vhold 0.2 1.6 0.05
let dn_p = -i(Vmp)
let dn_i = -i(Vmi)
wrdata pump_dn.txt dn_p dn_i

* net current with up on as well
alter Vup dc = high
alter Vupb dc = low
dc Vhold 0.2 1.6 0.05
wrdata pump_net.txt i(Vmp) i(Vmi)
alter Vup dc = low
alter Vupb dc = high
alter Vdn dc = low
alter Vdnb dc = high

* forcing of the proportional pump with both paths idle
alter Vfup dc = high
op
let force = i(Vmp)
echo "force_up = $&force"
alter Vfup dc = low
alter Vfdn dc = high
op
let force = -i(Vmp)
echo "force_dn = $&force"
.endc
.end
