# Elaqon control logic: the description it is to be built to

Not built yet: `rtl/elaqon_ctrl.sv` and its cocotb bench come with a later issue, and every
row that judges them (`logic_failures`, `false_lock`, `relock`, `cold_start`, the flow rows)
stands in `signoff/pending`. This page holds the rules that the reviews put on it, so the
RTL is written to them. The architecture's logic section (states OFF, START, BAND, TRIM,
PLACE, ACQUIRE, LOCKED, STANDBY; `freqcnt`, `bandsearch`, `gaintrim`, `lockdet`, `refmon`,
`regs`) is the frame; the rules below add to it.

## PLACE (design review R4; second review, case 2)

After the gain trim, the two trim counts (vt forced to vlo and to vhi, windows of W
reference cycles) give the oscillator gain in counts per volt and locate the target count
`W x N` on the band's line:

    vt_target = vlo + (W N - count_lo) (vhi - vlo) / (count_hi - count_lo)

PLACE may step one band only when the target will lie nearer the new band's centre than it
lies to the present band's centre. With band step S and the target at distance d from the
present centre (both in volts of vt, S from the two bands' trim counts or, before the next
band is counted, from the band curve's nominal step at that code), a step towards the
target moves it to |d - S| from the new centre: PLACE steps only when |d - S| < |d|, that is
when |d| > S / 2, and never when the step would leave the target outside the vtok trips of
the new band. "Outside the middle half" alone is not the rule: with a band step of 0.8 of
the fine window a target 0.27 window from centre would be stepped to 0.53 window from the
new centre, outside the window, and every retry would repeat it.

A search that saturates (code 0 still slow, or code 31 still fast) is flagged and ends in
`fail` after the sequencer's three tries.

## Lock (R8, R9)

Lock needs 64 cycles of `near`, exact counts (`W N` in each window) and `vtok`; it drops
after 2 cycles without `near`, on any count difference, or on `vtok` low.

## Drift held by the fixed band (second review, case 1)

The band chosen at one temperature and supply is held through a burst. The osc bench's
drift figures (`drift_vt_min_v`, `drift_vt_max_v`: the band picked at each extreme of
temperature and supply of the corner's process, then vt needed at the other extremes with
the band held) must stay inside the vtok trips, or lock drops during a burst and a new
search interrupts it. Where they do not, the item stands in `signoff/pending`.
