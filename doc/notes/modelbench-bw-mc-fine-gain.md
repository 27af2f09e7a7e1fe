# model bench: the bandwidth-under-mismatch rows did not draw the fine gain's spread

**Status: not in this release's bench.** The change was written and run as commit
bd946c7 on the tree of c802617 (`benches/lib/blockdecks.py` `bias_mc` at vlo, vmid and
vhi a seed and a `kv_mc` ring deck a seed; `benches/lib/modelbench.py` `seed_loop` and
`mc_figures` with each seed's counts, round and clamp; `benches/pll.py`;
`tests/test_blockdecks.py`; `doc/model.md`). The repository keeps sources, not candidate
diffs: the diff that stood here is gone, and the change is written again from this note
when it goes into the bench with a whole clean-clone run, since it moves the rows
`bandwidth_mc_low` and `bandwidth_mc_high` at every corner and adds ~190 s of ngspice a
corner to the model bench. The runs below are of that commit's tree.

## What the rows did

`bandwidth_mc_low` / `bandwidth_mc_high` (`bw_mc_min_mhz` / `bw_mc_max_mhz`, 15-30 MHz)
took each N's trimmed code and locked vt from the RTL's cold start and scaled the pump's
current by the lowest and the highest Iref of the `bias_mc` deck's 30 seeds. A seed's
Kv was taken as nominal, on the ground that the trim counts the ring's fine span and
divides it out. It does so only to its rounding and its clamp: code = round(G0/D) with D
~ 29 counts at ss_0p665v_125c N 14, where the nominal code is ~53 of 63, so a seed whose
span is 16 % short clamps and keeps the rest of its loss. Nothing drew that span.

## What they do now

- `bias_mc` solves, on each seed's draw and in the same run, two more operating points
  with vt altered to the levels deck's vlo and vhi: the four gates at vlo, vmid and vhi
  (`gate_pts_seeds`, `gate_pts_nom`). Its old outputs (Iref, the gates at vmid and their
  sigma) are as before; the nominal point at vmid is every op's .nodeset, with the same
  retries. The fine gates must turn with vt (vfn up, vfp down), or the deck fails.
- `kv_mc` (new) runs each seed's ring at the 7.0 GHz lock band (`lock_point`, as
  `restart` takes it) with the ring's own mismatch drawn by the same seed (mc = 1,
  `.option seed=K`, unfolded), its four gates held in turn at that seed's three points
  (`ring_run`'s segments, which now take mc and seed), the loads as the equivalent
  capacitance; and the nominal ring on the nominal points. One run a seed, threads
  bounded by ELAQON_JOBS. A seed whose ring does not run, or whose frequency does not
  rise over vlo, vmid, vhi, fails the deck.
- `mc_figures` (through `seed_loop`), for each N and seed: the band curve at the cold
  start's band moved at vlo and vhi by the seed's frequency ratios at the lock band
  (the seed's relative shift taken as the same in every band: the bank switches
  capacitance, the seed moves the starving current); D_real = W (f_hi - f_lo)/(N fref)
  and the trim's counts D = floor(W f_hi/(N fref)) - floor(W f_lo/(N fref)), whole fb
  periods a window as the logic counts them (within one count of D_real; the code is
  taken from D, since that is what the logic divides, and one count moves the code by ~2
  at N 14); code = `model.linear.trim_code` (round, clamp 1..63); Icp = icp(code)
  Iref_k/Iref_nom; Kv = Kv(band, vt) x the seed's span over the nominal one; then
  `closed_loop_bw_peaking`. A D that is not positive raises. The rows are the least and
  greatest over N and seeds; the log gains the per-N least / greatest and their seeds,
  `code_mc_min`, `code_mc_max`, `code_mc_clamped` (seeds clamped at one N or more) and
  per N, the count differences' range, `kv_mc_sigma_pct`, and `bw_mc_iref_min_mhz` /
  `bw_mc_iref_max_mhz`, the rows' old arithmetic.

## Runs and figures

ss_0p665v_125c, cells and decks of commit bd946c7, beside a whole CI run on the machine's
cores (so every wall time below is at ELAQON_JOBS=2 and nice 10, not CI's 4):

- `ELAQON_JOBS=2 nice -n 10 python3 benches/pll.py params --corner ss_0p665v_125c --out
  /tmp/kvmc_params` (every block deck): lock band 2 at vt 0.3298 V; deck `kv_mc` 32 runs,
  21.2 s of analysis, 21.2 s wall; deck `bias_mc` 31 runs, 241.7 s of analysis, 701 s wall
  (its slots shared with the pump, start-up and re-enable decks); the bench 729 s.
- The same decks alone (a scratch script calling levels, loads, bands, lock_point,
  bias_mc and kv_mc): `bias_mc` 145.9 s wall, 258.7 s of analysis, against 52.4 s wall
  and 94.5 s of analysis for the deck of c802617 (one op a seed) in the same conditions:
  each op repeats the first's gmin stepping, the nodeset does not spare it; `kv_mc`
  14.6 s wall, 27.8 s of analysis (31 rings, seed 28's run again with its estimate at
  0.7: its ring runs 31 % slow at vmid). In all ~190 s more of ngspice a corner
  (bias_mc +164 s, kv_mc 28 s), most of it beside the start-up and re-enable decks
  (~450 s each here); in the params run kv_mc ended the decks, 21 s after bias_mc, some
  30-40 s after the pump deck, which ends them without it.

The decks' figures (the same in both runs: fixed seeds):

| figure | value |
|---|---|
| nominal ring at band 2, f_lo / f_mid / f_hi | 6.534 / 7.009 / 7.328 GHz (span 0.793 GHz) |
| kv_mc_sigma_pct: the seeds' span over the nominal, sigma | 17.2 % (0.690 seed 16 to 1.468 seed 28) |
| the same, the nominal ring on each seed's bias points | 15.2 % (0.756-1.331) |
| the same, each seed's ring on the nominal bias points | 9.3 % (0.832-1.205) |
| iref_sigma_pct (the bias seeds' Iref) | 3.43 % (3.739-4.339 uA, nominal 4.033 uA) |
| bias_mc_vfn_sigma_mv / vfp at vmid | 11.8 / 17.6 mV |

The split's two rows come from a scratch run of `ring_run` on the working tree committed
as bd946c7 (a comment apart): most of the span's spread is the bias's fine path (its
4-unit tails, the single 4-fin standing device, the 6-unit diodes in `cells/bias.sp`),
less the ring's own fine starving devices (one 96-fin instance a stage and side in
`cells/vco.sp`, one draw each). The two add about in quadrature (17.8 against 17.2 %).

`mc_figures` on the params run's CornerParams and those decks, with each N's band and
vt at the band curves' lock point nearest vmid and the trim rule's code there (scratch;
the cold start's own band, vt and code come from the cosimulation, which the model bench
runs and this run did not): the nominal codes 47 / 50 / 53 at N 10 / 12 / 14 (bands 8,
5, 2), bandwidth 25.67 / 22.95 / 22.34 MHz.

| figure | N 10 | N 12 | N 14 | all |
|---|---|---|---|---|
| bw_mc_mhz least (seed) | 23.91 (25) | 21.38 (24) | 19.42 (16) | bw_mc_min_mhz 19.42 |
| bw_mc_mhz greatest (seed) | 27.61 (22) | 23.98 (22) | 24.25 (22) | bw_mc_max_mhz 27.61 |
| codes over the seeds | 33-63 | 35-63 | 36-63 | code_mc_min 33, code_mc_max 63 |
| seeds clamped at 63 | 1 | 1 | 5 | code_mc_clamped 5 |
| count difference D over the seeds | 24-46 | 23-44 | 20-43 | |
| peaking, greatest | 0.73 dB | 0.64 dB | 0.67 dB | peaking_mc_max_db 0.73 |

Iref alone at the same codes (the rows as they were): 20.75 / 27.40 MHz
(`bw_mc_iref_min_mhz`, `bw_mc_iref_max_mhz`). Drawing the span lowers the least
bandwidth by 1.3 MHz, all of it at N 14, where five seeds clamp (seed 16, span 0.69 of
nominal and Iref 1.06, keeps 0.69 x 1.06 x 63/53 = 0.87 of the nominal loop gain); both rows still hold their
limits (15, 30 MHz) at this corner. Where the trim does not clamp it divides the span out
to within a code, so the greatest bandwidth moves by 0.2 MHz only.

Not drawn: a seed's own band search (seed 28's ring at 4.85 GHz at vmid in band 2 would
be trimmed in a faster band, where its ratios may differ); the rows keep the cold start's
band and vt for every seed. The pump's mirror spread (the pump deck's seeds) is still a
separate draw, not folded in.

Not run: the whole model bench (`signoff sim signoff/elaqon.toml model --corner
ss_0p665v_125c`), which waits for the machine's cores; its figures, at the cold start's
own codes, replace the scratch table above when it runs.
