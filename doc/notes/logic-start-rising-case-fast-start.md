# logic bench: START's rising-ring case read a settled ring once the bias had its fast start

**Run:** `python3 benches/logic.py --corners tt_0p70v_25c,ss_0p665v_125c` on the parameter
files written by the model bench at cells of commit 04dbdfb (the bias's fast start,
5941a63): 60 of 61 cases passed; `start_rising_ring_n3` failed at tt_0p70v_25c ("START did
not wait longer for a slower start-up": 218 START cycles with the stretched start-up and
with the corner's own, the same band 9).

**Cause:** the case, not the logic. It stretched the corner's start-up twofold, so that the
ring would still be rising while START counts (N3). Before the fast start the ring took
~0.5 us to come within 1 %, and twofold was plenty. With the fast start it is within 1 %
~25 ns after en at tt; twofold is ~50 ns, inside START's 16-period wait before its first
window (ring ratio at the search 0.9981 against 0.9996). Both runs then met a settled
ring, and START rightly waited no longer, so the case judged nothing of a rising ring.

**Fix:** the case stretches the start-up so that the ring is still more than 1 % off when
START's third window closes (twofold at least), and prints the stretch it used; its
verdicts are unchanged (START waits longer, the search picks the same band).

**Then (open):** with the stretch that keeps the ring rising (20.8-fold at tt: within 1 %
only ~0.5 us after en), the same bench (`python3 benches/logic.py --corners
tt_0p70v_25c,ss_0p665v_125c`, parameter files of the model-bench runs at 04dbdfb) fails the
case on its band verdict: START waited longer (285 periods against 218), but ended with
the ring at 0.9913 of its settled frequency, and the search picked band 8 against band 9
with the corner's own start-up. Two 64-period counts that agree within one resolve 1.6 %,
so a ring still rising by less than that per window ends START early (N3's rule as
built). The bias's own start-up is within 1 % 10-35 ns after en at every corner
(160 ns at ss_0p665v_125c, where the last 1-2 % comes slowly), so the cells do not meet
this case's ring; the logic's rule still leaves it exposed. Fixes not tried
yet: a third agreeing count, or a longer last START window (each costs cold-start
time, whose margin is 0.03-0.35 us over the corners). The case stays in as a listed miss
(`logic_failures` 1, in `signoff/pending`).

## Second look: the band verdict sits on a 0.006 % edge at tt (2026-12-21, afternoon)

**Run:** the case alone, `python3 benches/logic.py --only case_start_rising --corners
tt_0p70v_25c` (parameter files tests/cases/ of the model-bench runs at 04dbdfb), on a
scratch copy of tests/logic/cases.py that printed the counter at the end of every window
(the product's files unchanged). With the corner's own start-up the search's last trial,
band 9 at vmid, read the ring at 7.0004 GHz and counted 64 = W_SRCH (fast or exact: band 9
kept). With the start-up stretched 20.8-fold the same trial, ~1.0 us after en, read
6.9543 GHz (the ring at 0.9934 of its settled frequency) and counted 63 (slow: band 8).

**Cause:** band 9's centre lies 0.006 % above the tt target (14 x 500 MHz), so the
reference's band is decided by a margin of 0.004 counts, and any ring that is still
0.006 % slow at that trial flips it. The corner's start-up curve has a slow tail after
the fast start (0.9902 at 20 ns, 0.9956 at 100 ns, 0.9995 at 400 ns: the coarse filter's
residual after the one-shot, doc/notes/bias-fast-start.md); stretched 20.8-fold it is
0.993-0.994 from 0.8 to 1.6 us and within 0.05 % only ~8 us after en. No count can see
that within the cold-start budget (3 us; the model's lock_us 2.65-2.97 at the five
corners): one count of a 64-cycle window is 1.6 %, START's counts at code 16 are ~47, and
a 256-cycle window would still resolve 0.5 % and cost ~0.8 us. The search measures band 9
correctly as slow for the ring as it then runs; the verdict asks it to predict the ring's
later settling. PLACE, after the trim, would step band 8 to 9 (band 9's search count 63
gives |e1| 8 half-counts against |e0| 16 for band 8's 66), but the case judges the band
at the trim's entry, before PLACE.

**Status:** out of reach for this logic without a cold start longer than the row allows:
the case stays in, failing, listed (`logic_failures` 1, signoff/pending). What would
remove the edge in the product is the bias's tail (the ring within ~0.05 % by the search's
last trial, ~1 us after en, at every corner): the same tail leaves the real ring 0.25 %
slow at the search at ss_0p665v_125c (0.9975 at ~0.44 us), where a target within 0.25 % of
a band's centre would also land one band fast before PLACE. Not attempted yet.

**Planted fault:** since logic_failures fails without any fault, the fault
codes_cleared_at_standby cannot turn it from passing to failing (signoff's faults check
needs that). Its [[fault]] entry now runs the logic bench's standby and reference-loss
scenarios alone (`--strict`, exit 1 on a failed case) at tt_0p70v_25c and ss_0p665v_125c,
which pass on the clean project (9 cases, 75 s) and fail with the patch (6 cases:
standby_codes_charge, ref_stop_10 and ref_stop_10000 at both corners).
