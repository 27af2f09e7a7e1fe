# Elaqon control logic (`rtl/`)

The logic that starts Elaqon, finds its band, trims its loop gain, places the control
voltage, says when it is locked, parks it in standby and brings it back, and watches the
reference. Synthesisable SystemVerilog, one module a file, clocked by the reference
(`refck`, 500 MHz); the fb counter and the reference monitor run on `fb`. It is checked
by the `logic` bench (`benches/logic.py`): cocotb on Icarus runs it against the sampled
loop model (`model/zloop.py`), case by case.

| file | module | what it does |
|---|---|---|
| `rtl/elaqon_ctrl.sv` | `elaqon_ctrl` | the top: reset synchronisers, the blocks, refmon's gates on the pins |
| `rtl/regs.sv` | `regs` | the register port (table below) |
| `rtl/seq.sv` | `seq` | the sequencer: states, count windows, standby, recovery; every pin a flop |
| `rtl/freqcnt.sv` | `freqcnt` | Gray counters of fb's rising and falling edges, captured on the falling refck edge; window counts |
| `rtl/bandsearch.sv` | `bandsearch` | binary band search at vmid, and PLACE |
| `rtl/gaintrim.sv` | `gaintrim` | the trim's counts, the pump code round(G0/D), the target's place |
| `rtl/lockdet.sv` | `lockdet` | lock and its drop, from near, exact counts and vtok |
| `rtl/refmon.sv` | `refmon` | sees the reference stop, in the fb domain |

## Pins, clocks, reset

Out: `en band[4:0] gain[5:0] ratio[1:0] div_arm ring_en cal pump_en pfd_rst hold
force_vt fsel[1:0] out_en`, the pins of `cells/elaqon_pll.sp` (`force` is a keyword of
SystemVerilog, so the RTL's port is `force_vt`; it drives the cell's `force`); in: `refck fb
near vtok`; the register port `we addr[1:0] wdata[7:0] rdata[7:0]`; flags `lock lol
fail`. `rst_n` is asynchronous and active low; it is released in step with refck and
with fb, each by two flops (the fb side only once the ring runs). Every pin that the
sequencer drives is a flop; refmon's `lost` reaches `hold`, `pump_en`, `pfd_rst`,
`out_en`, `lock` and `lol` through one gate each, so that it acts while refck is stopped
(R10). There are no latches, delays or initial blocks in `rtl/`.

`cal` closes the bias's short across its coarse filter resistors (`cells/bias.sp`), so
that the ring's coarse gates follow their diodes while the calibration counts. It is high
under reset and in OFF (every disable re-arms it, whatever its length), stays high from
enable through START, BAND, TRIM and PLACE, and falls on the edge that enters ACQUIRE
(1103-1221 cycles, 2.206-2.442 us after en, as START takes three to five windows: the
logic bench's `cal_cycles`). A
calibration restarted without a disable (a ratio or override write, a failed try, a
standby exit without valid codes) leaves it low: the ring's bias does not depend on the
ratio, band or codes, its filtered gates are settled since that enable, and a short closed
again would step them by the gate leakage's I R across the filter when it reopens.
Standby never raises it (`doc/notes/bias-second-cut.md`, `doc/notes/bias-cal-short.md`).

## Register map

Four addresses of eight bits. Ratio and the band override are shadow registers: the
sequencer applies them through a fresh calibration, with the divider disarmed.

| addr | name | bits | field | access | reset |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | rw | 0 |
| | | 1 | standby (1: park; 0: run) | rw | 0 |
| | | 3:2 | ratio: 00 N 10, 01 N 12, 10 N 14 (11 as 10) | rw | 10 |
| | | 5:4 | codes_sel: what CODES reads | rw | 00 |
| | | 7:6 | reserved, read 0 | - | 0 |
| 1 | BAND | 4:0 | override code | rw | 10000 |
| | | 6:5 | reserved, read 0 | - | 0 |
| | | 7 | override enable | rw | 0 |
| 2 | STATUS | 0 | lock | ro | 0 |
| | | 1 | lol, loss of lock (sticky) | ro, write 1 to clear | 0 |
| | | 2 | fail (three tries failed; cleared by enable low) | ro | 0 |
| | | 3 | codes_valid | ro | 0 |
| | | 6:4 | state: 0 OFF, 1 START, 2 BAND, 3 TRIM, 4 PLACE, 5 ACQUIRE, 6 LOCKED, 7 STANDBY | ro | 0 |
| | | 7 | sat: a search, PLACE or trim found no band for the target | ro | 0 |
| 3 | CODES | 7:0 | codes_sel 0: band in 4:0; 1: gain in 5:0, gain clamped in 6 (7 reads 0); 2: the target's place in the fine window, (W - count_lo)/D in 1/256; 3: D = count_hi - count_lo, clamped at 255 | ro | 0 |

lol is set by an unplanned loss of lock, a watchdog, or a lost reference while the loop
is closed; never by standby, disable, or a ratio or override write (R9). It is cleared by
writing 1 to STATUS[1] and by the next start from OFF.

## The sequence

| state | what the logic does | reference cycles (defaults) |
|---|---|---|
| OFF | everything off, pfd_rst high, cal high | |
| START | en and ring on, band 16 (or the override), vt forced to vmid; START_WAIT = 16 cycles for the bias's fast start, then windows that count W_START = 112 (56 cycles) until two counts agree within one and are not zero (N3); 18 windows without that are a failed try, and START counts again | 1 + 16 + 2 or more windows of 59 |
| BAND | ring running, divider disarmed, then ratio and override applied through bandsearch's init (D8); five trials that count W_SRCH = 112 (56 cycles) at vmid (the first is START's last count: the same band, level and window), or the override code | 4 + 4 x 61 |
| TRIM | vt forced to vlo, GUARD = 80 cycles, a window that counts W_TRIM = 448 (224 cycles); the same at vhi | 2 x 307 + 1 |
| PLACE | the trim's arithmetic (gaintrim) and PLACE (bandsearch); vt forced to the level nearest the target for GUARD_PL = 32 cycles while the division ends; cal high to here | ~46 |
| ACQUIRE | cal low (the bias's short opens) on entry; ring stopped and divider preset; divider armed; ring restarted at a reference edge together with the release of force, pfd_rst, hold and the pump; lockdet qualifies lock; watchdog WD_ACQ = 1024 | acquisition + 384 |
| LOCKED | out_en high; a drop of lock sets lol and starts watchdog WD_LOCK = 1024 | |
| STANDBY | entry, park, exit (below) | |

A count window is: the divider preset for one cycle (div_arm low) while freqcnt stores
its base; the divider released in step with refck; W/2 cycles; the count taken at the
falling edge after the last cycle. freqcnt counts both fb edges (P2: a second Gray
counter on fb's falling edge), so a locked window of W/2 reference cycles counts W, and
the windows' parameters (W_START, W_SRCH, W_TRIM) are given as that count; both edges keep
the count's 1/N and its one-way error, which a prescaler on the ring would drop (P2). The
lock window (W_LOCK = 256 cycles) counts 2 W_LOCK = 512.

fb's falling edge is not at mid-period: the divider's pulse is one div2 period wide
(`cells/div567.sp`), so fb falls two ring cycles after it rises (duty 2/N: 20, 16.7 and
14.3 % at N 10, 12, 14; the harness used a fixed 250 ps before, now the plant gives the
falls, `model/zloop.py`, FB_HIGH). A window of rising edges that spans y fb periods
counts floor(y), one of falling edges floor(y - 2/N); their sum errs against 2y by -4/N
to -2 counts, a span of 2 - 4/N (1.6 to 1.71 counts), where a single-edge window over
twice the time errs over one count of the same scale. The falling edges sit so close
behind the rising ones that they add resolution only at one phase: halving the windows
at the same count, as the plan had it (P2, with a pulse of half a period in mind), makes
every count's error 1.71 times as large a share. Run so, the trim's code came out 2.01
and 2.12 codes off G0/D at ss_0p665v_125c (N 10, 14), past the trim case's 1.0 uA, where
the single-edge trim held within 0.99 code. So the windows are sized for the error, not
halved: each counts 1.75 times the single-edge count it replaces (64 to 112, 256 to 448:
1.71/448 <= 1/256) in 0.875 of its time (56 and 224 cycles against 64 and 256), G0 is
scaled with W_TRIM (1540 x 448/256 = 2695: the same codes for the same ring), and PLACE's
arithmetic is unchanged in counts of W_TRIM (K = W_TRIM/W_SRCH = 4). Every count still
errs the same way. A divider pulse near half a period (a cell change: fb taken from a
twisted-ring bit of div567, duty 2/5, 1/2 and 3/7 at N 10, 12, 14, its falling-edge
count then captured on the rising refck edge, away from a falling edge at mid-period)
would let them halve at this resolution.

**ACQUIRE starts as a standby exit.** The plant (and the dividers, `doc/interfaces.md`)
release the divider on the first ring edge after `div_arm` rises, so a divider re-armed
with the ring running gives its first fb edge up to one ring period (70-200 ps) after the
reference edge. A ring restarted with the divider armed gives it within the restart error
instead (`e_restart`), so ACQUIRE stops the ring for one cycle and restarts it, as the
standby exit does.

### Band search and PLACE (R4; second review, case 2; N5)

Code 0 is the fastest band. A trial keeps its bit when the ring is fast or exact at vmid
(count >= W_SRCH). The result f is the slowest band not slow at vmid; the search has
counted f (its last fast trial) and f + 1 (its last slow trial), and both counts are kept.

PLACE works in counts, with the search's counts c_f and c_f1 at vmid (windows that count
W_SRCH = 112), the trim's counts lo and hi of band f (windows that count W = W_TRIM = 448
at vlo and vhi), D = hi - lo and K = W/W_SRCH = 4 (with one edge: 64, 256 and 4, the same
arithmetic):

    place  = (W - lo) / D                 vt_target = vlo + place (vhi - vlo)
    e0     = 2W - 2K c_f                  target from band f's centre, half-counts of W
    e1     = 2W - 2K c_f1                 target from band f + 1's centre

Since f is fast at vmid, the target lies at or below f's centre, and only f + 1 can bring
it nearer one. PLACE steps to f + 1 only when the target lies nearer its centre, |e1| <
|e0| (with d = e0 and S = e1 - e0 this is |d| > S/2), and never when the target would then
lie outside f + 1's window, |e1| <= D (vlo to vhi; `PLACE_M` eighths of D can widen it,
default 0). Without a step the trim's counts place the target, e = 2W - (lo + hi), and a
target outside band f's window, |e| > D, is a saturated search: `sat`, a failed try.
With f = 0 (no fast trial) e0 is the trim's; with f = 31 or an override there is no step.
Known answer (N5), the logic bench's `place_target_n5`: counts 239 and 282 give place =
101/256 and vt_target = 0.3289 V (0.25 + 0.2 x 17/43 = 0.32907 V; the review rounds it
to 0.330 V).

### Gain trim (R2, N4)

gain = round(G0/D) = floor((2 G0 + D)/(2 D)), clamped to 1..63, the clamp flagged
(`gain_sat`, CODES bit 6). The code is 6 bits and the pump gives 0.5 uA a code (Icp =
gain x 0.5 uA nominal); the band code stays 5 bits. W = 256 single-edge counts comes from
the loop sizing (`doc/notes/loop-sizing.md`); the both-edge trim counts 448 = 1.75 x 256
and G0 = 2695 = 1540 x 1.75, the same codes for the same ring (the figures below are in
single-edge counts, G0 1540). G0 = 1540 = 2 x 770: with the LSB halved, twice the code
gives the same current, so the trimmed loops stay where G0 = 770 put them with a 1.0 uA
LSB, centred with the bias's fine pair so that the worst bias seeds stay inside 15-30 MHz
(`doc/notes/bias-fine-pair.md`; before it, 830 with the second-cut bias, design review
D11, `doc/notes/bias-second-cut.md`, and 912 with the first-cut bias, all at 1.0 uA).

Why 6 bits (design review P1): the ideal code G0/D spreads with the ring's gain over the
corners and ratios, 2.32:1 with the fine pair (12.3-28.5 at G0 830 and 1.0 uA), past the
1.94:1 that codes 16-31 hold, and codes below 16 trim the current in steps of more than
6 %. With the 0.5 uA LSB the ideal codes run about 23-53 of 1..63 (11.4-26.4 at G0 770,
doubled), so the whole spread sits where a step is at most 4.3 %, with room for the
corners' tails at both ends. What the halved LSB does not halve is the count's own step:
D is an integer, 27-74 counts in the logic bench's trims over three corners (W = 256), and
one count moves G0/D by G0/D^2, 2.1 codes at D = 27 and 1.7 at D = 30, so where D is
small the code's resolution is the count's, not the LSB's (the trim cases, Figures).

The guard of 80 cycles (160 ns) before each trim count covers five force
time constants (28.3 ns at most) and vt within 1 mV of vf (147 ns at ss_0p665v_125c,
`doc/notes/lf-force-time-constant.md`). The model's `trim_code` rounds halves to even
(Python's round) and returns its top code for D <= 0; the logic rounds halves up and treats
D <= 0 as a failed try: they differ only at D = 2 G0/(2k + 1), which no trim count reaches
within 1.

### START (N3)

START's windows count both edges (W_START = 112 in 56 cycles, 59 apart) and START ends
on two counts within one. With a count error of up to 1.71 counts, that bounds the ring's
rise to 2.71 counts in 112 over 118 ns (2.4 %), where two single-edge windows of 64
cycles bounded it to 2 counts in 64 over 134 ns (3.1 %): no looser. On a start-up that
settles with a time constant of 150 ns, as the bias + vco start-up deck measures it
(nothing for 130 ns, 95 % at 500 ns, 99 % at 700 ns at tt_0p70v_25c, `tests/cases/`),
START ends with the ring within about 2 % of its settled frequency, the search's own
resolution. Windows of 32 single-edge cycles bounded it only to about 9 %, enough to land
the search a band or two fast. With the bias's fast-start switch START took three
windows of 67 cycles; it now takes three to five of 59 (four in most cold starts), the
vmid filter's tail still moving the ring (pending `start_vmid_filter`).

### Lock (R8, N5)

near is captured on the falling refck edge (R7); vtok, an asynchronous comparator's
output, passes two flops on that edge. Lock rises after NEAR_PRE = 128
cycles of near and vtok followed at once by a window of W_LOCK = 256 cycles, near and vtok
still high in each, that counts exactly 2 W_LOCK fb edges (both edges: 512); then windows of 256 follow back to
back. Lock drops after two cycles in a row without near, on a window that does not count
256, or on vtok low.

The unbroken 384 cycles of near are what keep lock low on a slipping clock: a slip x
moves the edge by x Tref a cycle, so it stays inside a near window of total width w for
at most w/(x Tref) cycles, fewer than 384 for any x > w/(384 Tref). That is the
detector's floor (design review S7): 5.9e-5 at tt_0p70v_25c (w = 45 ps), 8.5e-5 at
ss_0p665v_125c (65 ps) and 4.0e-5 at ff_0p735v_m40c (31 ps), with the near windows of
`tests/cases/`. **The invariant as it holds: lock never asserts while the divided clock
slips faster than w/(384 Tref).** A slower slip crosses the window in more than one
qualification; lock can rise on it and drops two cycles after the edge leaves the window.
A stalled pump with vt held makes such slips (7.45e-5 at ss_0p665v_125c in the fourth
review's run; with the pump stalled the held vt relaxes as C1 and C2 share their charge,
so the slip is not only the injected offset; the bench injects the offset that makes the
held loop slip at the rate it names), and the logic bench's floor sweep reads
lock rising at 0.942, 0.946 and 0.926 of w/(384 Tref) at the fastest (tt,
ss_0p665v_125c, ff_0p735v_m40c), never faster. A count over a window sees a slip only
once the edge has moved to the capture edge, half a period away, and vtok only a pump
that saturates, so neither lowers the floor.

A trend check from what the logic sees was judged and not built (S7). fb sampled by refck
gives an early/late sign only while the error is inside fb's high time (two ring
cycles), and a locked loop sits at a static offset (the worst pump pair: +1.5 to +5.8 ps
in the cold starts) larger than its jitter (~1 ps), so its sign is constant: a rule that
the sign must change across the run rejects good locks, and a rule that it must not
change passes a slip that crosses zero once inside the run, as a loop settling from one
side also does. A second, narrower window needs the pfd to report it: a cell change.
What lowers the floor: a longer run (the floor scales as 1/run: 768 cycles halves it, at
0.77 us more to the lock flag), or a narrower near window in the pfd (it scales with w).

### Validity, shadows, watchdogs (R9)

`codes_valid` is set at the end of PLACE and cleared when a calibration begins, and it
reads 0 while a written ratio or override differs from the applied one. A ratio or
override write starts a fresh calibration (out_en closed first if it was open); during
START it waits for BAND's first step, where it is applied. A watchdog (ACQUIRE, or LOCKED
without lock), a saturated PLACE or a trim whose counts did not rise is a failed try: back
to BAND; the third sets `fail` and parks in OFF until enable is cleared.

### Standby (R5) and reference loss (R10)

Entry (standby, disable, fail, or a lost reference): out_en low and lock cleared; two
cycles later pump off, pfd_rst and hold high together, launched from the falling refck
edge (one more flop each in `elaqon_ctrl`), so that the comparison at the rising edge is
never cut; a period after them ring off and divider disarmed. Band, gain and the held
charge stay. Exit with valid codes: divider armed while the ring is stopped; at the next
reference edge the ring restarts, and pfd_rst, the pump and hold are released together
half a period later (the falling edge), before the first comparison; then ACQUIRE, where
out_en (the lane's clock, row `relock_clock`) opens after OUT_RUN = 32 cycles of near and
vtok and closes again if that run breaks before lock (out_en low; the output gate
retimes it), while the lock flag keeps its whole qualification of 384 cycles (D6). On a
cold start out_en still waits for the lock flag. The model bench prints `clock_ns` (the
exit to out_en high, held) beside `relock_ns` and `relock_flag_ns` (the exit to the lock
flag); the relock bench prints them with the same code (`benches/lib/modelbench.py`,
`relock_figures`).
Exit without valid codes (standby during START to PLACE, or a write while parked) goes to
START: trial codes are never resumed.

refmon counts falling refck edges in a 3-bit Gray code and watches it from fb. While the
loop is closed, two fb cycles in a row without a change set `lost`: the fourth fb edge
after the first missing reference edge (the bench measures it). `lost` clears lock and
out_en, holds the filter, stops the pump and sets lol through gates, without a refck edge.
When the reference returns the sequencer takes the entry path, clears refmon with the ring
stopped, and resumes through the exit. During calibration fb may run at up to three times
the reference, so refmon waits eight fb cycles there; a stop shorter than that corrupts at
most a count, which PLACE's window check or the acquire watchdog catches.

## Cold-start time

From enable, with the defaults and both fb edges counted (P2): START 1 + 16 + 3 to 5
windows of 59 = 194-312 cycles (four windows, 253, in most cold starts), BAND 4 + 4 x 61
= 248, TRIM 2 x (80 + 224 + 3) + 1 = 615, PLACE 46: ACQUIRE (cal's fall) 1103-1221 cycles
(2.206-2.442 us) after en, against 1223 (2.446 us) with one edge and START's three
windows; then the acquisition and 384 cycles (0.77 us) of qualification before the lock
flag. The start-up deck drops cal at 1162 cycles, 2.324 us (`benches/lib/blockdecks.py`,
`CYC_CAL_END`, START of four windows).

Measured by the model bench of the clean-clone run of 5f22885 (its own block decks at
each corner, then the model with the RTL of this page; the parameter files of
`tests/cases/` are generated from the same cells and decks), against the rows
`cold_start_flag` (3.0 us, aim 2.0) and `relock_clock` (200 ns); the other two corners
read 3.290 and 3.220 us, 88 and 90 ns (README):

| parameter file | lock_flag_us N 10 / 12 / 14 | lock_us N 10 / 12 / 14 (phase within 10 ps) | clock_ns | relock_ns | relock_flag_ns |
|---|---|---|---|---|---|
| tt_0p70v_25c | 3.156 / 3.128 / 3.166 | 2.450 / 2.450 / 2.460 | 90 | 44 | 792 |
| ss_0p665v_125c | 3.374 / 3.154 / 3.144 | 2.730 / 2.508 / 2.484 | 92 | 50 | 794 |
| ff_0p735v_m40c | 3.122 / 3.132 / 3.132 | 2.376 / 2.386 / 2.386 | 92 | 28 | 794 |

The lane's clock comes 88-92 ns after the exit (`relock_clock` met at five corners);
before, out_en waited for the flag, 792-796 ns. The lock flag is not cut enough:
3.12-3.37 us at five corners, against 3.22-3.53 us with one edge (model runs on the
earlier parameter files, before the both-edge counter), over the row's 3.0 us. With the windows halved, as the plan had it, the same runs
read lock_flag_us 2.45-2.67 us, but at the cost of the count's resolution (the trim case
failed at ss_0p665v_125c, above), which is not taken. What cuts it, each a cell change,
none built here:
- fb's pulse near half a period from the divider (above): the windows then halve at the
  same resolution, about 0.5 us (START, BAND and TRIM's windows, 0.875 of their single-edge
  time now, 0.5 then);
- PLACE to the computed vt (gaintrim's place already gives it in 1/256 of the window),
  which needs a force level of its own in the bias cell (a DAC or a tapped ladder for vf):
  the nearest of three levels is up to 40 mV off (ss_0p665v_125c N 10), ~0.5 us of R1-C1
  tail in the acquisition;
- a stiffer force path, which allows a guard shorter than 80 cycles (five force time
  constants at 28.3 ns now), 2 x 80 cycles of TRIM;
- the divider preset a ring period early on restart.
The judged row `cold_start` (phase within 10 ps held) does not wait for the flag.

## Lint and synthesis

`verilator --lint-only -Wall --top-module elaqon_ctrl rtl/*.sv` is clean. Two waivers
stand in the source, each on one declaration:
- `SYMRSVDWORD` on the port `near` (`elaqon_ctrl.sv`): `near` is a C++ word for
  Verilator's generated code; the name is the pin's in `cells/elaqon_pll.sp`.
- `UNUSEDSIGNAL` on `wdata` (`regs.sv`): bits 7:6 of CTRL and 6:5 of BAND are reserved.

`yosys -p "read_slang rtl/*.sv --top elaqon_ctrl; synth -top elaqon_ctrl"` reads and
synthesises it with no latch (pytest `tests/logic/test_logic.py`). The flow (timing of
the half-cycle paths from the falling-edge captures, R7) comes with the flow bench (`flow` row, not built: `signoff/pending`).

## The logic bench (`benches/logic.py`)

`python3 benches/logic.py` (signoff bench `logic`, no_corners). It lints `rtl/`, runs the
Icarus reset test first, in a simulation of its own from power-up (any X or Z on an
output pin once reset is applied fails it), then runs the cases of `tests/logic/cases.py` through the harness `benches/lib/cosim.py`
against `model.zloop.Plant` (worst pump pair) with the parameters of tt_0p70v_25c,
ss_0p665v_125c and ff_0p735v_m40c from `tests/cases/<corner>.json`; it prints a line per
case, `failures` (failed cases, lint and the Icarus reset test included) and
`false_locks`, and exits non-zero only when something could not run.

The bench needs all three parameter files; a missing one stops it with a non-zero exit (a
missing input is never a pass). All three are now generated (tests/cases/README.md).

Cases (every corner: the cold starts, trims, band ends, out of range, standby, the
reference stops and the slips; typical: all):

| case | what it runs | passes when |
|---|---|---|
| verilator_lint_wall | the lint above | no message |
| reset_no_unknown_outputs | the bench's first simulation, alone: reset from power-up, 300 cycles after, every register read; every output checked 1 ps after reset is applied, at each change of any output and after each reference edge | no output or read is x or z |
| reset_in_locked | reset while locked, then a cold start | outputs at reset values at once, known, relock |
| cold_start_n10/12/14 | enable at N 10, 12, 14 | lock, out_en by its rule (after lock on a cold start), phase error inside the near window, vt inside the vtok trips, ring at N fref (the time to 10 ps is printed; the row is the model bench's) |
| trim_n4_n10/12/14 | the trim of those runs | counts within one of the settled counts from the band curves (the force step of the corner), gain within one code of G0/D_ideal (or clamped), guard >= 5 tau_force |
| band_end_fastest, _slowest | ring offset so the target is code 0's (31's) centre | lock on band 0 (31), no sat |
| out_of_range_slow, _fast | code 0 at vtok_hi at 0.85 N fref; code 31 at vtok_lo at 1.15 N fref | sat, fail, never lock, parked in OFF; fail cleared by enable low |
| start_rising_ring_n3 | the corner's start-up stretched so that the ring is still more than 1 % off when START's third window closes (twofold at least) | START takes more windows; the same band as with the corner's start-up |
| place_target_n5 | directed counts W - 17 and W + 26 (431 and 474 at W 448; 239 and 282 at W 256: no plant) | vt_target 0.330 V within 2 mV; CODES reads 101 and 43 |
| trim_code_known_answers | directed D = 75, 105, 30, 228 | gain and its flag as round(G0/D) clamped to 1..63: 36, 26, 63 (flagged), 12 at G0 2695 |
| slip_x256_late, _early | locked and settled (edge still within 0.5 ps over 64 cycles), standby, pump stalled and ring offset by the corner's x256 = w/(256 Tref) (w = 2 near_window), exit with the first edge just outside the near window on the side from which the slip crosses it (D10, S6) | near run within 128-384 periods (else the case does not test the qualification); lock never high |
| slip_floor_sweep | the same at 1.5, 1.25, 1.1, 0.95 and 0.8 of x384 = w/(384 Tref), the slip measured over each near run | lock never high on a near run of 384 or fewer, nor at a measured slip faster than x384; prints the fastest slip at which lock rose (below the floor: not counted in false_locks, the detector's stated limit) |
| stall_while_locked | locked and settled, then the pump stalled and the ring offset by x256 | lock drops within w/(x Tref) + 2 periods |
| stalled_pump | the pump stalled from enable | never lock; lol; fail after three tries |
| override_found_m1, _p1 | locked at N 14, then an override to the found band - 1 and + 1 (D8) | the trim counted the override band (counts within 1.5 of its settled counts), its code round(G0/D) of its own counts and within 1.0 uA of that band's ideal; lock in it where the target lies inside its window (5 mV in), sat and no lock where it lies 5 mV outside |
| ratio_write_acquire_cycle_0/1/2, override_write_acquire_cycle_0/1/2 | a ratio write (N 14 to 12) or an override write (the found band) acted on at ACQUIRE's cycles 0 (ring stopped, divider arming), 1 (the restart) and 2 (D8) | a fresh calibration with the ring running in every period of BAND to PLACE; lock at the new ratio or in the override band; no fail, no lol |
| vtok_low | vtok forced low 600 cycles while locked | lock drops within 3 cycles, lol, no lock while low, relock |
| standby_codes_charge | 10 us of standby while locked | entry and exit order (pump_en, pfd_rst and hold released together half a period after the ring, before the first comparison), codes kept, held vt within droop + 1 mV, no lol, relock; out_en open before the lock flag and by its rule (below); the lock flag after 384 cycles of near |
| exit_clock_broken_run | 1 us of standby, the exit; vtok forced low 4 periods while out_en is open before lock | out_en opened before lock, closed within 3 periods of the break, open again after a new run and before lock; lock only after a whole qualification from the break; out_en by its rule |
| ratio_write_locked, override_write_locked, override_cleared | writes while locked | no lol, a fresh calibration, ratio pins moving only while disarmed, override code used, lock |
| ratio_write_in_<state> | N 14 to 12 written in each state and in standby | lock at N 12, ratio pins only while disarmed |
| ref_stop_1, _10, _10000 | reference stopped while locked | (10 and more) lost within 4 fb cycles, lock, out_en, hold, pump and lol acted on, resumed through the exit on its codes (no new search); codes kept; lock |
| ref_stop_in_<state> | 10-cycle stops in START to ACQUIRE | lock at the end |
| sync_model_clean_lock | 4,000 locked cycles | lock never drops, no lol |
| divider_overrun | every 50th fb edge dropped for 300 cycles | lock drops, lol, relock after |
| standby_every_cycle_of_band_trim | standby at each cycle of BAND and TRIM (about 1,000 runs) | every exit goes to START with codes not valid |
| standby_in_band_trim_then_lock | six of those points against the model | lock, codes within one of an undisturbed start |

The synchroniser model of R7 is on in every case: an fb edge within 20 ps of a falling
refck edge is moved 21 ps before or after it at random (seeded). The standby sweep runs its
thousand runs with refck and fb free-running in the simulator (fb from the corner's band
curve at the forced level; the loop is open in BAND and TRIM), six of them again against
the model.

out_en's rule (`out_en_rule` in `tests/logic/cases.py`, in every case that checks a
locked loop): out_en rises with the lock flag, or, in an ACQUIRE entered from STANDBY,
after 32 periods of near and vtok; there it is low two periods after a comparison
without near and three after a period without vtok.

**false_locks** counts reference cycles with lock high while the divided clock slips, and
the slip is what a case injected: the pump stalled with a frequency offset (the plant then
slips at that offset), or the pump stalled with the ring's frequency more than 1e-5 off
N fref. A divider overrun starts while lock is high, so any detector has a latency there;
that case judges the drop and the recovery instead.

## The logic bench's run

`python3 benches/logic.py` on the RTL and cases as this page describes them, with the
parameter files of `tests/cases/`: 92 cases, `failures = 1`, `false_locks = 0`, 307 s wall
and 310 s of CPU (one simulator at a time); before these repairs (80 cases) 153 s wall and
154 s of CPU. The miss is `start_rising_ring_n3` at tt_0p70v_25c (listed in
`signoff/pending`: START ends on the stretched start-up's flat overshoot, the ring 2.3 %
fast, the band still the same). The trims: codes within 1.0 of G0/D at every corner and
N (ss_0p665v_125c: 46, 50, 54 against 47.01, 49.35, 53.12); the slips from the window's
edge held near for 252-260 periods at x256 and lock never rose; the floor sweep's
fastest slip at which lock rose was 0.942, 0.946 and 0.926 of w/(384 Tref) (tt,
ss_0p665v_125c, ff_0p735v_m40c: 5.52e-5, 8.01e-5, 3.74e-5 against 5.86e-5, 8.46e-5,
4.04e-5); a pump stalled while locked dropped lock in 142-151 periods (limit 258); the
lane's clock opened 90-94 ns after the exit, the lock flag 792-796 ns.

## Figures

The tables of this section come from the logic before the repairs of D6, D8 and D10 and
before the both-edge counter; the cold start's and the exit's figures of the logic as it
is are under Cold-start time, and the logic bench's run under The logic bench's run.

With the 6-bit gain code (G0 1540, codes 1..63): the logic bench of the clean-clone CI
run of c802617 (`python3 benches/logic.py` as signoff runs it; 80 cases, 294 s) on the
parameter files of `tests/cases/` generated from the cells with the fine pair and the
6-bit pump (commit 9b7e65f, `tests/cases/README.md`): `failures = 0`, `false_locks = 0`;
the same bench run by hand on that tree before (`signoff sim signoff/elaqon.toml logic`)
printed the same case lines. The trims read ideal codes 29.0-30.0 (tt), 47.0-53.1
(ss_0p665v_125c) and 22.3-22.4 (ff_0p735v_m40c) and trimmed codes within 0.99 of them;
`start_rising_ring_n3` passed (stretch 2.0, START 285 cycles against 218, band 8 as with
the corner's start-up). The trim case's bar is 1.0 uA of pump current, as with the 5-bit
code: two of the 6-bit code's 0.5 uA codes, since one count of D moves the code by G0/D^2
(1540/30^2 = 1.7 codes at ss_0p665v_125c, where D is ~30). On a scratch copy whose files
carried the 5-bit files' currents at twice the code (before the files were generated
again) a bar of one code failed there (`trim_n4_n12`: D 30 against 29.52, the code 51
against the ideal 52.17). The phase error at the end is the model's worst pump seed's
static offset: up 13.9 % below down at tt (seed 27 of the 6-bit cell's draw,
`doc/notes/cp-six-bit-gain.md`), +5.9 % (up above down) in the 5-bit files.

| corner | N | band | gain | locked vt (V) | phase error at the end (ps) | phase within 10 ps (us from enable) | lock flag (us) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 10 | 16 | 30 | 0.338 | +2.98 | 2.82 | 3.53 |
| tt_0p70v_25c | 12 | 12 | 29 | 0.359 | +2.93 | 2.69 | 3.37 |
| tt_0p70v_25c | 14 | 8 | 30 | 0.337 | +2.98 | 2.70 | 3.41 |
| ss_0p665v_125c | 10 | 8 | 48 | 0.299 | +5.83 | 2.85 | 3.49 |
| ss_0p665v_125c | 12 | 5 | 50 | 0.329 | +5.81 | 2.63 | 3.28 |
| ss_0p665v_125c | 14 | 2 | 53 | 0.330 | +5.78 | 2.61 | 3.27 |
| ff_0p735v_m40c | 10 | 28 | 23 | 0.357 | +1.65 | 2.48 | 3.23 |
| ff_0p735v_m40c | 12 | 21 | 22 | 0.355 | +1.54 | 2.49 | 3.24 |
| ff_0p735v_m40c | 14 | 17 | 22 | 0.379 | +1.54 | 2.48 | 3.22 |

### With the 5-bit code

Runs on the RTL of commit 2f55961 (the same RTL as 5553e13) with the parameter files now
in `tests/cases/` (written by the model-bench runs T of the README's results, a clone of
2f55961: C2 with the vt node's own capacitance): `python3 benches/logic.py --corners
tt_0p70v_25c,ss_0p665v_125c` (61 cases, 261 s on one core) and `--corners ff_0p735v_m40c`
(18 cases, 69 s): `failures = 1`, `false_locks = 0`; the table below reads the same to its
printed digits as the runs on the files of the runs S (ceda44b) and of cells of 04dbdfb
(commit 5553e13). The miss is `start_rising_ring_n3` at
tt (START with a ring still rising ~0.5 % a window ends 0.9 % low, and the search picks
band 8 against 9: band 9's centre lies 0.006 % above the tt target, and the stretched ring
is still 0.66 % slow at that trial; doc/notes/logic-start-rising-case-fast-start.md); it
stays in, listed.

| corner | N | band | gain | locked vt (V) | phase error at the end (ps) | phase within 10 ps (us from enable) | lock flag (us) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 10 | 17 | 20 | 0.339 | -3.18 | 2.73 | 3.40 |
| tt_0p70v_25c | 12 | 12 | 20 | 0.325 | -3.18 | 2.79 | 3.46 |
| tt_0p70v_25c | 14 | 9 | 21 | 0.350 | -3.12 | 2.58 | 3.26 |
| ss_0p665v_125c | 10 | 7 | 28 | 0.291 | -2.58 | 2.97 | 3.55 |
| ss_0p665v_125c | 12 | 4 | 29 | 0.322 | -2.60 | 2.81 | 3.39 |
| ss_0p665v_125c | 14 | 1 | 31 | 0.322 | -2.64 | 2.80 | 3.38 |
| ff_0p735v_m40c | 10 | 31 | 15 | 0.298 | -3.92 | 2.65 | 3.40 |
| ff_0p735v_m40c | 12 | 26 | 16 | 0.353 | -3.80 | 2.65 | 3.38 |
| ff_0p735v_m40c | 14 | 21 | 17 | 0.370 | -3.70 | 2.47 | 3.24 |

The lock flag rises after the phase is within 10 ps: it waits for 128 periods of `near`
and an exact 256-period count window (Lock, above). The cold-start row is judged on the
phase (model bench), not on the flag.

### Earlier runs (superseded)


Runs, on the RTL, harness and cases of commit f29cfa6:
- `python3 benches/logic.py --corners tt_0p70v_25c,ss_0p665v_125c`: the generated files of
  `tests/cases/` (tt from cells and decks of commit 21f88ea, ss of b90c8d6); 61 cases,
  273 s on one core, `failures = 0`, `false_locks = 0`.
- `python3 benches/logic.py --corners ff_0p735v_m40c --params-dir DIR`: ff_0p735v_m40c has
  no generated file yet (its generation fails, see the bench's status below), so DIR held a
  provisional one: the corner's band curves from the model helper's osc run
  (`build/signoff/model-osc-ff_0p735v_m40c/.../osc_curves.csv`), the force time constant of
  `doc/notes/lf-force-time-constant.md` (11.1 ns), i_leak 0.5 nA, every other field from
  `model.params.synthetic()` (a pump pair matched within 3 %, a start-up settled in 60 ns).
  18 cases, 61 s, `failures = 0`, `false_locks = 0`. Read as a check of the logic on a
  plausible corner, not as the model's figures.

| corner | N | band | gain (ideal G0/D) | locked vt (V) | phase error at the end (ps) | phase within 10 ps (us from enable) | lock flag (us) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 10 | 18 | 21 (21.3) | 0.363 | +14.45 | never | 3.92 |
| tt_0p70v_25c | 12 | 13 | 22 (21.7) | 0.353 | +14.48 | never | 3.63 |
| tt_0p70v_25c | 14 | 9 | 21 (21.3) | 0.331 | +14.45 | never | 3.54 |
| ss_0p665v_125c | 10 | 9 | 31, clamped (35.6) | 0.360 | +14.17 | never | 3.78 |
| ss_0p665v_125c | 12 | 5 | 31, clamped (37.4) | 0.307 | +14.13 | never | 3.51 |
| ss_0p665v_125c | 14 | 2 | 31, clamped (40.2) | 0.307 | +14.13 | never | 3.51 |
| ff_0p735v_m40c (provisional) | 10 | 31 | 16 (16.1) | 0.288 | -0.91 | 2.79 | 3.48 |
| ff_0p735v_m40c (provisional) | 12 | 26 | 17 (17.1) | 0.343 | -0.91 | 2.66 | 3.34 |
| ff_0p735v_m40c (provisional) | 14 | 20 | 17 (16.8) | 0.334 | -0.91 | 2.73 | 3.41 |

- "never": the worst seed's pump pair (mismatch -0.39 at tt, -0.31 at ss) holds the locked
  edge 14 ps late, inside the near window, so the logic locks, but the phase never comes
  within 10 ps (`doc/notes/modelbench-pump-mismatch-worst-seed.md`, cells/cp.sp, open).
  The lock flag comes late at tt and ss because the measured start-up has no fast start:
  START takes 352 cycles there, against 150 with a fast start.
- Trim counts within 0.6 of the settled counts from the band curves at every corner and N;
  the guard is 6.0 (ss_0p665v_125c), 9.2 (tt) and 14.4 (ff) force time constants.
- Standby of 10 us: codes kept, held vt within 0.7 mV of its value at entry, lock flag
  784-786 ns after the exit write, relock to 10 ps in 50 ns at ff (never at tt and ss, as
  above).
- Reference stops of 10 and 10^4 periods: lost within 5 fb edges of the first missing
  reference edge (the first of them at that edge: 4 fb cycles) at every corner; resumed
  through the exit on the kept codes.
- Slips from a settled loop: near held for at most 19-29, 22-54 and 179-241 periods at
  1 %, 0.1 % and 0.01 % (tt, ss, ff); lock never rose. The stalled pump ended in `fail` after three tries (6,580
  periods).
- START on the measured tt start-up: 352 cycles, the search beginning on a ring 99.2 %
  settled; on that start-up stretched twofold, 553 cycles and 96.3 %, the same band.
- Standby at each of the 959 cycles of BAND and TRIM: every exit went to START; six of them
  run on to lock against the model gave band 9, gain 21, as an undisturbed start.
- The synchroniser model moved 2,159 (tt and ss) and 548 (ff) fb edges to a random side of
  a capture edge; no case failed.
- N5's known answer: place 101/256, vt_target 0.3289 V; CODES read 101 and D = 43.
- Yosys (`read_slang`, `synth`, commit c2d7065, the RTL of f29cfa6): 3,375 generic cells,
  469 flops, no latch.

## Design failures met while building it

- **A guard of 64 cycles was short (N4).** With the force time constant the lf bench now
  measures (11-28 ns, `doc/notes/lf-force-time-constant.md`), 64 cycles (128 ns) is 4.5
  time constants at ss_0p665v_125c and vt is 1 mV off only after 147 ns. Fix: GUARD = 80.
- **ACQUIRE began up to a ring period late.** Re-arming the divider with the ring running
  releases it on the next ring edge, so the first comparison saw 70-200 ps of error and
  the loop spent its acquisition pulling that in. Fix: ACQUIRE stops and restarts the ring
  with the divider armed, as the standby exit does (first-edge error e_restart).
- **PLACE asked for a check count it did not need.** The first PLACE measured the target
  from the trim's chord (lo + hi)/2; on the bent band curves (0.93 f/V on the lower half of
  the window, 0.68 on the upper, at tt) the chord put the target above band f's centre
  when the search had found f fast at vmid, and PLACE then counted band f - 1 at vmid:
  80 cycles of guard and a window, 0.3 us of cold start (2.84 us to phase at
  ff_0p735v_m40c, N 12, on the provisional parameters), for a step that can never bring
  the target nearer. Fix: the step is judged on the search's own counts of f and f + 1,
  and the trim's counts place the target and check the window.
- **64 cycles of near let a 1e-4 slip lock (R8).** A stalled pump slipping at 1e-4 keeps
  the edge in a 45-65 ps near window for 225-325 cycles, and neither an exact count nor
  vtok sees it in that time. Fix: lock needs 64 cycles of near and then a whole counting
  window of 256 with near held (320 cycles); then, when ss_0p665v_125c's window came out
  at +-32.5 ps (325 cycles), 128 and 256 (384 cycles).
- **START read a ring still rising (N3).** On the measured start-up (a 150 ns rise after
  130 ns of nothing) two windows of 32 agreed within one with the ring some 5-9 % slow,
  and when START ran out of windows it went on to the search regardless: with the
  start-up stretched twofold, the search began on a ring at 10 % and picked band 0. Fix:
  windows of 64 (agreement within about 2 %), and 16 windows without agreement are a
  failed try, not a search.

## Planted faults

Patches for `patch -p1`, applied to a copy of the project, each saying in its first lines
that it is a deliberate test bug:
- `tests/faults/codes_cleared_at_standby.patch`: the gain code cleared at standby entry.
  Caught by `standby_codes_charge` at each corner, and by `ref_stop_10` and
  `ref_stop_10000`, whose resume takes the same entry. signoff's faults check judges it by
  the bench's own run of the scenarios `case_standby` and `case_refloss` at tt_0p70v_25c
  and ss_0p665v_125c with `--strict` (exit 1 on a failed case; signoff/elaqon.toml), not
  by `logic_failures`, which fails without the fault (start_rising_ring_n3, a listed miss:
  doc/notes/logic-start-rising-case-fast-start.md). On a scratch copy of the project with
  the bench of that day (benches/logic.py with --strict) that run passed (9 cases, 75 s)
  and with the patch failed (6 cases, the three above at both corners); `signoff run` of
  a clone with only this [[fault]] entry judged it caught.
- `tests/faults/lock_without_count_or_vtok.patch`: lock after NEAR_PRE cycles of near, without the
  count window or vtok. Caught by the slip cases started at the near window's edge
  (`false_lock`), by `vtok_low` and by the exit's qualification checks: on a scratch copy
  of the project as this page describes it, `python3 benches/logic.py` read
  `failures = 15`, `false_locks = 2413` with the patch (slip_x256_late and _early at
  every corner, 126-134 periods each; the floor sweep at every corner; vtok_low;
  standby_codes_charge and exit_clock_broken_run, whose lock came before its
  qualification; start_rising_ring_n3, the listed miss) and `failures = 1`,
  `false_locks = 0` without it (92 cases). Before (slips from the exit's first-edge
  error, cut by the ACQUIRE watchdog) it was not caught on the parameter files of the
  second-cut cells.

Each applied to a copy (`rsync` of the project without build/ and .git, `patch -p1`), then
`python3 benches/logic.py --corners tt_0p70v_25c,ss_0p665v_125c` on the generated files,
the project at commit f29cfa6: without a fault `failures = 0`, `false_locks = 0`; with
codes_cleared_at_standby `failures = 6` (standby_codes_charge, ref_stop_10 and
ref_stop_10000 at both corners), `false_locks = 0`; with lock_without_count_or_vtok `failures = 4`,
`false_locks = 81` (slip_0.0001: 28 periods at tt, 53 at ss; vtok_low, and
standby_in_band_trim_then_lock, whose early lock ended the run before the ring settled).

## The harness (`benches/lib/cosim.py`, contract C)

`run_scenarios(params_json, scenarios, workdir, seed=1)` builds `rtl/` and the testbench
`tests/logic/cosim_tb.sv` with Icarus and runs the named scenarios in one simulation, each
from a reset and a fresh plant. Per reference period: refck rises at 0; 1 ps later the
pins are read and handed to `Plant.step()`; near and vtok are set at T/4; refck falls at
T/2, and pump_en, pfd_rst and hold, launched there, reach the plant T_PIN later; fb
rises at the plant's fb edges and falls at its falling edges (the divider's pulse, two
ring cycles wide). The testbench schedules these inside
the simulator, so Python wakes once a period. The model bench's scenarios are
`cold_start_n10`, `cold_start_n12`, `cold_start_n14` (until lock plus 1 us) and
`relock_n14` (cold start, 10 us of standby, exit, 1 us); `t_exit` is the start of the
period whose rising edge takes the standby-clear write.
