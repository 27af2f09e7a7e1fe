# model bench: under mismatch the pump's up and down currents part by up to 39 %, and the
# worst seed's static phase offset keeps the model's loop outside 10 ps (open)

**Runs:** `python3 benches/pll.py model --corner tt_0p70v_25c` (build/modelbench/run2/tt,
cells of commit a7afe48, the pump of commit 282fa42: 2.5 uA a code) and `python3
benches/pll.py params --corner ss_0p665v_125c` (commit dc91071): the pump deck's 30 seeds
(mc = 1, vt_sigma 20 mV a device instance, unfolded), code 16, output at vmid.

**Failure:** the up/down mismatch (up - dn)/mean over the 30 seeds has a sigma of 14.7 %
at tt (mean -2.5 %, from -39.3 % at seed 24 to +20.2 %) and 11.8 % at ss_0p665v_125c
(-31.0 % to +17.2 %). The pfd + cp pair of seed 24 leaves -0.96 fC a reference cycle at
zero input offset (tt; -0.89 fC at ss_0p665v_125c), a static phase offset of +23.5 ps
(+25.0 ps) at 40 uA: outside the 10 ps of the lock and relock rows, and outside the pfd's
near window (22.5 ps at tt). The model, which runs its own rows with the worst seed's pair
(model/zloop.py), settles at +14.45 ps at N 14 (code 21) and never comes within 10 ps:
lock_us and relock_ns cannot be measured, so the cold_start and relock rows fail at tt.
The nominal pump is matched to 0.7 % over vt 0.2-0.5 V at every code (the same run).
The pump's current itself moves with the seed as well: 22 to 75 uA at code 16 (sigma 30 %
of the mean) at tt, which the gain trim does not see (it counts the ring's frequency, not
the pump's current), so the loop's bandwidth moves with it.

**Cause (not isolated by this bench):** the current's spread points at the pump's
reference, a diode of 2 unit devices that every bit mirrors (one offset per instance:
2 draws set the current of all bits); the up/down mismatch at the replica servo, whose
16-unit legs set the source current against the sinks (cells/cp.sp). R13 asks >= 16
units for mirrors and steering pairs; the reference diode is 2.

**Fix (open, cells/cp.sp, not this bench's block):** the reference diode and every device
that sets the up/down ratio in unit instances of >= 16, then the pump deck over the seeds
again; the aim is a static offset of the worst of 30 seeds well inside 10 ps (R13).
