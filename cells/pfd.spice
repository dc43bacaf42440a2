* Tristate phase-frequency detector
.subckt pfd ref div en up upb dn dnb lk_up lk_dn vdd vss

* detector flip-flops, D tied high
* Two unit flip-flops share each output, so their clock-to-q and reset-to-q mismatch averages and
* their two output stages drive the fourfold path inputs. Both are reset together with en low, so
* they never hold opposite states, and they fight only for the few ps by which their edges differ.
Xup_ff ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 $ first of the pair, one dfrtp_2 matched worse
Xup_ff2 ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 $ second of the pair
Xdn_ff div vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 $ same as Xup_ff, so both inputs see one load
Xdn_ff2 div vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 $ same as Xup_ff2
Cw1 qup vss 2f $ wire estimate
Cw2 qdn vss 2f $ wire estimate

* reset, gated by en, so en low holds the detector flip-flops in reset
* One a21boi forms en and not both. The gate and the flip-flops' own reset path give about 340 ps of
* overlap at tt, so no delay cell is added. A nand2 and an and2 gave 430 ps behind the heavier path inputs.
Xreset qup qdn en vss vss vdd vdd rstb sky130_fd_sc_hd__a21boi_2 $ double drive for four reset inputs
Cw3 rstb vss 3f $ wire estimate to the flip-flops

* up and upb
XMup_in up_mid qup vss vss sky130_fd_pr__nfet_01v8 w=2.32 l=0.15 nf=1 ad=0.6728 as=0.6728 pd=5.22 ps=5.22 $ four times the gate area of the first cut's 0.58 um, for matching
XMup_ip up_mid qup vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the first cut's 1 um, same ratio to the nfet
XMup_tn qup vdd upb_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.37 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ low threshold, so the pass gate conducts at mid-level at ss and -40 C
XMup_tp qup vss upb_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.37 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ low threshold as XMup_tn, 0.37 um long to place the skew between ss and ff
* inv_4 drivers for the switch gates of both pumps
Xup_drv up_mid vss vss vdd vdd up sky130_fd_sc_hd__inv_4 $ drives the switch gates of both pumps
Xupb_drv upb_mid vss vss vdd vdd upb sky130_fd_sc_hd__inv_4 $ same drive as Xup_drv

* dn and dnb
XMdn_in dn_mid qdn vss vss sky130_fd_pr__nfet_01v8 w=2.32 l=0.15 nf=1 ad=0.6728 as=0.6728 pd=5.22 ps=5.22 $ same as XMup_in
XMdn_ip dn_mid qdn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMup_ip
XMdn_tn qdn vdd dnb_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.37 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as XMup_tn
XMdn_tp qdn vss dnb_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.37 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ same as XMup_tp
* inv_4 drivers for the switch gates of both pumps
Xdn_drv dn_mid vss vss vdd vdd dn sky130_fd_sc_hd__inv_4 $ same drive as Xup_drv
Xdnb_drv dnb_mid vss vss vdd vdd dnb sky130_fd_sc_hd__inv_4 $ same drive as Xup_drv
Cw4 up vss 5f $ wire estimate to the pumps
Cw5 upb vss 5f $ wire estimate to the pumps
Cw6 dn vss 5f $ wire estimate to the pumps
Cw7 dnb vss 5f $ wire estimate to the pumps

* lock samplers
* The sample clock is delayed by ordinary kit gates, so the delay tracks the flip-flop and reset path over corners.
* Two clkdlybuf4s50_1 give about 0.74 ns at tt, and a dlygate4sd1_1 and a buf_1 trim the sample to about 0.55 ns after up or dn rises.
Xref_dly1 ref vss vss vdd vdd ref_d1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ coarse part of the sampling delay
Xref_dly2 ref_d1 vss vss vdd vdd ref_d2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ coarse part of the sampling delay
Xref_dly3 ref_d2 vss vss vdd vdd ref_d3 sky130_fd_sc_hd__dlygate4sd1_1 $ fine part of the sampling delay
Xref_dly4 ref_d3 vss vss vdd vdd ref_late sky130_fd_sc_hd__buf_1 $ fine part of the sampling delay
Xdiv_dly1 div vss vss vdd vdd div_d1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ coarse part of the sampling delay
Xdiv_dly2 div_d1 vss vss vdd vdd div_d2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ coarse part of the sampling delay
Xdiv_dly3 div_d2 vss vss vdd vdd div_d3 sky130_fd_sc_hd__dlygate4sd1_1 $ fine part of the sampling delay
Xdiv_dly4 div_d3 vss vss vdd vdd div_late sky130_fd_sc_hd__buf_1 $ fine part of the sampling delay
Xlk_up_ff ref_late up en vss vss vdd vdd lk_up sky130_fd_sc_hd__dfrtp_1 $ unit flip-flop, loaded by the logic only
Xlk_dn_ff div_late dn en vss vss vdd vdd lk_dn sky130_fd_sc_hd__dfrtp_1 $ same as Xlk_up_ff
.ends pfd
