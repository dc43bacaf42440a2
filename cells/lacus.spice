* LACUS clock generator top level
.subckt lacus ref op on div lk_up lk_dn q0 q1 b0 b1 b2 tp0 tp1 tp2 tp3 ti0 ti1 ti2 ti3 fup fdn pfd_en preset_i
+ vi_low vi_high gate rstb en vdd vosc vss

* bias and oscillator
Xbias en ibias_p ibias_i vbn vdd vss bias $ references of both pumps and the CML tail bias
Xvco tp tn ct vp vi b0 b1 b2 vosc vdd vss vco $ core, coil and tap feed on the vosc rail, tap out to the filter
Cw1 tp vss 3f $ tank lines to buffer and divider
Cw2 tn vss 3f $ tank lines to buffer and divider

* output buffer and divider, both on the tank
Xbuf tp tn op on vbn vdd vss outbuf $ second load on the tank, drives the forwarded clock
Xdiv tp tn div q0 q1 gate rstb vbn vdd vss divider $ divide by 32 to the reference rate
Cw3 div vss 4f $ divider output to the pfd

* phase detector
Xpfd ref div pfd_en up upb dn dnb lk_up lk_dn vdd vss pfd $ tristate detector with lock samplers, held idle by pfd_en
Cw4 up vss 3f $ pfd to both pumps
Cw5 upb vss 3f $ pfd to both pumps
Cw6 dn vss 3f $ pfd to both pumps
Cw7 dnb vss 3f $ pfd to both pumps

* pumps with the pfd outputs crossed, because frequency falls as vp or vi rises
Xcpp dn dnb up upb vp fup fdn tp0 tp1 tp2 tp3 ibias_p vdd vss cp $ proportional pump, crossed so a late divider lowers vp and raises the frequency
Xcpi dn dnb up upb vi vss vss ti0 ti1 ti2 ti3 ibias_i vdd vss cp $ integral pump, same cell, force lines tied off
Cw8 vp vss 3f $ proportional pump to filter and varactor
Cw9 vi vss 3f $ integral pump to filter and varactor

* loop filter
Xlf vp vi vcm vpre ct preset_i vdd vss lf $ Rp and Cp to vcm, Ci to vcm, vcm from the tap level, vi preset to the search level
Cw10 ct vss 5f $ tap to the filter's level divider

* integral window monitor
Xwin vi vi_low vi_high vpre vcm vbn en vdd vss viwin $ threshold string through vcm, outputs to the controller's synchronisers, search level to the filter
Cw11 vcm vss 4f $ filter to the monitor's string
Cw12 vpre vss 3f $ search level to the filter's preset switch
.ends lacus
