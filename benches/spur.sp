* Reference spur: pfd and both pumps on the loaded filter
.include header.spice
.include cells.spice
.param skew=0 cycles=3 period=8n first=1.5n lead=1n code=9 tank=0.78 cvp=0.55p cvi=0.46p
.param quiet=1.2n quiet_points=192 point_pace=90 point_margin=800 point_step=400
.param edge=50p high={period/2 - edge} stop={first - lead + cycles*period + 0.1n}

* supplies, vi preset released and pfd enabled after the operating point
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpreset preset_i 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
Vpfd_en pfd_en 0 pwl(0 0 0.5n 0 0.55n {vdd})

* trim code of both pumps
Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*floor(code/8)}

* tank tap at its mean level in oscillation, which the gain deck measures
Vtap ct 0 {tank}

* reference clock, first rising edge at first
Vref src_ref 0 pulse(0 {vdd} {first} {edge} {edge} {high} {period})

* divider clock, after the reference by skew
Vdiv src_div 0 pulse(0 {vdd} {first + skew} {edge} {edge} {high} {period})

* clock drivers, as in the pump bench
Rref src_ref in_ref 100
Xrefa in_ref 0 0 vdd vdd mid_ref sky130_fd_sc_hd__inv_1
Xrefb mid_ref 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Rdiv src_div in_div 100
Xdiva in_div 0 0 vdd vdd mid_div sky130_fd_sc_hd__inv_1
Xdivb mid_div 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

* bias, pfd and pumps with the pfd outputs crossed, as at the top level
Xbias en ibias_p ibias_i vbn vdd 0 bias
Xpfd ref div pfd_en up upb dn dnb lk_up lk_dn vdd 0 pfd
Cw4 up 0 3f $ wire estimate, pfd to both pumps
Cw5 upb 0 3f $ wire estimate, pfd to both pumps
Cw6 dn 0 3f $ wire estimate, pfd to both pumps
Cw7 dnb 0 3f $ wire estimate, pfd to both pumps
Xcpp dn dnb up upb vp_pump 0 0 t0 t1 t2 t3 ibias_p vdd 0 cp
Xcpi dn dnb up upb vi_pump 0 0 t0 t1 t2 t3 ibias_i vdd 0 cp
Vmp vp_pump vp 0
Vmi vi_pump vi 0

* filter, vcm from its replica on the tap
Xlf vp vi vcm vcm ct preset_i vdd 0 lf
Cw8 vp 0 3f $ wire estimate, proportional pump to filter and varactor
Cw9 vi 0 3f $ wire estimate, integral pump to filter and varactor
Cw11 vcm 0 4f $ wire estimate, filter to the monitor's string

* varactor loads
* Kit capacitors sized to the varactors' charge over a step at vcm with the oscillator running
* (gain deck), because the oscillator itself would need 4 ps steps through every cycle here.
.param side_p={sqrt(cvp/sw_cap_mim_ca)-sw_cap_mim_dw*1e6} side_i={sqrt(cvi/sw_cap_mim_ca)-sw_cap_mim_dw*1e6}
XCvp vp 0 sky130_fd_pr__cap_mim_m3_1 w={side_p} l={side_p}
XCvi vi 0 sky130_fd_pr__cap_mim_m3_1 w={side_i} l={side_i}

* Each operating point ramps the sources up from zero, as at power-up. Gmin stepping put mismatch
* sample 2 at ff on a false solution with vp at -8.2 V and vcm at 3.4 V, where the kit's xhigh_po
* law turns Rp's value negative, as the pump bench's forced deck once found at sf.
.option noopiter gminsteps=0

* Trapezoidal steps with xmu = 0.4 damp the point-to-point ringing in the pfd's delay cells, as in
* the pump bench's offset deck. The bench reruns a deck that crawls with plain steps (xmu = 0.5).
* Steps are held to 12.5 ps, because at 25 ps the pumps' 50 ps switching spike fell on two or three
* points, a cycle's charge moved by up to 0.27 fC with their phase, and the edges took more CPU time.
.option method=trap xmu=0.4
.tran 12.5p {stop} 0 12.5p
.csparam quiet_time={quiet}
.csparam quiet_limit={quiet_points}
.csparam pace={point_pace}
.csparam margin={point_margin}
.csparam checkpoint_step={point_step}
.csparam stop_time={stop}

.control
* Stop before the first clock edge and count the time points; a deck whose steps all fail Newton
* there is ended, as in the pump bench.
stop when time > $&quiet_time
run
let quiet_count = length(time)
echo "quiet_points = $&quiet_count"
if quiet_count > quiet_limit
  quit
end
* Check the pace every 400 time points, and end a deck that falls 800 points behind.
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
echo "spur_points = $&point_count"
echo "spur_end_s = $&end_time"
echo "spur_crawled = $&crawled"
if crawled > 0
  quit
end
wrdata spur.txt i(Vmi) i(Vmp) v(vp) v(vi) v(vcm)
.endc
.end
