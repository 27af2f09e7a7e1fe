# pfd/cp benches: two ngspice traps in the control loops

Runs: `benches/blocks/pfd.sp` and `benches/blocks/cp.sp` at tt_0p70v_25c.

- Vectors first made by `let` after an analysis live in that analysis's plot and vanish
  when the next analysis makes a new plot ("RHS ... invalid"), so loop counters and
  bisection bounds broke. Fix: every vector the loops set is made before the first
  analysis (constant plot). Multi-vector `print` lines are prefixed with the plot name and
  are not read as `name = value`: results are written with `echo name = $&vec`.
- A pulse whose delay is a fractional ps (fb edge at 0.9775 ns) stalled the transient at
  its second edge ("timestep too small", 1.25e-24) with trap at a 1 ps step; whole-ps
  edge times run. The window bisection steps in whole ps. Ideal sources straight on gates
  were also given 100 ohm and 2 fF.
