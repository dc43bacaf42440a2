* Integral control window monitor
.subckt viwin vi vi_low vi_high vpre vcm vbn en vdd vss

* threshold string through vcm
* The string runs from vdd through vcm to vss, so the top sits at vcm + k (vdd - vcm) and the
* bottom at m vcm. Ki falls to a third of its vcm value at 0.54 to 0.78 of vcm over process and
* temperature, and only a ratio of vcm holds the bottom above that point at ss and -40 C without
* giving away the live range at ff and 125 C. Every segment is xhigh_po of one width, so each
* threshold is a ratio of like resistors. The segments are long because short xhigh_po segments
* let the operating point settle on a false solution with the taps far outside the rails.
* The string takes under 1 uA net from vcm.
XR1 vdd top_exit vss sky130_fd_pr__res_xhigh_po_0p35 l=41.9 $ 240 kohm, top exit at k = 0.5, vcm + 0.23 V at ss and -40 C
XR2 top_exit top_back vss sky130_fd_pr__res_xhigh_po_0p35 l=5.15 $ 30 kohm, top hysteresis of 0.0625 (vdd - vcm), 29 to 59 mV
XR3 top_back search vss sky130_fd_pr__res_xhigh_po_0p35 l=26.15 $ 150 kohm, 480 kohm above vcm carries 1 to 2 uA
XR7 search vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=10.4 $ 60 kohm, search level at vcm + (vdd - vcm)/8
XR4 vcm low_back vss sky130_fd_pr__res_xhigh_po_0p35 l=26.67 $ 153 kohm, bottom release at m = 0.83
XR5 low_back low_exit vss sky130_fd_pr__res_xhigh_po_0p35 l=4.62 $ 27 kohm, bottom hysteresis of 0.03 vcm, 30 to 48 mV with the comparator's offset
XR6 low_exit vss vss sky130_fd_pr__res_xhigh_po_0p35 l=125.9 $ 720 kohm, bottom exit at m = 0.80, where Ki keeps 0.4 of its vcm value at ss and -40 C in band 7
Cw1 top_exit vss 1f $ wire estimate
Cw2 top_back vss 1f $ wire estimate
Cw3 low_back vss 1f $ wire estimate
Cw4 low_exit vss 1f $ wire estimate
Cw16 search vss 1f $ wire estimate
Cw5 vcm vss 4f $ wire estimate, vcm from the filter

* bottom comparator, o2_low high while vi is below ref_low
XM1 tail_low vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA tail, a quarter of the vbn diode
XM2 d1_low vi tail_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair, so the tail keeps its headroom at a 0.76 V threshold, 4 um2 for a few mV of offset
XM3 o1_low ref_low tail_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair of XM2
XM4 d1_low d1_low vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode, lvt as in the top comparator
XM5 o1_low d1_low vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of XM4
XM6 o2_low o1_low vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode, so it carries the sink's 5 uA at balance
XM7 o2_low vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA sink
Cw6 o1_low vss 1f $ wire estimate
Cw7 o2_low vss 1f $ wire estimate

* bottom output and threshold select
XM8 low_b o2_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM9 low_b o2_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XM10 vi_low low_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line to the synchroniser
XM11 vi_low low_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice XM10
XM12 ref_low low_b low_exit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ exit tap while vi is inside, carries no DC current
XM13 ref_low vi_low low_exit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet half of the exit switch
XM14 ref_low vi_low low_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release tap while vi_low is high
XM15 ref_low low_b low_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet half of the release switch
Cw8 low_b vss 1f $ wire estimate
Cw9 ref_low vss 1f $ wire estimate
Cw10 vi_low vss 5f $ wire estimate, to the controller

* top comparator, o2_high high while vi is above ref_high
XM16 tail_high vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM1
XM17 d1_high ref_high tail_high vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM2, with the threshold on the diode side
XM18 o1_high vi tail_high vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair of XM17
XM19 d1_high d1_high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode keeps the pair's drains above its gates less a threshold at a 1.54 V input
XM20 o1_high d1_high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of XM19
XM21 o2_high o1_high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM6
XM22 o2_high vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA sink
Cw11 o1_high vss 1f $ wire estimate
Cw12 o2_high vss 1f $ wire estimate

* top output and threshold select
XM23 high_b o2_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM24 high_b o2_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XM25 vi_high high_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line to the synchroniser
XM26 vi_high high_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice XM25
XM27 ref_high high_b top_exit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ exit tap while vi is inside
XM28 ref_high vi_high top_exit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet half of the exit switch, passes the 1.5 V tap
XM29 ref_high vi_high top_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release tap while vi_high is high
XM30 ref_high high_b top_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet half of the release switch
Cw13 high_b vss 1f $ wire estimate
Cw14 ref_high vss 1f $ wire estimate
Cw15 vi_high vss 5f $ wire estimate, to the controller

* search level buffer
* Each input device is a self-cascode, a standard nfet under an lvt nfet on the same gate. The lvt
* device holds both drains of the pair near the same level, so the buffer's error stays within
* 1.5 mV though the mirror's diode sits 0.6 V below the tap at ss and -40 C.
XM31 tail_buf vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 uA tail, 1.5 times the vbn diode, slews Ci and vi's loads by 0.3 V in 0.2 us
XM32 pair_ref search tail_buf vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ standard threshold to leave the cascode its drop, wide for the gm that settles Ci, 128 um2 for under 1 mV of offset
XM33 pair_out vpre tail_buf vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ pair of XM32, gate on the output for unity gain
XM45 d_buf search pair_ref vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ cascode of XM32, wide lvt, so it drops 0.3 V less than XM32's gate-source voltage
XM46 vpre vpre pair_out vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ pair of XM45
XM34 d_buf d_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ lvt mirror diode, wide for a low gate-source voltage, 4 um long for its output resistance
XM35 vpre d_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ pair of XM34, 0.4 V to the rail at a 1.31 V tap on 1.71 V
Cw17 d_buf vss 1f $ wire estimate
Cw18 tail_buf vss 1f $ wire estimate
Cw21 pair_ref vss 1f $ wire estimate
Cw22 pair_out vss 1f $ wire estimate
Cw19 vpre vss 5f $ wire estimate, to the filter's preset switch

* rest state while en is low
* With en low vbn is at 0 V and every stage of the monitor floats. Each first stage is pulled to vdd
* and each second stage to vss, so both outputs are held low. vpre is tied to vcm rather than left
* off, so a closed preset holds vi within 0.1 V of the search level while the bias is off, and the
* buffer starts close to its level when en rises.
XM36 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM37 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XM38 o1_low en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: XM6 off
XM39 o2_low en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: vi_low low
XM40 o1_high en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: XM21 off
XM41 o2_high en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: vi_high low
XM42 d_buf en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: XM35 off
XM43 vpre en_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: vpre to vcm, lvt to pass 1.26 V on 1.71 V
XM44 vpre en vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet half of the vcm switch, lvt at its shortest length
Cw20 en_b vss 1f $ wire estimate
.ends viwin
