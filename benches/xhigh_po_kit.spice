* xhigh_po with the kit's temperature coefficients on its body
* Bench-side copy of sky130_fd_pr__res_xhigh_po from the kit's combined models. ngspice drops tc1 and
* tc2 on a resistor whose value is an expression, so the kit's body reads flat over temperature. Here
* the body carries the kit's own law, 1 + tc1 dt + tc2 dt^2 about tnom = 25 C, written out with
* temper, which ngspice re-evaluates at every temperature of a run. Heads, parasitics, voltage and
* substrate coefficients and mismatch are the kit's. No kit name is redefined.

.subckt lacus_kit_xhigh_po r0 r1 sub mult=1
+ w=1 l=1

* kit geometry, voltage and substrate fits
.param leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
+ bp2 = -0.1228
+ bq2 = 1.304
+ bp22 = -0.2874
+ bp23 = 0.5252
+ sub1 = 1.2
+ sub2 = 41.26e-3
+ sub3 = 8.697e-3
+ sub4 = 24
+ sub5 = 39.86
+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
+ Efac = {1/leff*(1+bp22/w+bp23*min(0.2,leff-0.5)*log(leff/w))}
+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}

* body temperature law of the kit's resbody model
.param tc1body = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
+ tc2body = 2.7e-6
+ tnombody = 25

* heads keep a constant value, so ngspice applies their model's coefficients
rend1 r0 t1 lacus_kit_reshead r = {rhead}
rend2 t2 r1 lacus_kit_reshead r = {rhead}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5

* body with the temperature law applied by hand
rbody t1 t2 r = {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*
+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5))*
+ (1+tc1body*(temper-tnombody)+tc2body*(temper-tnombody)**2) }

.model lacus_kit_reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends lacus_kit_xhigh_po

* fixed widths
.subckt lacus_kit_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lacus_kit_xhigh_po l=l w=0.35 mult=mult
.ends lacus_kit_xhigh_po_0p35

.subckt lacus_kit_xhigh_po_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lacus_kit_xhigh_po l=l w=0.69 mult=mult
.ends lacus_kit_xhigh_po_0p69

.subckt lacus_kit_xhigh_po_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lacus_kit_xhigh_po l=l w=1.41 mult=mult
.ends lacus_kit_xhigh_po_1p41

.subckt lacus_kit_xhigh_po_2p85 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lacus_kit_xhigh_po l=l w=2.85 mult=mult
.ends lacus_kit_xhigh_po_2p85

.subckt lacus_kit_xhigh_po_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lacus_kit_xhigh_po l=l w=5.73 mult=mult
.ends lacus_kit_xhigh_po_5p73
