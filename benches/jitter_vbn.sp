* Operating point of the bias cell with the pump diodes it feeds
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}

* bias with the pump diodes on its references
Xbias vdd ibp ibi vbn vdd 0 bias
XMp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ proportional pump diode
XMi ibi ibi 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ integral pump diode

.option noopiter
.control
op
let level = v(vbn)
echo "vbn = $&level"
.endc
.end
