* Behavioural divide-by-32
.subckt divider ckp ckn div q0 q1 gate rstb vbn vdd vss
* tank difference and controls into logic
Bdiff diff vss V = v(ckp,ckn) + v(vdd,vss)/2
Rdiff diff vss 1meg
Ain [diff gate rstb] [ck dgate drstb] div_in

* two CML halvings, then the gated TSPC chain with reset
Ahigh one div_one
Anot drstb dreset div_not
Acml1 one ck NULL NULL half NULL div_cml
Acml2 one half NULL NULL quarter NULL div_cml
Agate dgate open div_not
Aclock [quarter open] gated div_and
Ats0 one gated NULL dreset dq0 NULL div_tspc
Ats1 one dq0 NULL dreset dq1 NULL div_tspc
Ats2 one dq1 NULL dreset ddiv NULL div_tspc

* outputs with 50 ps edges through 100 ohm
Aout [dq0 dq1 ddiv] [sq0 sq1 sdiv] div_out
Rq0 sq0 q0 100
Rq1 sq1 q1 100
Rdiv sdiv div 100

.model div_in adc_bridge(in_low={vdd/2 - 1m} in_high={vdd/2 + 1m} rise_delay=1e-13 fall_delay=1e-13)
.model div_one d_pullup(load=0)
.model div_not d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model div_and d_and(rise_delay=1e-13 fall_delay=1e-13)
.model div_cml d_tff(clk_delay=30p reset_delay=30p rise_delay=1e-13 fall_delay=1e-13)
.model div_tspc d_tff(clk_delay=80p reset_delay=80p rise_delay=1e-13 fall_delay=1e-13)
.model div_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends divider
