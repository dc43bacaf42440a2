* Pump net charge behind the pfd at three skews
.include header.spice
.include cells.spice
.param skew_a=-60p skew_b=0 skew_c=30p cycles=4 period=8n first=1.5n lead=1n
.param edge=50p high={period/2 - edge} stop={first - lead + 3*cycles*period + 0.1n}

* supplies, pfd enabled after the operating point
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpfd_en pfd_en 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vhold_p hold_p 0 {vdd/2}

* trim code 9
Vt0 t0 0 {vdd}
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}

* reference clock, first rising edge at first
Vref src_ref 0 pulse(0 {vdd} {first} {edge} {edge} {high} {period})

* divider clock, after the reference by skew_a, skew_b and skew_c for cycles periods each
Vdiv_a div_a 0 pulse(0 {vdd} {first + skew_a} {edge} {edge} {high} {period} {cycles})
Vdiv_b div_b div_a pulse(0 {vdd} {first + cycles*period + skew_b} {edge} {edge} {high} {period} {cycles})
Vdiv_c src_div div_b pulse(0 {vdd} {first + 2*cycles*period + skew_c} {edge} {edge} {high} {period} {cycles})

* vi 0.6 V
Vhold0p6 hold0p6 0 dc 0.6
Rref0p6 src_ref in_ref0p6 100
Xrefa0p6 in_ref0p6 0 0 vdd vdd mid_ref0p6 sky130_fd_sc_hd__inv_1
Xrefb0p6 mid_ref0p6 0 0 vdd vdd ref0p6 sky130_fd_sc_hd__inv_2
Rdiv0p6 src_div in_div0p6 100
Xdiva0p6 in_div0p6 0 0 vdd vdd mid_div0p6 sky130_fd_sc_hd__inv_1
Xdivb0p6 mid_div0p6 0 0 vdd vdd div0p6 sky130_fd_sc_hd__inv_2
Xbias0p6 en ibp0p6 ibi0p6 vbn0p6 vdd 0 bias
Xpfd0p6 ref0p6 div0p6 pfd_en up0p6 upb0p6 dn0p6 dnb0p6 lu0p6 ld0p6 vdd 0 pfd
Xcpp0p6 dn0p6 dnb0p6 up0p6 upb0p6 vp0p6 0 0 t0 t1 t2 t3 ibp0p6 vdd 0 cp
Xcpi0p6 dn0p6 dnb0p6 up0p6 upb0p6 vi0p6 0 0 t0 t1 t2 t3 ibi0p6 vdd 0 cp
Vmp0p6 vp0p6 hold_p 0
Vmi0p6 vi0p6 hold0p6 0

* vi 0.9 V
Vhold0p9 hold0p9 0 dc 0.9
Rref0p9 src_ref in_ref0p9 100
Xrefa0p9 in_ref0p9 0 0 vdd vdd mid_ref0p9 sky130_fd_sc_hd__inv_1
Xrefb0p9 mid_ref0p9 0 0 vdd vdd ref0p9 sky130_fd_sc_hd__inv_2
Rdiv0p9 src_div in_div0p9 100
Xdiva0p9 in_div0p9 0 0 vdd vdd mid_div0p9 sky130_fd_sc_hd__inv_1
Xdivb0p9 mid_div0p9 0 0 vdd vdd div0p9 sky130_fd_sc_hd__inv_2
Xbias0p9 en ibp0p9 ibi0p9 vbn0p9 vdd 0 bias
Xpfd0p9 ref0p9 div0p9 pfd_en up0p9 upb0p9 dn0p9 dnb0p9 lu0p9 ld0p9 vdd 0 pfd
Xcpp0p9 dn0p9 dnb0p9 up0p9 upb0p9 vp0p9 0 0 t0 t1 t2 t3 ibp0p9 vdd 0 cp
Xcpi0p9 dn0p9 dnb0p9 up0p9 upb0p9 vi0p9 0 0 t0 t1 t2 t3 ibi0p9 vdd 0 cp
Vmp0p9 vp0p9 hold_p 0
Vmi0p9 vi0p9 hold0p9 0

* vi 1.2 V
Vhold1p2 hold1p2 0 dc 1.2
Rref1p2 src_ref in_ref1p2 100
Xrefa1p2 in_ref1p2 0 0 vdd vdd mid_ref1p2 sky130_fd_sc_hd__inv_1
Xrefb1p2 mid_ref1p2 0 0 vdd vdd ref1p2 sky130_fd_sc_hd__inv_2
Rdiv1p2 src_div in_div1p2 100
Xdiva1p2 in_div1p2 0 0 vdd vdd mid_div1p2 sky130_fd_sc_hd__inv_1
Xdivb1p2 mid_div1p2 0 0 vdd vdd div1p2 sky130_fd_sc_hd__inv_2
Xbias1p2 en ibp1p2 ibi1p2 vbn1p2 vdd 0 bias
Xpfd1p2 ref1p2 div1p2 pfd_en up1p2 upb1p2 dn1p2 dnb1p2 lu1p2 ld1p2 vdd 0 pfd
Xcpp1p2 dn1p2 dnb1p2 up1p2 upb1p2 vp1p2 0 0 t0 t1 t2 t3 ibp1p2 vdd 0 cp
Xcpi1p2 dn1p2 dnb1p2 up1p2 upb1p2 vi1p2 0 0 t0 t1 t2 t3 ibi1p2 vdd 0 cp
Vmp1p2 vp1p2 hold_p 0
Vmi1p2 vi1p2 hold1p2 0

* vi 1.5 V
Vhold1p5 hold1p5 0 dc 1.5
Rref1p5 src_ref in_ref1p5 100
Xrefa1p5 in_ref1p5 0 0 vdd vdd mid_ref1p5 sky130_fd_sc_hd__inv_1
Xrefb1p5 mid_ref1p5 0 0 vdd vdd ref1p5 sky130_fd_sc_hd__inv_2
Rdiv1p5 src_div in_div1p5 100
Xdiva1p5 in_div1p5 0 0 vdd vdd mid_div1p5 sky130_fd_sc_hd__inv_1
Xdivb1p5 mid_div1p5 0 0 vdd vdd div1p5 sky130_fd_sc_hd__inv_2
Xbias1p5 en ibp1p5 ibi1p5 vbn1p5 vdd 0 bias
Xpfd1p5 ref1p5 div1p5 pfd_en up1p5 upb1p5 dn1p5 dnb1p5 lu1p5 ld1p5 vdd 0 pfd
Xcpp1p5 dn1p5 dnb1p5 up1p5 upb1p5 vp1p5 0 0 t0 t1 t2 t3 ibp1p5 vdd 0 cp
Xcpi1p5 dn1p5 dnb1p5 up1p5 upb1p5 vi1p5 0 0 t0 t1 t2 t3 ibi1p5 vdd 0 cp
Vmp1p5 vp1p5 hold_p 0
Vmi1p5 vi1p5 hold1p5 0

* Trapezoidal steps with xmu = 0.4 damp the point-to-point ringing in the pfd's delay cells that
* stalled plain trapezoidal steps on one mismatch sample (note on the stalled offset deck).
.option method=trap xmu=0.4
.tran 25p {stop} 0 25p

.control
run
wrdata offset.txt i(Vmi0p6) i(Vmp0p6) i(Vmi0p9) i(Vmp0p9) i(Vmi1p2) i(Vmp1p2) i(Vmi1p5) i(Vmp1p5)
.endc
.end
