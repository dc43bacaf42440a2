* Pump net charge behind the pfd at three skews
.include header.spice
.include cells.spice
.param skew_a=-60p skew_b=0 skew_c=30p cycles=3 warm=2 period=8n first=1.5n lead=1n quiet=1.2n quiet_points=96
+ point_pace=45 point_margin=400 point_step=200
.param edge=50p high={period/2 - edge} stop={first - lead + (warm + 3*cycles)*period + 0.1n}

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

* divider clock, after the reference by skew_a, skew_b and skew_c for cycles periods each; the
* first skew runs warm periods more before its counted ones, since the pumps start from an
* operating point with the pfd off and on one mismatch sample the first skew took four cycles
* to settle (note on the static error read over the window)
Vdiv_a div_a 0 pulse(0 {vdd} {first + skew_a} {edge} {edge} {high} {period} {warm + cycles})
Vdiv_b div_b div_a pulse(0 {vdd} {first + (warm + cycles)*period + skew_b} {edge} {edge} {high} {period} {cycles})
Vdiv_c src_div div_b pulse(0 {vdd} {first + (warm + 2*cycles)*period + skew_c} {edge} {edge} {high} {period} {cycles})

* In lock vi stays inside the window of the vi monitor, whose trips lie from 0.77 to 1.53 V over
* corners and temperatures; 0.8, 1.2 and 1.5 V span it.

* vi 0.8 V
Vhold0p8 hold0p8 0 dc 0.8
Rref0p8 src_ref in_ref0p8 100
Xrefa0p8 in_ref0p8 0 0 vdd vdd mid_ref0p8 sky130_fd_sc_hd__inv_1
Xrefb0p8 mid_ref0p8 0 0 vdd vdd ref0p8 sky130_fd_sc_hd__inv_2
Rdiv0p8 src_div in_div0p8 100
Xdiva0p8 in_div0p8 0 0 vdd vdd mid_div0p8 sky130_fd_sc_hd__inv_1
Xdivb0p8 mid_div0p8 0 0 vdd vdd div0p8 sky130_fd_sc_hd__inv_2
Xbias0p8 en ibp0p8 ibi0p8 vbn0p8 vdd 0 bias
Xpfd0p8 ref0p8 div0p8 pfd_en up0p8 upb0p8 dn0p8 dnb0p8 lu0p8 ld0p8 vdd 0 pfd
Xcpp0p8 dn0p8 dnb0p8 up0p8 upb0p8 vp0p8 0 0 t0 t1 t2 t3 ibp0p8 vdd 0 cp
Xcpi0p8 dn0p8 dnb0p8 up0p8 upb0p8 vi0p8 0 0 t0 t1 t2 t3 ibi0p8 vdd 0 cp
Vmp0p8 vp0p8 hold_p 0
Vmi0p8 vi0p8 hold0p8 0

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
* stalled plain trapezoidal steps on one mismatch sample (note on the stalled offset deck). The
* bench reruns a deck that crawls with plain steps (xmu = 0.5), the only line it changes.
.option method=trap xmu=0.4
.tran 25p {stop} 0 25p
.csparam quiet_time={quiet}
.csparam quiet_limit={quiet_points}
.csparam pace={point_pace}
.csparam margin={point_margin}
.csparam checkpoint_step={point_step}
.csparam stop_time={stop}

.control
* Stop before the first clock edge and count the time points. With the pfd held in reset a deck
* takes 63 to 74 of them. One whose 25 ps steps all fail Newton there takes about 110 and would then
* run for hours, so it is ended (note on the pump bench at the skewed corners). ngspice reports the
* stop as too many iterations without convergence.
stop when time > $&quiet_time
run
let quiet_count = length(time)
echo "quiet_points = $&quiet_count"
if quiet_count > quiet_limit
  quit
end
* Check the pace every 200 time points. A settled deck keeps within 120 points of 45 a ns, and
* one that crawls at a pair of edges had added 4000 more in 15 CPU minutes. A deck that falls
* 400 points behind is ended before it writes a record.
let checkpoint = checkpoint_step
let crawled = 0
while checkpoint > 0
  delete all
  stop after $&checkpoint
  resume
  let point_count = length(time)
  let end_time = time[length(time) - 1]
  if end_time >= stop_time - 1e-12
    break
  end
  if point_count > pace * end_time * 1e9 + margin
    let crawled = 1
    break
  end
  let checkpoint = point_count + checkpoint_step
end
echo "offset_points = $&point_count"
echo "offset_end_s = $&end_time"
echo "offset_crawled = $&crawled"
if crawled > 0
  quit
end
wrdata offset.txt i(Vmi0p8) i(Vmp0p8) i(Vmi1p2) i(Vmp1p2) i(Vmi1p5) i(Vmp1p5)
.endc
.end
