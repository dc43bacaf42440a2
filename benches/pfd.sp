* PFD phase sweep
.include header.spice
.include cells.spice
.param period=8n edge=40p first=4n enable_phase=0.5n disabled=2 slip_lead=0.4n slip_period=7.2n slips=12
.param ph1=-2n ph2=-1.75n ph3=-1.5n ph4=-1.25n ph5=-1n ph6=-0.75n ph7=-0.5n ph8=-0.25n ph9=0
.param ph10=0.25n ph11=0.5n ph12=0.75n ph13=1n ph14=1.25n ph15=1.5n ph16=1.75n ph17=2n
.param ph18=-50p ph19=-20p ph20=20p ph21=50p ph22=0
.param low={period/2 - edge} sweep={first + (disabled + 1)*period}
.param slip_start={sweep + 22*period - slip_lead} stop={first + (disabled + 24 + slips)*period}

* supplies, the bench's drivers and loads on their own rail
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* ref, one rising edge a period up to the last slip; sources are inverted by the kit inverters
Vref_src ref_src 0 pulse({vdd} 0 {first} {edge} {edge} {low} {period} {disabled + 23 + slips})

* div, a chain of sources: the enable cycles at enable_phase, one period at each of ph1 to ph22,
* then slips periods of slip_period from slip_lead ahead of ref, so div slips cycles against ref
Vdiv_idle div_s0 0 {vdd}
Vdiv_enable div_s1 div_s0 pulse(0 {-vdd} {first + enable_phase} {edge} {edge} {low} {period} {disabled + 1})
Vdiv_p1 div_p1 div_s1 pulse(0 {-vdd} {sweep + ph1} {edge} {edge} {low} {period} 1)
Vdiv_p2 div_p2 div_p1 pulse(0 {-vdd} {sweep + period + ph2} {edge} {edge} {low} {period} 1)
Vdiv_p3 div_p3 div_p2 pulse(0 {-vdd} {sweep + 2*period + ph3} {edge} {edge} {low} {period} 1)
Vdiv_p4 div_p4 div_p3 pulse(0 {-vdd} {sweep + 3*period + ph4} {edge} {edge} {low} {period} 1)
Vdiv_p5 div_p5 div_p4 pulse(0 {-vdd} {sweep + 4*period + ph5} {edge} {edge} {low} {period} 1)
Vdiv_p6 div_p6 div_p5 pulse(0 {-vdd} {sweep + 5*period + ph6} {edge} {edge} {low} {period} 1)
Vdiv_p7 div_p7 div_p6 pulse(0 {-vdd} {sweep + 6*period + ph7} {edge} {edge} {low} {period} 1)
Vdiv_p8 div_p8 div_p7 pulse(0 {-vdd} {sweep + 7*period + ph8} {edge} {edge} {low} {period} 1)
Vdiv_p9 div_p9 div_p8 pulse(0 {-vdd} {sweep + 8*period + ph9} {edge} {edge} {low} {period} 1)
Vdiv_p10 div_p10 div_p9 pulse(0 {-vdd} {sweep + 9*period + ph10} {edge} {edge} {low} {period} 1)
Vdiv_p11 div_p11 div_p10 pulse(0 {-vdd} {sweep + 10*period + ph11} {edge} {edge} {low} {period} 1)
Vdiv_p12 div_p12 div_p11 pulse(0 {-vdd} {sweep + 11*period + ph12} {edge} {edge} {low} {period} 1)
Vdiv_p13 div_p13 div_p12 pulse(0 {-vdd} {sweep + 12*period + ph13} {edge} {edge} {low} {period} 1)
Vdiv_p14 div_p14 div_p13 pulse(0 {-vdd} {sweep + 13*period + ph14} {edge} {edge} {low} {period} 1)
Vdiv_p15 div_p15 div_p14 pulse(0 {-vdd} {sweep + 14*period + ph15} {edge} {edge} {low} {period} 1)
Vdiv_p16 div_p16 div_p15 pulse(0 {-vdd} {sweep + 15*period + ph16} {edge} {edge} {low} {period} 1)
Vdiv_p17 div_p17 div_p16 pulse(0 {-vdd} {sweep + 16*period + ph17} {edge} {edge} {low} {period} 1)
Vdiv_p18 div_p18 div_p17 pulse(0 {-vdd} {sweep + 17*period + ph18} {edge} {edge} {low} {period} 1)
Vdiv_p19 div_p19 div_p18 pulse(0 {-vdd} {sweep + 18*period + ph19} {edge} {edge} {low} {period} 1)
Vdiv_p20 div_p20 div_p19 pulse(0 {-vdd} {sweep + 19*period + ph20} {edge} {edge} {low} {period} 1)
Vdiv_p21 div_p21 div_p20 pulse(0 {-vdd} {sweep + 20*period + ph21} {edge} {edge} {low} {period} 1)
Vdiv_p22 div_p22 div_p21 pulse(0 {-vdd} {sweep + 21*period + ph22} {edge} {edge} {low} {period} 1)
Vdiv_slip div_src div_p22 pulse(0 {-vdd} {slip_start} {edge} {edge} {low} {slip_period} {slips})

* enable, raised half a period before the first enabled ref edge
Ven en_src 0 pwl(0 0 {first + disabled*period - period/2} 0 {first + disabled*period - period/2 + edge} {vdd})

* each clock through 100 ohm into a kit inverter
Rref ref_src ref_in 100
Rdiv div_src div_in 100
Ren en_src en 100
Xref_drv ref_in 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2
Xdiv_drv div_in 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__inv_2

Xpfd ref div en up upb dn dnb lk_up lk_dn vdd 0 pfd

* switch gates of both pumps, channels held at mid-supply, and the wire to them at the top level
* Every output drives one low-threshold nfet (0.42/0.15) and one pfet (3/0.15) in each pump.
Vchannel channel 0 {vdd/2}
Xload_up_pn channel up channel 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload_up_pp channel up channel vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xload_up_in channel up channel 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload_up_ip channel up channel vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xload_upb_pn channel upb channel 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload_upb_pp channel upb channel vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xload_upb_in channel upb channel 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload_upb_ip channel upb channel vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xload_dn_pn channel dn channel 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload_dn_pp channel dn channel vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xload_dn_in channel dn channel 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload_dn_ip channel dn channel vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xload_dnb_pn channel dnb channel 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload_dnb_pp channel dnb channel vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xload_dnb_in channel dnb channel 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload_dnb_ip channel dnb channel vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_up up 0 3f
Cw_upb upb 0 3f
Cw_dn dn 0 3f
Cw_dnb dnb 0 3f

* lock sampler inputs of the logic
Xlk_up_load 0 lk_up vdd_bench 0 0 vdd_bench vdd_bench lk_up_q sky130_fd_sc_hd__dfrtp_1
Xlk_dn_load 0 lk_dn vdd_bench 0 0 vdd_bench vdd_bench lk_dn_q sky130_fd_sc_hd__dfrtp_1

.option method=trap
.tran 5p {stop} 0 5p
.control
run
wrdata pfd_tran.txt v(ref) v(div) v(en) v(up) v(upb) v(dn) v(dnb) v(lk_up) v(lk_dn) v(xpfd.ref_late) v(xpfd.div_late) i(vdd)
.endc
.end
