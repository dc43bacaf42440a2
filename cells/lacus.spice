* LACUS clock generator top level
.subckt lacus ref op on div lk_up lk_dn q0 q1 b0 b1 b2 tp0 tp1 tp2 tp3 ti0 ti1 ti2 ti3 fup fdn pfd_en preset_i gate rstb en vdd vosc vss

* bias and oscillator
Xbias en ibias_p ibias_i vbn vdd vss bias
Xvco tp tn vp vi b0 b1 b2 vosc vdd vss vco
Cw1 tp vss 3f $ tank lines to buffer and divider
Cw2 tn vss 3f $ tank lines to buffer and divider

* output buffer and divider, both on the tank
Xbuf tp tn op on vbn vdd vss outbuf
Xdiv tp tn div q0 q1 gate rstb vbn vdd vss divider
Cw3 div vss 4f $ divider output to the pfd

* phase detector
Xpfd ref div pfd_en up upb dn dnb lk_up lk_dn vdd vss pfd
Cw4 up vss 3f $ pfd to both pumps
Cw5 upb vss 3f $ pfd to both pumps
Cw6 dn vss 3f $ pfd to both pumps
Cw7 dnb vss 3f $ pfd to both pumps

* pumps with the pfd outputs crossed, because frequency falls as vp or vi rises
Xcpp dn dnb up upb vp fup fdn tp0 tp1 tp2 tp3 ibias_p vdd vss cp
Xcpi dn dnb up upb vi vss vss ti0 ti1 ti2 ti3 ibias_i vdd vss cp
Cw8 vp vss 3f $ proportional pump to filter and varactor
Cw9 vi vss 3f $ integral pump to filter and varactor

* loop filter
Xlf vp vi vcm preset_i vdd vss lf
.ends lacus
