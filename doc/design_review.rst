Elaqon: cases of the second plan review
=======================================

The second review read the plan and the specification; nothing was simulated for it. Each
case below held for the plan and is kept here in short, with what now answers it. The
first review's findings (R1-R14) and their tests are in ``doc/review.md``.

Case 1: the fixed band and temperature or supply drift
------------------------------------------------------

A band is chosen once, at the temperature and supply of the moment, and held through a
burst. If the ring's frequency at fixed vt moves with temperature or supply by more than
the fine window left between the locked vt and a vtok trip, vtok falls, lock drops and a
new search breaks the burst; benches that pick the band afresh at every corner cannot see
it.

What answers it: the oscillator bench's drift run (``benches/osc.py --drift``, bench
``drift`` in ``signoff/elaqon.toml``) picks the band for 7.0 GHz at each of -40/125 C and
0.665/0.735 V at the corner's process and spreads, holds it at the other three, and prints
the least and greatest vt then needed (``drift.vt_min_v``, ``drift.vt_max_v``); the
project's rows ``band_drift_low`` and ``band_drift_high`` require them inside the vtok
trips, 0.22-0.48 V. The first cut misses: the lightly starved ring follows its supply about
one for one at a fixed code (``doc/notes/vco-supply-drift.md``), so the rows stand in
``signoff/pending`` with their figures until the coarse current is compensated.

Case 2: PLACE can step into a band that cannot lock
---------------------------------------------------

With a band step of 0.8 of the fine window (overlap 25 %, which the overlap row allows),
a target 0.27 window from the band's centre lies outside the middle half; stepping one
band puts it 0.53 window from the new centre, outside the window, and every retry repeats
it until ``fail``.

What answers it: the rule for PLACE is now "step only when the target will lie nearer the
new band's centre", written into the logic's description (``doc/logic.md``), which the
RTL is to be built to; the logic is not built yet and stands in ``signoff/pending``. The
oscillator bench measures range and overlap between the vtok trips (0.22 and 0.48 V), not
over the whole 0.20-0.50 V window, so a band counts only where the loop can hold it.
