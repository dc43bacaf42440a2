* Impulse sensitivity of the oscillator: small charge kicks into tp across the cycle
.include header.spice
.include cells.spice
.include vco.spice
.param band=2 vp=1.0 vi=1.0 vbn=0.84
.param tstart=8n period=250p cycles=10 kicks=40 width=2p edge=1p charge=5f
.param step=1.25p pace_margin=300 checkpoint_step=500
.csparam stop={tstart+kicks*(cycles+1/kicks)*period}
.csparam step={step}
.csparam pace={1.2/step}
.csparam margin={pace_margin}
.csparam checkpoint_step={checkpoint_step}

* supplies and band bits
Vdd vdd 0 {vdd}
Vosc vosc 0 {vosc}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Vvp vp 0 {vp}
Vvi vi 0 {vi}
Istart 0 tp pulse(0 4m 50p 20p 20p 100p 1) $ start-up kick

* Each kick lands 1/kicks of a cycle later in the cycle than the one before. Odd kicks carry
* minus twice the charge of even ones, so the two halves of the set check the linearity.
Ikick 0 tp pulse(0 {charge/(width+edge)} {tstart} {edge} {edge} {width} {2*(cycles+1/kicks)*period})
Ikick2 0 tp pulse(0 {-2*charge/(width+edge)} {tstart+(cycles+1/kicks)*period} {edge} {edge} {width}
+ {2*(cycles+1/kicks)*period})

* oscillator with vp and vi held
Xvco tp tn ct vp vi b0 b1 b2 vosc vdd 0 vco
Cw1 tp 0 3f $ wire estimate, tank lines to buffer and divider
Cw2 tn 0 3f $ wire estimate, tank lines to buffer and divider

* first two divider stages
Xdiv1 tp tn q1p q1n vbn vdd 0 cml_div2
Xdiv2 q1p q1n q2p q2n vbn vdd 0 cml_div2
Cw3 q1p 0 2f $ wire estimate
Cw4 q1n 0 2f $ wire estimate
Cq2p q2p 0 10f $ converter input estimate
Cq2n q2n 0 10f $ converter input estimate

* output buffer into its 200 fF loads
Xbuf tp tn op on vbn vdd 0 outbuf
XCo1 op 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF output load
XCo2 on 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF output load

* tail bias of the loads at the bias cell's own vbn
* The bias cell itself is left out of this run: in a transient with steps near 1/200 of a cycle its
* kit diodes make trapezoidal steps fail Newton at some step sizes, and the run crawls (note on the
* kick deck's pace). The bench reads vbn from the cell's operating point at the corner.
Vbn vbn 0 {vbn}

* A fixed step of 1/200 of a cycle and tight tolerances keep the integration's own phase drift
* well below the shift of one kick.
.option method=trap reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
save v(tp) v(tn) v(ct)

* Check the pace every 500 time points. A deck keeps to one point a step and a few more at each
* kick, and one whose steps fail Newton takes two to three a step, so a deck more than 20% behind is
* ended for the bench to run again with another step (note on the kick deck's pace).
let checkpoint = checkpoint_step
let crawled = 0
stop after $&checkpoint
tran $&step $&stop 0 $&step
while checkpoint > 0
  let point_count = length(time)
  let end_time = time[length(time) - 1]
  if end_time >= stop - step
    break
  end
  if point_count > pace * end_time + margin
    let crawled = 1
    break
  end
  let checkpoint = point_count + checkpoint_step
  delete all
  stop after $&checkpoint
  resume
end
echo "isf_points = $&point_count"
echo "isf_end = $&end_time"
echo "isf_crawled = $&crawled"
if crawled > 0
  quit
end
wrdata isf.txt v(tp) v(tn) v(ct)
.endc
.end
