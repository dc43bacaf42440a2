* Tristate phase-frequency detector
.subckt pfd ref div en up upb dn dnb lk_up lk_dn vdd vss

* detector flip-flops, D tied high
Xup_ff ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 $ smallest kit flip-flop with reset, D tied high
Xdn_ff div vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 $ same as Xup_ff, so both inputs see one load
Cw1 qup vss 2f $ wire estimate
Cw2 qdn vss 2f $ wire estimate

* reset, gated by en, so en low holds both flip-flops in reset
* The nand, the and2 and the flip-flop's own reset path give about 340 ps of overlap at tt, so no delay cell is added.
Xboth qup qdn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1 $ unit drive, part of the 340 ps reset overlap
Xgate both_b en vss vss vdd vdd rstb sky130_fd_sc_hd__and2_1 $ unit drive, en gates the reset
Cw3 rstb vss 3f $ wire estimate to both flip-flops

* up and upb
XMup_in up_mid qup vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 nf=1 ad=0.168 as=0.168 pd=1.74 ps=1.74 $ first stage of the true path, nfet weak to match the pass gate's rising edge
XMup_ip up_mid qup vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage of the true path, as in inv_1
XMup_tn qup vdd upb_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak and long, so the falling pass matches the hvt pull-up of the first stage
XMup_tp qup vss upb_mid vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate, pfet half, wide for the rising pass
* inv_4 drivers for the switch gates of both pumps
Xup_drv up_mid vss vss vdd vdd up sky130_fd_sc_hd__inv_4 $ drives the switch gates of both pumps
Xupb_drv upb_mid vss vss vdd vdd upb sky130_fd_sc_hd__inv_4 $ same drive as Xup_drv

* dn and dnb
XMdn_in dn_mid qdn vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 nf=1 ad=0.168 as=0.168 pd=1.74 ps=1.74 $ first stage of the true path, nfet weak to match the pass gate's rising edge
XMdn_ip dn_mid qdn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage of the true path, as in inv_1
XMdn_tn qdn vdd dnb_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak and long, so the falling pass matches the hvt pull-up of the first stage
XMdn_tp qdn vss dnb_mid vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate, pfet half, wide for the rising pass
* inv_4 drivers for the switch gates of both pumps
Xdn_drv dn_mid vss vss vdd vdd dn sky130_fd_sc_hd__inv_4 $ same drive as Xup_drv
Xdnb_drv dnb_mid vss vss vdd vdd dnb sky130_fd_sc_hd__inv_4 $ same drive as Xup_drv
Cw4 up vss 5f $ wire estimate to the pumps
Cw5 upb vss 5f $ wire estimate to the pumps
Cw6 dn vss 5f $ wire estimate to the pumps
Cw7 dnb vss 5f $ wire estimate to the pumps

* lock samplers
* The sample clock is delayed by ordinary kit gates, so the delay tracks the flip-flop and reset path over corners.
* Two clkdlybuf4s50_1 give about 0.78 ns at tt, and two dlygate4sd1_1 and a buf_1 trim the sample to 0.6 ns after up or dn rises.
Xref_dly1 ref vss vss vdd vdd ref_d1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ coarse part of the sampling delay
Xref_dly2 ref_d1 vss vss vdd vdd ref_d2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ coarse part of the sampling delay
Xref_dly3 ref_d2 vss vss vdd vdd ref_d3 sky130_fd_sc_hd__dlygate4sd1_1 $ fine part of the sampling delay
Xref_dly4 ref_d3 vss vss vdd vdd ref_d4 sky130_fd_sc_hd__dlygate4sd1_1 $ fine part of the sampling delay
Xref_dly5 ref_d4 vss vss vdd vdd ref_late sky130_fd_sc_hd__buf_1 $ fine part of the sampling delay
Xdiv_dly1 div vss vss vdd vdd div_d1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ coarse part of the sampling delay
Xdiv_dly2 div_d1 vss vss vdd vdd div_d2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ coarse part of the sampling delay
Xdiv_dly3 div_d2 vss vss vdd vdd div_d3 sky130_fd_sc_hd__dlygate4sd1_1 $ fine part of the sampling delay
Xdiv_dly4 div_d3 vss vss vdd vdd div_d4 sky130_fd_sc_hd__dlygate4sd1_1 $ fine part of the sampling delay
Xdiv_dly5 div_d4 vss vss vdd vdd div_late sky130_fd_sc_hd__buf_1 $ fine part of the sampling delay
Xlk_up_ff ref_late up en vss vss vdd vdd lk_up sky130_fd_sc_hd__dfrtp_1 $ unit flip-flop, loaded by the logic only
Xlk_dn_ff div_late dn en vss vss vdd vdd lk_dn sky130_fd_sc_hd__dfrtp_1 $ same as Xlk_up_ff
.ends pfd
