# pfd + cp: a static phase offset of about -10 ps eats the lock margin (open)

**Runs:** `benches/blocks/cp.sp` at tt_0p70v_25c (the pfd and pump pair at zero input
offset: -0.42 fC a cycle, -10.5 ps at gain 16); `make run` at tt_0p70v_25c (the whole
transistor loop): the feedback edge moves from +2 ps to -9 ps over the 64 judged cycles and
is still moving at the end (phase_error_ps 8.85 against the 10 ps of lock_typical).

**Cause (not yet isolated):** the pair leaves net charge at zero phase error, which the
loop cancels by a standing phase offset. Candidates: unequal up and down charge at the
steering switches' edges (injection and the dummy node's step), the pfd's up/upb and
dn/dnb skews (3 ps), and trapezoidal ringing of the pump current that the pair bench
itself flagged. A DC check of the whole deck shows only 6 nA into vt, so it is a
switching charge, not a leak.

**Fix (next):** measure the pair's charge per cycle against gear integration and against
each candidate alone, then balance it (matched dummy switches, equal up and down pulse
paths); a longer loop run must show the offset settle inside +-5 ps.
