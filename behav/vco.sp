* vco, behavioural: a phase integrator. f = fband(code) x (1 + 0.5 (vt - 0.35)/V), with vt
* read on vfn (the behavioural bias passes vt there) and
* fband = 9.5 GHz / (1 + 0.0613 code): 9.5 GHz at code 0 down to 3.3 GHz at code 31 (the
* plan's band centres at typical). en low holds the phase at zero, so en rising restarts
* the ring at a known phase; out is a smoothed square of the phase.
.subckt vco vbn vbp vfn vfp b0 b1 b2 b3 b4 en out vdd vss
Bf fr vss V={9.5/(1+0.0613*(bl(v(b0))+2*bl(v(b1))+4*bl(v(b2))+8*bl(v(b3))+16*bl(v(b4))))
+ *(1+0.5*(v(vfn)-0.35))}
* phase in cycles on a 1 pF integrator: I = C f, so v(ph) counts cycles (1 V a cycle)
Bph vss ph I={1e-12*v(fr)*1e9*bl(v(en))}
Cph ph vss 1e-12
Sz ph vss nen vss bhv_swz
.model bhv_swz sw(vt={vdd/2} vh=0.02 ron=1 roff=1e15)
Bnen nen vss V={vdd-v(en)}
Bo out vss V={vdd*0.5*(1+tanh(8*sin(6.283185307*v(ph)-1.5707963)))}
.ends vco
