# Elaqon block interfaces and electrical conventions

The first-cut numbers that tie the blocks together. Each block is one file, `cells/NAME.sp`,
holding `.subckt NAME` with the ports below in this order, then `vdd vss`. The top
`cells/elaqon_pll.sp` wires them. Benches replace every number here by a measured one;
where a bench moves a number, this page moves with it.

## Rules every cell keeps

- Hand-written SPICE for ngspice 45 on ASAP7 (BSIM-CMG through OSDI). Device names start
  with N: `Nm1 d g s b nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}`.
  Every transistor carries that `delvtrand` term: a deck sets `.param mc=0` for the
  nominal circuit and `mc=1` with `.option seed=K` for mismatch sample K (one offset a
  device instance, sigma `vt_sigma`).
- Beside each device, a short comment gives the reason for its size.
- Every local net carries one `C... net vss {cwire}` in the block that drives it.
- Every designed resistor is `{value*rspread}` and every designed capacitor
  `{value*cspread}` (ideal R and C; ASAP7 has no passive devices).
- Matching- or duty-critical devices are built of unit instances, each its own device
  line (R13): pump mirrors and steering pairs >= 16 units, comparator inputs >= 16 units,
  duty-critical buffer devices >= 4 units.
- Digital pins swing rail to rail (0 to vdd); logic levels are judged at vdd/2.
- No cell depends on an initial condition to work; benches may use `.ic` to start fast.

## Blocks and ports

| block | ports (then vdd vss) | behaviour |
|---|---|---|
| refbuf | in out | non-inverting; squares the 30 ps reference edge seen through `ref_rs` and `ref_cwire` |
| pfd | ref fb rst up upb dn dnb near | rising-edge tri-state PFD; `up` high while ref leads; `upb`, `dnb` complements; reset through a delay (no dead zone); `rst` high clears both flops; `near` high, latched for the next reference period, when the two edges fell within +-30 ps |
| cp | up upb dn dnb g0 g1 g2 g3 g4 g5 en iref out | `iref` is a current input: the bias sources `Iref` = 5 uA into it; pump current `Icp = gain x 0.5 uA` (Iref/10; a 6-bit code, g0 LSB, 0..63: gain 32 gives 16 uA, 63 gives 31.5 uA; doc/notes/cp-six-bit-gain.md); `up` sources Icp into `out`, `dn` sinks it; the bit gates follow g0..g5 alone, and `en` low opens the out-side steering (out high-impedance) while the sources run on into the dummy node, so that vbn and vbp do not move at `en` |
| lf | cp vt hold force vf | `cp` is the pump's output node; `vt` the filtered control; R1 12.6 kohm in series with C1 8 pF, and C2 270 fF, from `vt` to vss; `hold` high opens the pump path and keeps the filter one held node; `force` high ties `vt` to `vf` and closes a bypass across R1, so that C1 follows vf through the source alone; both paths are T-switches whose midpoints a unity-gain copy of vt (fo) drives while off; while `hold` is high a keeper also holds `cp` at fo, so the off pump's output, its dmy buffer and its replica stay at vt through a hold (doc/notes/lf-cp-node-floating-while-held.md) |
| bias | vt en ring_en cal fsel0 fsel1 vf iref vbn vbp vfn vfp vtok | second cut (doc/notes/bias-second-cut.md). `vbn`, `vbp` gate the ring's coarse starving devices: a current from a self-biased MOS reference (dVgs/R1 + Vgs/R2, which does not follow vdd and rises ~1 per mille per kelvin), copied 16:1 from 12-fin diodes and R-C filtered at these gates (50 kohm x 15 pF, 212 kHz at tt); they do not move with vt. `vfn`, `vfp` gate the fine starving devices: a standing share of the coarse current plus In = (vt - Vgs)/Rin, copied 4:1 from 24-fin diodes, ~30 % of the ring's current at vmid. `iref` sources 5 uA = Vx/Rb into the pump (OTA, pass and copy of unit instances); `vf` is vlo 0.25 V (fsel 00), vmid 0.35 V (01) or vhi 0.45 V (10), low impedance; `vtok` high while vt lies between the ladder trips t22 and t48; `en` low powers the block down, every node held at a rail (the coarse ones on the diode side, vbr and vbpr, the filtered gates following through the short or the filter); `en` rising fires a ~27 ns start-up kick; `cal` high (from the logic: disabled, and enable to the end of PLACE) shorts the coarse filter resistors, so the calibration runs on gates that follow their diodes (doc/notes/bias-cal-short.md); `ring_en` is not used inside (a restart short on it was removed: doc/notes/bias-second-cut.md) |
| vco | vbn vbp vfn vfp b0 b1 b2 b3 b4 en out | 3-stage current-starved ring; each stage's starving side is a coarse device (192 fins, on `vbn`/`vbp`) beside a fine one (96 fins, on `vfn`/`vfp`); `b[4:0]` binary capacitor bank per stage, code 0 the fastest band; `en` low stops the ring in a defined state and `en` rising restarts it at a known phase; `out` is a ring node |
| div2 | ck arm q | TSPC divide-by-2; `arm` low holds it preset (q low); `arm` is retimed by two ring-clocked flops; q first rises on ck edge 2, counting the first ck edge that sees `arm` high as edge 0 |
| div567 | ck arm s0 s1 out | divide by 5 (s1 s0 = 00), 6 (01) or 7 (10; 11 also 7); `arm` low presets it (out low); `out` first rises on its ck edge M - 1 after release, then every M, as a pulse one ck period wide; with div2 the first fb edge comes on ring edge N (2 + 2(M - 1)); s0/s1 change only while `arm` is low |
| outbuf | ck en out | AC-coupled self-biased slicer on the ring node, then the glitch-free gate (`en` through two flops on the clock's rising edge and a third on its falling edge, each with its own clock inverse, then a latch open while the clock is low: D7), then 2-3 stages into `cload` |

## Numbers of the first cut

| quantity | value | from |
|---|---|---|
| fine window on vt | 0.20 to 0.50 V, vmid 0.35 V | architecture, frequency plan |
| oscillator gain on vt | planned ~0.5 f per V; measured 0.45 to 1.08 f per V over the corners (the lightly starved ring follows its current weakly, so the fine path moves the current by about +-25 %) | osc bench |
| trim force points | vlo 0.25 V, vhi 0.45 V: Kv (vhi - vlo) ~ 10 % of f | R2 |
| vtok trips | 0.22 V and 0.48 V | R8 |
| pump | Iref 5 uA, 0.5 uA a gain LSB (6 bits, 1..63 from the trim), 16 uA at gain 32; units of 0.25 uA with a shared source resistor a group (mismatch) | doc/notes/loop-sizing.md, doc/notes/cp-mismatch-degeneration-and-release.md, doc/notes/cp-six-bit-gain.md |
| filter | R1 12.6 kohm, C1 8 pF, C2 270 fF | R1, doc/notes/loop-sizing.md |
| force time constant | vt and C1 reach vf (vlo <-> vhi through the bias's ladder and mux) with 63 % in 11-28 ns, within 1 mV in 58-147 ns over the corners (was 84-195 ns before the R1 bypass); the trim's guard must cover the 1 mV time | benches/blocks/lf.sp (X4) |
| held node in standby | 0.32-0.68 nA at vt 0.5 V, <= 1.03 mV in 10 us over the corners, cp held by its keeper (pulled through 1 Gohm) | benches/blocks/lf.sp (X1, X2) at 4b2a99f |
| reference | 500 MHz, through `ref_rs` with `ref_edge` edges and `ref_cwire` | limits |
| output load | `cload` | limits |

## Top pins (`cells/elaqon_pll.sp`)

`elaqon_pll ref_in en band0 band1 band2 band3 band4 gain0 gain1 gain2 gain3 gain4 gain5
ratio0 ratio1 div_arm ring_en cal pump_en pfd_rst hold force fsel0 fsel1 out_en clk_out refck fb
near vtok vdd vss`. `en` is the block enable (CTRL enable) and feeds `bias.en`; the bias stays on
in standby. `ring_en` feeds the vco's `en` and the outbuf (and the bias's `ring_en`, unused inside). `cal` feeds `bias.cal`: high while disabled and from enable to the end of PLACE (`doc/logic.md`). `ratio` 00 gives N 10, 01 N 12, 10 N 14.
