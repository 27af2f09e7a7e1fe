* refbuf: Elaqon reference buffer, non-inverting (2 inverters)
*
* in   the 500 MHz reference as it arrives: ref_rs 200 ohm, ref_edge 30 ps 10-90 %,
*      ref_cwire 10 fF on the line
* out  square reference to the pfd's ref input and the logic's refck (a few fF)
*
* The first stage is small so the line's pole stays fast (200 ohm x ~11 fF ~ 2 ps) and
* the 30 ps edge is only sharpened, never slowed; the second stage drives ~5 fF with
* ~15 ps edges (16/13 ps rise/fall at tt_0p70v_25c). lvt: a fast edge keeps the supply- and threshold-noise-to-jitter
* conversion small (jitter ~ noise / slope); 500 MHz costs a few uW.
.subckt refbuf in out vdd vss
Nn1 x1  in  vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ input stage: ~0.4 fF on the line beside ref_cwire 10 fF
Np1 x1  in  vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,vt_sigma,1)}  $ n = p fins: ASAP7 p and n drive alike, trip near vdd/2
Nn2 out x1  vss vss nmos_lvt l=20n nfin=8 delvtrand={mc*agauss(0,vt_sigma,1)}  $ output stage: fan-out ~2.7, ~15 ps into 5 fF (4 fins gave 30 ps: no squaring)
Np2 out x1  vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mc*agauss(0,vt_sigma,1)}  $ same strength up and down: duty kept
Cw1 x1  vss {cwire}
Cw2 out vss {cwire}
.ends refbuf
