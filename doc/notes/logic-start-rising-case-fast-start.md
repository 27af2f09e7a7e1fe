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
this case's ring; the logic's rule still leaves it exposed. Fixes not tried in this
session: a third agreeing count, or a longer last START window (each costs cold-start
time, whose margin is 0.03-0.35 us over the corners). The case stays in as a listed miss
(`logic_failures` 1, in `signoff/pending`).
