* Forced points of the gain count
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Vosc vosc 0 {vosc}
Ven en 0 {vdd}

* tank tap at its level in oscillation
Vtap tapfeed 0 {0.88*vosc}
XRt tapfeed ct sky130_fd_pr__res_generic_po w=10 l=4.6 $ tap feed of the oscillator
XCt ct 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ tap decoupling of the oscillator
Cw0 ct 0 10f $ wire estimate

* trim code 9, both paths idle, vi preset closed
Vt0 t0 0 {vdd}
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* proportional pump forced up into its filter
Xbias_up en ibias_p_up ibias_i_up vbn_up vdd 0 bias
Xcp_up off on off on pump_up on off t0 t1 t2 t3 ibias_p_up vdd 0 cp
Cw1 ibias_p_up 0 10f $ wire estimate
Vforce_up pump_up vp_up 0
Xlf_up vp_up vi_up vcm_up vcm_up ct on vdd 0 lf

* proportional pump forced down into its filter
Xbias_dn en ibias_p_dn ibias_i_dn vbn_dn vdd 0 bias
Xcp_dn off on off on pump_dn off on t0 t1 t2 t3 ibias_p_dn vdd 0 cp
Cw2 ibias_p_dn 0 10f $ wire estimate
Vforce_dn pump_dn vp_dn 0
Xlf_dn vp_dn vi_dn vcm_dn vcm_dn ct on vdd 0 lf

* filter alone, for vcm without forcing
Xlf_free vp_free vi_free vcm_free vcm_free ct on vdd 0 lf

* Each operating point ramps the sources up from zero, as at power-up. Gmin stepping put the
* forced filter at sf and 27 C on a false solution with vp at -7.2 V and 37 V across Rp, where
* the kit's xhigh_po law turns the resistor's value negative (note on the pump bench at the
* skewed corners).
.option method=trap noopiter gminsteps=0
.control
foreach celsius -40 27 125
  option temp=$celsius
  op
  print all > forced_op_$celsius
  let vcm = v(vcm_free)
  let up_v = v(vp_up)
  let up_vcm = v(vcm_up)
  let up_a = i(Vforce_up)
  let dn_v = v(vp_dn)
  let dn_vcm = v(vcm_dn)
  let dn_a = -i(Vforce_dn)
  echo "vcm_$celsius = $&vcm"
  echo "forced_up_$celsius = $&up_v"
  echo "forced_up_vcm_$celsius = $&up_vcm"
  echo "force_up_$celsius = $&up_a"
  echo "forced_dn_$celsius = $&dn_v"
  echo "forced_dn_vcm_$celsius = $&dn_vcm"
  echo "force_dn_$celsius = $&dn_a"
end
.endc
.end
