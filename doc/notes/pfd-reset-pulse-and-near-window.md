# pfd: reset pulse too long and near window too narrow in the first cut

Run: `benches/blocks/pfd.sp` at tt_0p70v_25c.

- Reset pulse: with two inverters between `nand(qu, qd)` and the reset NAND, the shortest
  up/dn pulse was ~43 ps at tt, over the 25-40 ps aim (and longer at ss_0p665v_m40c).
  Fix: no inverters; the two NANDs are the delay. Minimum pulse 32 ps at tt.
- near window: the delayed-OR that the sample flop reads went through a NOR and three lvt
  inverters (l 30n). It rose only ~10 ps after the early edge's flop output, relative to
  the sample clock, so 20 ps offsets read "not near" (window ~+-10 ps). Fix: five rvt
  inverters of l 40n (units of 4); window now about +26 / -22 ps at tt (see the bench).
