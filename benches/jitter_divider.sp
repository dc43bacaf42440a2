* Edges of the divider chain on the tank's swing: slews and node capacitances
.include header.spice
.include cells.spice
.include divider.spice
.param level=0.74 swing=0.6 fosc=4e9
.param step=2.5p stop=9n
.csparam step={step}
.csparam stop={stop}

* supplies and divider controls
Vdd vdd 0 {vdd}
Vgate gate 0 0
Vrstb rstb 0 {vdd}

* tank swing at the corner's level, through a source impedance
Vtp tps 0 sin({level} {swing} {fosc} 0 0 0)
Vtn tns 0 sin({level} {swing} {fosc} 0 0 180)
Rtp tps tp 50
Rtn tns tn 50

* divider chain, its bits and div loaded by the logic and the pfd
Xdiv tp tn div q0 q1 gate rstb vbn vdd 0 divider
Cq0 q0 0 2f $ logic input estimate
Cq1 q1 0 2f $ logic input estimate
Cdiv div 0 5f $ pfd and counter inputs with wire estimate

* bias with the pump diodes on its references
Xbias vdd ibias_p ibias_i vbn vdd 0 bias
XMp ibias_p ibias_p 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ proportional pump diode
XMi ibias_i ibias_i 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ integral pump diode

* The second stage's latches start balanced and would take some nanoseconds to leave that
* point, so a short pulse tips them at the start.
Itip 0 xdiv.c1p pulse(0 100u 0 10p 10p 100p 1)

* capacitance probes, idle during the transient
Iprobe1 0 xdiv.c2p dc 0 ac 0
Iprobe2 0 xdiv.c1p dc 0 ac 0
Iprobe3 0 xdiv.xconv.o dc 0 ac 0
Iprobe4 0 xdiv.xconv.o1 dc 0 ac 0
Iprobe5 0 xdiv.ck1 dc 0 ac 0
Iprobe6 0 xdiv.xgate.ckgb dc 0 ac 0
Iprobe7 0 xdiv.ckg dc 0 ac 0
Iprobe8 0 xdiv.xtspc1.n3 dc 0 ac 0
Iprobe9 0 q0 dc 0 ac 0
Iprobe10 0 xdiv.xtspc2.n3 dc 0 ac 0
Iprobe11 0 q1 dc 0 ac 0
Iprobe12 0 xdiv.xtspc3.n3 dc 0 ac 0
Iprobe13 0 div dc 0 ac 0

.option method=trap noopiter
.control
tran $&step $&stop 0 $&step
wrdata divider_edges.txt v(xdiv.c2p)-v(xdiv.c2n) v(xdiv.c1p)-v(xdiv.c1n) v(xdiv.xconv.o) v(xdiv.xconv.o1)
+ v(xdiv.ck1) v(xdiv.xgate.ckgb) v(xdiv.ckg) v(xdiv.xtspc1.n3) v(q0) v(xdiv.xtspc2.n3) v(q1) v(xdiv.xtspc3.n3) v(div)

* node capacitances at the operating point, one probe at a time
op
set index = 0
foreach node xdiv.c2p xdiv.c1p xdiv.xconv.o xdiv.xconv.o1 xdiv.ck1 xdiv.xgate.ckgb xdiv.ckg
+ xdiv.xtspc1.n3 q0 xdiv.xtspc2.n3 q1 xdiv.xtspc3.n3 div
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
