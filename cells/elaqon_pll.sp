* elaqon_pll: the whole Elaqon clock multiplier, wiring the nine blocks of cells/.
* Ports: see doc/interfaces.md. Every net here is driven by one block, which carries its
* {cwire}; this level adds no devices.
.subckt elaqon_pll ref_in en band0 band1 band2 band3 band4 gain0 gain1 gain2 gain3 gain4 gain5
+ ratio0 ratio1 div_arm ring_en cal pump_en pfd_rst hold force fsel0 fsel1 out_en
+ clk_out refck fb near vtok vdd vss
xrefbuf ref_in refck vdd vss refbuf
xpfd refck fb pfd_rst up upb dn dnb near vdd vss pfd
xcp up upb dn dnb gain0 gain1 gain2 gain3 gain4 gain5 pump_en iref cpo vdd vss cp
xlf cpo vt hold force vf vdd vss lf
xbias vt en ring_en cal fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd vss bias
xvco vbn vbp vfn vfp band0 band1 band2 band3 band4 ring_en ck vdd vss vco
xdiv2 ck div_arm ck2 vdd vss div2
xdiv567 ck2 div_arm ratio0 ratio1 fb vdd vss div567
xoutbuf ck out_en ring_en clk_out vdd vss outbuf
.ends elaqon_pll
