# div2: with doubled wire load the release, not the division, limits the speed

**Run:** `benches/blocks/div2.sp` at ss_0p665v_m40c with `--param cwire=0.3f` (the
layout allowance: wire loads doubled).

**What happened:** the highest frequency that passes fell from 20 GHz (cwire 0.15 fF) to
14 GHz. At 16 GHz q still divides by exactly 2, but its first edge comes one ck cycle late
(19 edges in the window, first edge 110 ps = 48 ps + one period after ck edge 2): the
count from arm to q's first edge becomes 3 instead of 2. 14 GHz, the rating, still passes
with the doubled load, with no margin left.

**Cause:** the release path. After ck edge 1 the second release flop (minimum-size
transmission-gate flop), its 1-fin output inverter and the 1-fin `relb` inverter (which
drives 6 fins: the 4-fin release pmos on top of stage 1 and two preset nmos) must let x
rise before edge 2. tcq + inverter + x rise must fit in one ck period; with every
internal net at 0.3 fF it no longer does above ~15 GHz.

**Fix (proposed, not yet run):** lvt and 2-3 fins in the second flop's slave gate and
output inverter, a 3-fin `relb` inverter, and the same sweep at the ss corners with both
wire loads. The division itself (the TSPC core) is not the limit at either load.
