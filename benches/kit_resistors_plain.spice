* Kit resistors with plain bodies, for the noise decks and the kick deck
* Bench-side copies of sky130_fd_pr__res_xhigh_po and sky130_fd_pr__res_iso_pw from the kit's combined
* models. The kit writes each body's value as an expression of its own voltages, which ngspice turns
* into a behavioural source: it carries no thermal noise in a .noise run, and in a transient with
* steps near 1.25 ps the iso_pw body fails Newton at some step sizes and the run crawls (note on the
* kit resistors in the jitter bench). Here each body is a plain resistor at the kit's value at its
* bias, with the kit's heads, parasitics, diodes and mismatch. No kit name is redefined.

.subckt lacus_noise_xhigh_po r0 r1 sub mult=1
+ w=1 l=1

* kit geometry
.param leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}

* heads and parasitics as in the kit
rend1 r0 t1 lacus_noise_reshead r = {rhead}
rend2 t2 r1 lacus_noise_reshead r = {rhead}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5

* body at its zero-bias value, within 0.1% of the kit's at the filter's bias, and like the kit's body
* as ngspice runs it without a temperature coefficient
rbody t1 t2 r = {rbody}

.model lacus_noise_reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends lacus_noise_xhigh_po

* fixed widths
.subckt lacus_noise_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lacus_noise_xhigh_po l=l w=0.35 mult=mult
.ends lacus_noise_xhigh_po_0p35

.subckt lacus_noise_xhigh_po_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lacus_noise_xhigh_po l=l w=0.69 mult=mult
.ends lacus_noise_xhigh_po_0p69

.subckt lacus_noise_xhigh_po_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lacus_noise_xhigh_po l=l w=1.41 mult=mult
.ends lacus_noise_xhigh_po_1p41

.subckt lacus_noise_xhigh_po_2p85 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lacus_noise_xhigh_po l=l w=2.85 mult=mult
.ends lacus_noise_xhigh_po_2p85

.subckt lacus_noise_xhigh_po_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lacus_noise_xhigh_po l=l w=5.73 mult=mult
.ends lacus_noise_xhigh_po_5p73

* iso_pw, for a body whose r1 is on vss and whose well b is on vdd, as in the bias cell
* The kit's factor (1 + bv (v(b) - min(v(r0), v(r1)))) is then 1 + bv vdd. Its factor
* (1 - av |v(r0) - v(r1)|) is left out, 0.3% at the bias cell's 0.21 V. The temperature law is the
* kit's, through the model's coefficients about tref.
.subckt lacus_noise_iso_pw r0 r1 b mult=1 w=2.65 l=1
.param dl = 0.52
+ bv = 0.0302
+ rtot = {sw_pw_rs*(1+sw_mm_sky130_fd_pr__res_iso_pw*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
xdnw1 r0 b sky130_fd_pr__model__parasitic__diode_pw2dn area = {(l+dl)*w*0.5} perim = {(l+dl+w)}
xdnw2 r1 b sky130_fd_pr__model__parasitic__diode_pw2dn area = {(l+dl)*w*0.5} perim = {(l+dl+w)}
rbody r0 r1 lacus_noise_pw r = {rtot*sw_pw_rs_mc*((l+dl)/w)*(1+bv*vdd)}
.model lacus_noise_pw r tc1 = 3.531e-3 tc2 = 7.238e-6 tnom = 30
.ends lacus_noise_iso_pw
