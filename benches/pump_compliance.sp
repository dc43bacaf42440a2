* Pump up and dn currents across the output
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* trim code 9, both paths on, forcing off
Vt0 t0 0 {vdd}
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* both pumps on one held output
Xbias en ibias_p ibias_i vbn vdd 0 bias
Xcpp on off on off out_p off off t0 t1 t2 t3 ibias_p vdd 0 cp
Xcpi on off on off out_i off off t0 t1 t2 t3 ibias_i vdd 0 cp
Cw1 ibias_p 0 10f $ wire estimate
Cw2 ibias_i 0 10f $ wire estimate
Vhold hold 0 0.9
Vmp out_p hold 0
Vmi out_i hold 0

.option method=trap
.control
save all @m.xcpp.xm20.msky130_fd_pr__nfet_01v8[id] @m.xcpi.xm20.msky130_fd_pr__nfet_01v8[id]
foreach celsius -40 27 125
  option temp=$celsius

  * The up current is the net current plus the dn current in the main sink, because up alone
  * on would send the dumped sink into the replica and double the source.
  dc Vhold 0.3 1.7 0.05
  let dn_p = @m.xcpp.xm20.msky130_fd_pr__nfet_01v8[id]
  let dn_i = @m.xcpi.xm20.msky130_fd_pr__nfet_01v8[id]
  let up_p = i(Vmp) + dn_p
  let up_i = i(Vmi) + dn_i
  wrdata compliance_{$celsius}.txt up_p dn_p up_i dn_i
  echo "sweep_done_$celsius = 1"
end
.endc
.end
