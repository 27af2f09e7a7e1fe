# div567 bench: correct divisions judged as failures

**Run:** `benches/blocks/div567.sp` at tt_0p70v_25c, first cut of the bench.

**What happened:** the frequency sweep marked isolated points as failing (M 5 at 14 and
16 GHz, M 6 at 16 GHz, M 7 at 8.5 GHz) and stopped the rated frequency there, although
those runs showed six out edges, no early edge, the exact ratio, the same delay from the
expected ck edge, and a full swing.

**Cause:** the bench counted edges as `mean(up)*length(up)` and compared the count with
`eq 6`. The product is a float that lands on 5.9999999 or 6.0000001 at random, so the
equality failed on some runs. The div2 bench had the same test and passed by chance.

**Fix:** both benches round every edge count (`floor(x + 0.5)`) before comparing, and a
sweep now stops at its first failing frequency. The chain deck counts ring edges inside
four fb periods the same way, which gives N as an exact integer.
