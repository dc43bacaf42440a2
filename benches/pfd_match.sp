* PFD output delays at zero phase
.include header.spice
.include cells.spice
.param period=4n edge=40p first=0.5n cycles=2 step=5p
.param low={period/2 - edge} stop={first + (cycles - 1)*period + period/2}

* supplies, the bench's drivers and loads on their own rail
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* ref and div from one source, each through 100 ohm into its own kit inverter
Vclock_src clock_src 0 pulse({vdd} 0 {first} {edge} {edge} {low} {period})
Rref clock_src ref_in 100
Rdiv clock_src div_in 100
Xref_drv ref_in 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2
Xdiv_drv div_in 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__inv_2

* enabled from the start, the first period clears the flip-flops' power-up state
Xpfd ref div vdd up upb dn dnb lk_up lk_dn vdd 0 pfd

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
.tran {step} {stop} 0 {step}
.control
run
wrdata pfd_match.txt v(ref) v(div) v(up) v(dn) v(upb) v(dnb) v(xpfd.qup) v(xpfd.qdn) v(xpfd.rstb)
.endc
.end
