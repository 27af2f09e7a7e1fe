* pfd, behavioural: two resettable D flip-flops, NAND reset through a 30 ps delay; rst
* clears both; near latched by the lagging edge when the leading flop had been set for
* less than 30 ps.
.subckt pfd ref fb rst up upb dn dnb near vdd vss
Aa1 [ref] [dref] bhv_adc
Aa2 [fb] [dfb] bhv_adc
Aa3 [rst] [drst] bhv_adc
Ahi dhi one
.model one d_pullup(load=0)
Aup dhi dref nul clr dup dupb bhv_dff
Adn dhi dfb nul clr ddn ddnb bhv_dff
Alo nul zero
.model zero d_pulldown(load=0)
Aboth [dup ddn] both bhv_and
Adel both bothd bhv_buf30
Aclr [bothd drst] clr bhv_or
* near: the lagging edge samples the leading output delayed by 30 ps
Aupd dup dupd bhv_buf30
Adnd ddn ddnd bhv_buf30
Alu dupd dfb nul nul lateu lateub bhv_dff
Ald ddnd dref nul nul lated latedb bhv_dff
Anr [lateu lated] dnear bhv_nor
Ad1 [dup dupb ddn ddnb dnear] [up upb dn dnb near] bhv_dac
.ends pfd
