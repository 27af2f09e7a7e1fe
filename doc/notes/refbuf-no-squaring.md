# refbuf: the first cut did not square the reference edge

**Run that showed it.** `benches/blocks/refbuf.sp`, corner `tt_0p70v_25c`, first cut
(lvt inverters of 2 then 4 fins): the output's rise time (10-90 %) was 30.1 ps, the same as
the line's 30.1 ps. The buffer passed the slow edge on instead of sharpening it.

**Cause.** Four fins drive the 5 fF load (pfd ref input and the logic's refck) plus wire at
about the rate of the incoming ramp. The output stage was too small for the load, so its
edge was set by its own drive, not by its input.

**Fix.** 3 then 8 fins (fan-out ~2.7 from the first stage). Output edges are 16.2 ps rise
and 13.5 ps fall, delay 19 ps, duty 50.05 %, 1.7 uW at 500 MHz (same deck and corner). The
first stage still adds only ~0.4 fF to the line, beside ref_cwire's 10 fF.
