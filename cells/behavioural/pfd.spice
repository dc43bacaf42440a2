* Behavioural tristate phase detector
.subckt pfd ref div en up upb dn dnb lk_up lk_dn vdd vss
* inputs at half supply
Aref [ref div en] [dref ddiv den] pfd_in

* tristate core, held idle while en is low
Ahigh one pfd_one
Aup one dref NULL dreset dup dupb pfd_flop
Adn one ddiv NULL dreset ddn ddnb pfd_flop
Aboth [dup ddn] both pfd_and
Aidle den idle pfd_not
Areset [both idle] dreset pfd_or

* lock samples 0.6 ns after each clock edge
Alateref dref lateref pfd_late
Alatediv ddiv latediv pfd_late
Alkup dup lateref NULL NULL dlkup NULL pfd_flop
Alkdn ddn latediv NULL NULL dlkdn NULL pfd_flop

* outputs with 50 ps edges through 200 ohm
Aout [dup dupb ddn ddnb dlkup dlkdn] [sup supb sdn sdnb slkup slkdn] pfd_out
Rup sup up 200
Rupb supb upb 200
Rdn sdn dn 200
Rdnb sdnb dnb 200
Rlkup slkup lk_up 200
Rlkdn slkdn lk_dn 200

.model pfd_in adc_bridge(in_low={vdd/2 - 1m} in_high={vdd/2 + 1m} rise_delay=1e-13 fall_delay=1e-13)
.model pfd_one d_pullup(load=0)
.model pfd_flop d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1e-13 fall_delay=1e-13)
.model pfd_and d_and(rise_delay=250p fall_delay=20p)
.model pfd_or d_or(rise_delay=1e-13 fall_delay=1e-13)
.model pfd_not d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model pfd_late d_buffer(rise_delay=600p fall_delay=600p)
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends pfd
