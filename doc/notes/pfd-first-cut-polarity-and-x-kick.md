# pfd: first cut gave inverted up/dn and a kicked dynamic node

Run: `benches/blocks/pfd.sp` (transient, fb 20 ps late) at tt_0p70v_25c, first cut of `cells/pfd.sp`.

- Cause 1: the true output path was two inverters after `qb`, so `up` and `dn` were the
  complements of the flop state (high at rest). Fix: one inverter after `qb` (two stages
  from `q`), `upb`/`dnb` through an always-on transmission gate and one inverter so the
  pairs cross within ~3 ps.
- Cause 2: in the NAND that makes `y = nand(clk, x)`, the `x` device sat at the top of the
  nmos stack; when `y` fell on the set edge its gate-drain coupling pulled the dynamic,
  floating `x` from 0.70 V to 0.51 V (near the nmos threshold at ss). Fix: the clock device
  on top, the `x` device at the foot; `x` now stays at 0.73 V through the edge.
