* div2, behavioural: a D flip-flop with D = not q; arm low clears it (q low); the first
* rising edge of q comes on the first rising ck edge after release.
.subckt div2 ck arm q vdd vss
Aa1 [ck] [dck] bhv_adc
Aa2 [arm] [darm] bhv_adc
Ainv darm clr bhv_inv
Alo nul zero2
.model zero2 d_pulldown(load=0)
Af dqb dck nul clr dq dqb bhv_dff
Ad [dq] [q] bhv_dac
.ends div2
