# Both fb edges a window: the divider's pulse gives back the doubling

**Failure.** Counting both fb edges (a second Gray counter on fb's falling edge, design
review P2) was to let START, BAND and TRIM windows halve at the same count and the same
resolution, about 0.9 us off the calibration and the lock flag under 3 us
(`cold_start_flag`). Built so (windows of 32, 32 and 128 cycles counting 64, 64 and 256),
the logic bench's trim case failed at ss_0p665v_125c: the code 45 against G0/D = 47.01
(N 10) and 51 against 53.12 (N 14), past its 1.0 uA (two codes), where the single-edge
trim had held within 0.99 code. The lock flag read 2.45-2.67 us on the three parameter
files.

**Cause.** fb is not a square wave. `cells/div567.sp` makes it a pulse one div2 period
wide, so it falls two ring cycles after it rises (duty 2/N: 14-20 %); the harness had
drawn it 250 ps wide regardless, and now the plant gives its falls (`model/zloop.py`,
FB_HIGH). A window that spans y fb periods counts floor(y) rising and floor(y - 2/N)
falling edges: their sum errs against 2y over 2 - 4/N counts (1.6 to 1.71), not over one
count as a single-edge window of twice the time does. The falls add resolution at one
phase of the period only; the halved windows lost 1.71 times their share, and where D is
~30 counts (ss_0p665v_125c) one count moves the code by 1.7.

**Fix.** The windows are sized for the error, not halved: 1.75 times the single-edge
count (112 and 448) in 0.875 of its time (56 and 224 cycles), G0 scaled with W_TRIM
(2695 = 1540 x 1.75), so no check is weaker. The trim cases pass again; the calibration
gains little (ACQUIRE at 2.21-2.44 us against 2.45), and the lock flag reads 3.03-3.40 us on the earlier parameter files (3.12-3.37 us at five corners in the clean-clone run of 5f22885),
over the row's 3.0 us (listed in `signoff/pending`). The cut the plan counted on needs fb
near half a period from the divider (a twisted-ring bit of div567: 2/5, 1/2, 3/7 at N 10,
12, 14, its falling-edge count then captured on the rising refck edge): a cell change,
with PLACE to the computed vt and a stiffer force path, named in `doc/logic.md`
(Cold-start time).
