* Elaqon behavioural reference: shared models for the behavioural blocks.
* Not a product cell: the loop's reference, with the same ports as cells/, so that a
* loop deck can take any block from here or from cells/ (see behav/README.md).
* XSPICE delays are set explicitly (they default to 1 ns).
.model bhv_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=8p t_fall=8p)
.model bhv_dff d_dff(clk_delay=4p set_delay=4p reset_delay=4p rise_delay=1p fall_delay=1p)
.model bhv_inv d_inverter(rise_delay=1p fall_delay=1p)
.model bhv_and d_and(rise_delay=1p fall_delay=1p)
.model bhv_or d_or(rise_delay=1p fall_delay=1p)
.model bhv_nor d_nor(rise_delay=1p fall_delay=1p)
.model bhv_buf30 d_buffer(rise_delay=30p fall_delay=30p)
.model bhv_buf25 d_buffer(rise_delay=25p fall_delay=25p)
.model bhv_sw sw(vt={vdd/2} vh=0.02 ron=100 roff=1e13)
* a smooth logic level of a node: 0 below vdd/2, 1 above
.func bl(x) {0.5*(1+tanh(40*(x/vdd-0.5)))}
