# loop bench: the whole deck's first operating point failed again after small edits

**Runs:** `python3 benches/loop.py --corner tt_0p70v_25c`, build/loop/full5 (after the vt
preset moved from 0.3388 to 0.3277 V and comment-only edits of the cells): the restart
deck's first operating point failed ("trouble with node ref_in") although the same deck
had solved with the outbuf `.nodeset` an hour before. The oscillator bench's drift run met
the same at -40 C, 0.735 V in the bias alone (doc/notes/bias-op-nan-ss-cold-high-supply.md).

**Cause:** Newton from the all-zero guess meets a NaN in a BSIM-CMG evaluation, or wanders
among the mid-rail states of the stopped ring's slicer and flops; whether it does moves
with any small change of the deck. Not a fault of the circuit: a DC sweep of the supply
from 0.3 V upwards converges at every point.

**Fix:** both the loop bench and the oscillator bench reach the operating point by
continuation. The loop bench walks the supply up from 0.3 V in a DC sweep and starts the
transient (`uic`) from the sweep's last point, given as `.ic` on every node; the
oscillator bench's bias DC falls back to a supply sweep per vt when plain Newton fails.

**Later (the CI of 9db5362):** at ss_0p665v_m40c the supply sweeps themselves failed from
three of four starts and took 23 minutes; the cause was outbuf's enable path, metastable
at the stopped ring's mid-rail clock (doc/notes/loop-outbuf-operating-point.md). The loop
decks now hold that path with `.ic` during the operating point and solve it by plain
Newton first; the sweep is kept for a deck whose operating point still fails.

**Now (doc/notes/outbuf-rest-level.md):** outbuf has a defined rest level. Every loop
deck starts from a transient that ramps the supply from zero with the resets held, and
then solves its own operating point by Newton from that state. The DC sweep of the
supply, the retries with other shunts and the `.ic` hold are gone. The start solved at
all five corners (restart deck and oscillator runs).
