# model bench: the start-up deck's en edge needs the bias bench's step bound

**Runs.**
- `python3 benches/pll.py model --corner tt_0p70v_25c` from a clone of 46f5d45 (the new
  pump, cells/bias.sp of b501893): the start-up deck's en edge by trapezoid stopped ("Timestep
  too small ... trouble with node xb.enb", 0.33 ns after the edge, in a rerun of its deck
  alone); by gear it ran, and the deck said so ("en edge, gear").
- The start-up deck alone (levels, then startup; scratch script, not committed) from a
  clone of 004eded (cells/bias.sp of 5941a63: the fast start): at tt_0p70v_25c and
  ff_0p735v_m40c the en edge stopped by trapezoid and by gear, with every operating-point
  option, and the deck fell back to the preset start ("cg preset"), which bypasses the
  one-shot: the ring read 0 up to 300 ns (tt) and 160 ns (ff_0p735v_m40c) after en. At
  ss_0p665v_125c the preset start did not come within 1 % of the settled frequency in 1 us
  (0.958), and the deck failed. The en-edge deck alone at tt stopped 0.66 ns after the
  edge, "trouble with node xb.enb".

**Cause.** The family of doc/notes/modelbench-bias-en-edge-nan.md and
doc/notes/bias-power-down-weak-nodes.md: on a large step inside or just after the en
edge, a device evaluation in the bias goes NaN. The deck stepped up to 0.5 ns. The bias
helper's own start-up bench (benches/blocks/bias_startup.sp) bounds the step to 2 ps over
the first nanosecond after the edge and 10 ps to 80 ns (a train of breakpoints), and runs
at all five corners that way.

**Fix (deck).** The start-up deck takes the same bound (`EN_BOUND`, a pwl source whose
corners are breakpoints, `breakpoint_train`). The en-edge deck of the tt run above, with
the bound added, ran by trapezoid in 223 s (38997 points). The preset start stays as the
last fallback, and the deck and the bench's printout say which start ran
(`startup_method`, `startup_en_edge`).

**After the fix.** The start-up deck alone (levels, then startup, the ring's load 0.69 fF;
scratch script, not committed) from a clone of 2ab3e7f: the plain en edge ran at each
corner tried, ~215 s of analysis for the bias run (38997 points) and 13-19 s for the ring.

| corner | start | ring within 1 % from | ratio at 10, 20, 40, 100 ns |
|---|---|---|---|
| tt_0p70v_25c | en edge | 25 ns | 0.763, 0.990, 0.992, 0.995 |
| ff_0p735v_m40c | en edge | 10 ns | 0.991, 0.996, 0.997, 0.998 |
| ss_0p665v_125c | en edge | 160 ns | 0.000 (the sample's segment held fewer than two edges; 0.109 at 8 ns, 0.643 at 15 ns), 0.875, 0.982, 0.988 |
| ss_0p665v_m40c | en edge | 25 ns | 0.000 (as above; 0.832 at 15 ns), 0.976, 0.994, 0.996 |
| ff_0p735v_125c | en edge | 35 ns | 0.981, 0.988, 0.992, 0.996 |

At ss_0p665v_125c the ring is within 2 %
from 40 ns and within 1 % only from 160 ns: a slow tail after the fast start, for the bias
(the model takes the curve as measured).

**Later: the bound cost most of the deck's time.** In the model bench at ss_0p665v_125c
(cells of 891b264) the start-up and re-enable decks took 350 and 426 s of the bench's
~1,180 s of analysis: 150,000 of the start-up bias run's 160,000 points lay in the two
trains (10 ps to 80 ns, and `SHORT_BOUND`, 20 ps to 600 ns: doc/notes/modelbench-startup-
short-end.md), because the simulator's steps start small again after each breakpoint
(median 1.7 ps in the 10 ps train, 3.5 ps in the 20 ps one). The short that `SHORT_BOUND`
was for now opens on cal, at the end of PLACE (2.324 us after en), not on a one-shot
~0.28 us after en.

**Fix (deck).** `SHORT_BOUND` is gone and the bound's second span is 40 ps to 80 ns (2 ps
over the first ns stays). Scratch runs (levels, loads, start-up and re-enable decks alone,
code of daa2c32, not committed), each corner by the plain en edge and trapezoid:

| corner | start-up s (steps of its two runs) | re-enable s | largest change of a sample's ratio | startup_err_pct |
|---|---|---|---|---|
| tt_0p70v_25c | 377 (198902) -> 74 (59302) | 444 -> 84 | 7.7 ppm (re-enable 8.2) | 0.00260 -> 0.00264 |
| ss_0p665v_125c | -> 71 | -> 87 | 4.1 ppm against the CI run of 5f22885 | 0.0217 -> 0.0217 |
| ss_0p665v_m40c | -> 71 | -> 82 | 11.8 ppm, as above | 0.0061 -> 0.0060 |
| ff_0p735v_125c | -> 82 | -> 86 | 5.7 ppm, as above | 0.0051 -> 0.0050 |
| ff_0p735v_m40c | -> 76 | -> 88 | 34.3 ppm, as above | 0.0032 -> 0.0027 |

(tt against the old bound in the same scratch run; the others against the model bench's
printed ratios, six decimals, in the clean-clone CI run of 5f22885.) About 11 CPU-minutes
a corner less.
