* Charge of a pump pulse through the pfd
.include header.spice
.include cells.spice
.param vp=1.125 vi=1.15 t0=1 t1=0 t2=0 t3=1 skew=100p

* supplies and trim code
Vdd vdd 0 {vdd}
Vt0 t0 0 {t0*vdd}
Vt1 t1 0 {t1*vdd}
Vt2 t2 0 {t2*vdd}
Vt3 t3 0 {t3*vdd}

* reference and divider through their source resistance, the divider ahead by skew
Vref refsource 0 PULSE(0 {vdd} 2n 100p 100p 3.9n 8n)
Rref refsource ref 50
Vdiv divsource 0 PULSE(0 {vdd} {2n - skew} 100p 100p 3.9n 8n)
Rdiv divsource div 100
Cw1 div 0 4f $ wire estimate, divider output to the pfd

* pfd and both pumps crossed as at the top level, outputs held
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

.option method=trap
.control
* The second pulse of each train is read, from the middle of the cycle before it to the middle of
* the cycle after it. Pulses 2 to 6 of a train agree within 0.08% on the proportional pump, while the
* integral pump's charge falls by 0.1 to 0.25% a pulse as equal pulses follow every cycle; a locked
* loop's pulses are small and sparse, which the second pulse is nearer to (note on the pulse-gain run length).
let index = 0
foreach value 100p 200p 340p -100p -200p -340p
  alterparam skew = $value
  reset
  tran 10p 14.5n 0 20p
  let charge_p = integ(i(vp))
  let charge_i = integ(i(vi))
  meas tran p_start find charge_p at=6n
  meas tran p_end find charge_p at=14n
  meas tran i_start find charge_i at=6n
  meas tran i_end find charge_i at=14n
  let charge_p_pulse = p_end - p_start
  let charge_i_pulse = i_end - i_start
  echo "charge_p_$&index = $&charge_p_pulse"
  echo "charge_i_$&index = $&charge_i_pulse"
  let index = index + 1
end
.endc
.end
