# DCO notes

## What the bench measures (`sulvo/benches/dco.py`)
Every deck starts from a 5 ns ramp of both supplies (no `.ic`). Four PWL-stepped transients, two at a time:
- bands: fine 0 at coarse 0, 511 and both sides of every carry of the binary bank (0 to 4, 2^j - 1 and
  2^j), and fine 255 at 0, 128, 511 and at the lower code of each measured pair;
- fine: a sweep through every carry of the fine code at the band `FINE_BAND` nearest 812.5 MHz, code 0 again
  as a repeat, then five coarse codes about that band at fine 0, the lower four also at fine 255;
- `dco_500`: the same five-code cluster about `CODE_500`, whose bands lie just above 500 MHz (all four pairs judged at
  each corner in the development runs below; a cluster whose bands miss 500-1000 MHz adds no pair);
- start-up: 511/255, the slowest code, 50 ns after the ramp.

Frequency comes from the mid-supply crossings of ring node n3 in each setting's window: 4.5 periods of
the code's period (estimated per corner from the last band runs), opening at least 1.5 periods after a
code change. The time step is 12 ps, 15 ps in decks whose coarse codes are all 64 or above (trap's
period error goes as (step / period)^2). Power near 1 GHz is integrated over whole periods of n3.
Computed, not simulated: the other coarse codes from a fit of every measured code (each bit adds its weight u_j to a
sum u, period T0 + u plus a quartic in u, as the ring slows less per fF as it loads); the fine range between the
three measured bands by interpolation against the band's period. Own figures:
- `coarse_wrong_sign`: measured steps k to k+1 whose period does not rise (row `dco_coarse_monotonic`,
  0), with `coarse_steps_measured` (10: 0 to 4 and every carry) so the row judges them all;
- `startup_ns_*`: from the ramp's end until n3 swings past 20 % and 80 % of vdd at its steady period
  (within 5 %), at code 0/0 (the band run up to its first code change), at the fine run's band with
  fine 0, and at 511/255; the worst is row `dco_startup` (<= 20 ns);
- `step_fine_ratio_*`: each measured pair's coarse step k to k+1 at fine 0 over the fine range (fine 0 to 255) at
  k, over the pairs whose band at k reaches into 500-1000 MHz; the one farthest from one half is row
  `dco_step_half_fine` (0.45-0.55), the count `dco_step_half_fine_checked` (>= 8).

The `dco_top` bench (`sulvo/benches/dco_top.py`, row `dco_range_low_top`): the whole analog top
(`benches/top_held.sp`, the power bench's deck) from a 5 ns supply ramp with the codes held, the DCO at 511/255, the
divider at N = 10, clk_out into 200 fF; the figure is the mean frequency over ckv's last 16 periods of an 85 ns run,
once the 16 before agree within 0.1 % (`measure.settled_frequency`). The row runs it at ff_hot's transistors, supply and
passives at -40 C, the ring's fastest crossing.

## Design
| item | value |
|---|---|
| ring | 3 alike inverters, l = 0.15 um, n 23 / p 46 um; the ckv buffer (3/1.5 then 6/3 um) on n3 |
| coarse unit (`dco_cunit`) | 2.9 x 2.9 um MIM (18.7 fF at tt) + nfet_01v8_lvt 1.1/0.15 (Ron ~0.72 kOhm, Ron*C ~13.5 ps) + its own drain resistor, res_xhigh_po 0.35 x 62 um (~450 kOhm, its body ~1 fF at the drain) + 0.5 fF drain wire; an off cell holds ~2-3 fF whatever its MIM, so the unit sets the bank's switched share and with it the range |
| coarse bank | bit j = 2^j units spread over n1, n2, n3 as evenly as the count allows (1/0/0, 0/1/1, 1/1/2, 3/3/2, 5/5/6, 11/11/10, 21/21/22, 43/43/42, 85/85/86), so each node moves by one cell at most at a carry; one instance a part with m=; gate driver 2^j unit inverters (`dco_inv`, 0.42/0.84 um) |
| off-drain bias | per bit, a divider of two res_high_po from the bit's inverted control cb to vss (vdd/2 when off, 0 V and no current when on), each cell's resistor into it; ~108 kOhm a side for bits 0-4 (0.35 x 107.7 um), halved each bit above (bit 8 ~6.5 kOhm, 1.41 x 27.2 um): re-bias tau <= ~22 ns |
| wire | 147 fF on each node (~170 cells at 3.74 um pitch, 0.2 fF/um, plus ~100 um between stages); n1's to vdd, n2's and n3's to vss |
| fine unit (`dco_funit`) | 1 x 1 um MIM (2.6 fF at tt) + one nfet_01v8_lvt 0.42/0.45 (the coarse switch scaled to the unit: Ron*C ~13 ps) |
| fine bank | sub-nodes s1..s3, one a ring node, each coupled in by 7.87 x 7.87 um and held by eighteen 2.7 um MIMs (~290 fF); bits 0-2 (7 units) on s1, bit 3 1/4/3, bits 4-7 spread as the coarse bits (totals 88/84/83); s to vss through res_high_po 0.35 x 107.7 um; fine drains through res_xhigh_po 0.35 x 14.7 um (f5 7.35), f6 and f7 through res_high_po 0.35 x 26.2 / 12.5 um |
| devices | 120 MOSFETs (6 ring, 4 buffer, 68 drivers, 24 coarse and 18 fine switches), 48 MIM, 63 poly-R (instance lines) |

## Measured (schematic, bench `dco`, `signoff sim signoff/sulvo.toml dco --corner C --out build/sim/dco-C-a4`)
Development runs of the circuit and bench as committed (`FINE_BAND` 109 / 36 / 191, `CODE_500` 251 / 128 / 391 and
`PERIOD_0_511` from the band runs of a first cut whose fine coupling MIMs were 7.80 um, `build/sim/dco-C-v29a`: its
periods lie within 2 ps of these). The clean-clone CI run of d0106fe gave every figure of these runs, and
`dco_top`'s 461.55 MHz, equal.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fmax_mhz (all 0) | 1473.6 | 1058.2 | 1845.4 |
| fmin_mhz (all 1) | 294.2 | 191.8 | 406.2 |
| band_overlap_min_pct (code) | 41.9 (479) | 39.7 (479) | 39.9 (479) |
| coarse_step_max_pct (code) | 0.72 (4) | 0.83 (4) | 0.62 (8) |
| measured coarse steps, ps (255 -> 256) | 4.63-5.89 (5.89) | 7.39-9.26 (9.26) | 3.20-4.02 (4.02) |
| coarse_wrong_sign (of 10 measured) | 0 | 0 | 0 |
| step_fine_ratio min-max (worst, code) | 0.474-0.508 (0.474, 107) | 0.455-0.505 (0.455, 128) | 0.501-0.540 (0.540, 255) |
| pairs judged | 10 | 12 | 9 |
| fine range at coarse 0 / 128 / 511, % | 1.49 / 0.82 / 0.31 | 1.75 / 0.87 / 0.30 | 1.22 / 0.73 / 0.30 |
| kt_ps_min / max | 0.040 / 0.043 | 0.062 / 0.068 | 0.026 / 0.029 |
| fine band code, f at fine 0 (MHz), fine_lsb_ppm | 109, 812.0, 34.0 | 36, 813.2, 52.8 | 191, 813.4, 23.4 |
| fine_dnl_lsb (against the mean LSB) | 1.78 | 1.77 | 1.75 |
| startup_ns code0 / mid / slowest | 0 / 1.27 / 4.76 | 0.48 / 0.72 / 5.04 | 0 / 0.63 / 2.50 |
| power, mW, near 1 GHz | 10.69 at 1002 MHz | 7.42 at 1001 MHz | 14.21 at 1005 MHz |
| ckv rise / fall, ps; duty % | 67.7 / 49.3; 48.8 | 76.3 / 48.4; 47.5 | 67.5 / 52.4; 49.0 |
| coarse_model_residue_ps | 0.46 | 0.65 | 0.34 |
| ngspice CPU-s: bands / fine / 500 / start-up | 744 / 421 / 225 / 48 | 781 / 474 / 235 / 38 | 731 / 440 / 190 / 40 |

The CPU is of the three corners' runs side by side, with one or two other ngspice runs (load 6-8 on eight cores).
A start-up of 0 means the ring already swung rail to rail at its steady period by the ramp's end.
doc/dco_tuning.png (made by doc/plot_dco.py from these runs) plots f against coarse code at fine 0 and 255 and the
overlap of each code with the next.

Every crossing of supply and temperature (`make dco-crossings`, development run `build/sim/dco-crossings` of the
circuit as committed, schematic): the slowest code 511/255 and the fastest 0/0 in the whole analog top with every
load of ckv (the `dco_top` deck; the divider at N = 10 and 20), each the mean of its last 16 ckv periods, MHz; the
corners' transistors and passives at each supply and temperature. The binding pair: 461.5 at ff, 1.89 V, -40 C and
1057.9 at ss, 1.71 V, -40 C. About 25 minutes on the eight cores, nearly alone.

| transistors, passives | vdd | slowest, -40 / 27 / 125 C | fastest, -40 / 27 / 125 C |
|---|---|---|---|
| ss, high | 1.71 | 191.8 / 198.6 / 207.3 | 1057.9 / 1084.7 / 1116.4 |
| ss, high | 1.89 | 238.2 / 239.6 / 242.2 | 1306.6 / 1301.5 / 1298.5 |
| tt, typical | 1.71 | 264.9 / 268.2 / 275.6 | 1342.8 / 1346.0 / 1364.2 |
| tt, typical | 1.89 | 322.8 / 318.7 / 318.1 | 1625.0 / 1590.1 / 1567.8 |
| ff, low | 1.71 | 384.4 / 374.8 / 356.3 | 1783.8 / 1724.0 / 1622.2 |
| ff, low | 1.89 | 461.5 / 437.5 / 406.1 | 2126.3 / 2000.6 / 1840.9 |

Coarse step over the fine range at each judged pair (`step_fine_ratio_c<k>`, the same runs):

| pairs | tt | ss_cold | ff_hot |
|---|---|---|---|
| carries in 500-1000 MHz | 63: 0.486, 127: 0.508 | 7: 0.471, 15: 0.469, 31: 0.478, 63: 0.483, 127: 0.505 | 255: 0.540 |
| about 812.5 MHz | 107-110: 0.474-0.479 | 34-37: 0.464-0.469 | 189-192: 0.501-0.515 |
| about 500 MHz | 249-252: 0.480-0.486 | 126-129: 0.455-0.505 (128: 0.455, the pair after the cluster's 127 -> 128 carry) | 389-392: 0.515-0.527 |

A carry (coarse one code, the integral 128 fine LSBs back) leaves the frequency at (ratio - 128/255) of the fine
range from where it was: -0.047 to +0.038 of it over the judged pairs, at most ~12 fine LSBs. The carries read
0.02-0.04 above the codes about them. At ss_cold the lowest pair, 128, follows the cluster's own 127 -> 128 carry
(bits 0-6 off, a 60 ns wait), 0.008-0.014 below the cluster's 126 and 129: 0.005 from the row's 0.45.

## Symptom / cause / fix
- Ring at l = 0.3 um ran at 670 MHz with ~60 fF a node. / Gate load and drive of long devices. /
  l = 0.15 um; the flicker benefit of 2x length is given up.
- Whole bank on one node: period rose only 497 -> 2683 ps for 0 -> 2.4 pF (slope 1.9 -> 0.6 ps/fF). /
  The heavy node no longer swings rail to rail. / Bank spread over the ring nodes.
- Cells on all three nodes: carries stepped 1.2-1.6 % (31 -> 32). / n1 carries the fine divider, so a
  cell there moves the period ~30 % less; a carry moved cells between nodes. / Coarse cells on n2 and n3
  only, every bit split evenly.
- Carries 2^j - 1 -> 2^j stepped 1.5-2.2 % against a fine range of 1.2-2.5 % (255 -> 256: 28 ps against
  a local 3.7 ps; overlap -25 / 20 / -77 % at tt / ss_cold / ff_hot). / Each bit's 100 kOhm drain bias
  returned to its ring node, so every bit that was on loaded the ring with 100 kOhm to vss through its
  switch: 15 such loads at 255, 2 at 256 (1.7209 / 1.7228 ns with the coarse bias opened). / Drains
  biased from a divider of each bit's own, fed by its inverted control: vdd/2 when off, no current when
  on; nothing returns to a ring node.
- With the bias returned to an ideal vdd/2 instead, the top carries turned negative (255 -> 256: -3.8 ps
  at tt, -5.4 ps at ff_hot). / The large bits had small gate drivers per switch (bit 8: 256 switches on
  a 1 um nfet, ~150 ps on the gate line): their off gates followed the drains through Cgd, so an off
  large bit held more capacitance and switched less per cell; the shared resistor also loaded bit 0's
  one cell far more than each of bit 8's. / One unit cell, instanced with m=, and a gate driver of 2^j
  unit inverters, so every cell sees the same drive; resistors >= 150 kOhm a cell. Every measured step now
  has the right sign at the three corners (table); 255 -> 256 is still short of its local step (below).
- An instance of a project subcircuit with m=8 gave one cell's admittance (AC test). / ngspice's m= on
  an X line scales only the devices inside that carry an m of their own. / Every device in the unit
  cells carries m=1 (the kit's own subcircuits also need m=; they ignore mult).
- Range with the floorplan's wire (201 fF a node instead of 10 fF) and 1.6 um units: 1518 / 564 MHz at
  ff_hot (ratio 2.7, dev run). / The bank's wire and the ring's own load are fixed, ~40 % of the load at
  code 0, and the ratio needs 3.9 at ff_hot. / 2.7 um units (the switched share of the node grows with
  the unit; a larger MIM also spreads less over the cap corners), a wider ring (n 12/18/18 um against
  6/5/5) and a smaller fine coupling MIM (11.5 um): 1080 MHz at ss_cold, 453 MHz at ff_hot (bench).
- Started with `.ic v(xdco.n1)=0` at ff_hot, coarse 128, fine 128, the ring sat at a non-physical
  operating point (n2 = -2.47 V) and never oscillated. / The forced node let the operating point settle
  where no supply could put it. / Every deck of the bench starts from a supply ramp; start-up is a row.
- After a carry the frequency read ~1 % low for tens of ns. / Drains of bits just turned off start near
  0 V and recover through the bias resistance (tau was 44 ns for bit 8). / Bias resistors shrink with the
  bit (tau ~22 ns for bits 4-8); the bench waits 2.7 tau after a coarse bit turns off.
- Fine code 0 read 0.3 ps (4 LSB) apart before and after a sweep. / Switch charge kicks an off fine
  drain ~0.2 V below vss and it recovered through 100 kOhm (tau 37 ns for f7). / Fine resistors halved
  for each of f5-f7 (tau ~6 ns, no DC: drains and s sit at vss); the bench waits ~3 tau.
- The coarse model (additive bit steps and a quadratic in that sum) left 37 ps of residue at tt and read
  a 0.89 % step at code 6 (overlap 47.8 % there). / The single-bit steps, measured from code 0, hold the
  ring's slowing per fF, so they do not add. / Fit of per-bit weights and one curvature to every
  measured code (residue 6.5 ps at tt from the same waves; overlap minimum 52 %).
- ngspice "Timestep too small, 1.5e-23" at code edges. / Near-equal breakpoints from 17 sources. /
  Edges on whole picoseconds, bit j's edges 10 ps late, `.option minbreak=1e-12`, end off the grid.

- The coarse model's quadratic bow left 6.4 ps of residue on the tt band run (recomputed from the waves of
  `build/sim/dco-tt-oldrow`), and on the first three-node bank 6.1-7.9 ps, where it read the overlap at -9 to
  -38 %. / Over a 5:1 range the ring's bow is no parabola. / A quartic in the sum: 0.30 ps on the same tt waves
  (overlap minimum 53.2 % at code 1 against 51.8 % at code 30), 0.19-0.50 ps on this cell.
- Coarse step 0.12-0.33 of the fine range over the 11 pairs judged at tt (255 -> 256: 0.123; 0.15-0.41 where
  the loop runs at the three corners). / The fine bank hung on n1, which carried no coarse cells: with 5 fF probes
  at tt n1's sensitivity rose from 0.64 to 1.35 ps/fF between codes 0 and 250 while n2's stayed at 0.38 and n3's
  fell to 0.27, so the fine range grew ~2x as the ring slowed and the coarse step did not; and a bit-0 step moved a
  cell onto n2, a carry one onto n3, so the steps alternated. / Three alike stages, every coarse and fine bit
  spread over all three nodes (the fine bank through a sub-node at each): the nodes' sensitivities within 0.3 % of
  each other (0.354-0.356 ps/fF at ff_hot), and the fine range follows the coarse step over the codes.
- On the three-node ring the carries read 15-25 % short of the bit-0 steps at ff_hot (255 -> 256: 3.47 against
  4.44 ps). / One drain resistor a bit (a half) left each bit its own resistance a cell, 160 kOhm for bit 0 to
  1.4 MOhm for bits 4-8, and the cells' switched capacitance differed by up to 1.7 % between bits (per-cell
  weights at 256 + 2^j, ff_hot), which a binary carry adds 255 times. / Each cell carries its own resistor into its
  bit's bias node: carries within ~2-5 % of the neighbouring steps.
- The coarse step over the fine range rose 16 % from code 0 to 255 at tt (0.44 to 0.52) and moved -9 / +11 % from
  tt at ss_cold / ff_hot. / The single 0.42 um fine switch (Ron*C ~4 ps) lost less of its unit on the ring's faster
  edges than the coarse switch (~12 ps); the 1 um fine MIM moves +31 / -25 % over the cap corners against the
  2.7 um unit's +19 / -17 % (AC at 1 GHz). / Three fine switches in series (the coarse switch scaled to the unit)
  and the sub-node's fixed MIM built of eighteen 2.7 um units, so the divider tracks the small unit: the code
  trend ~3 % from 812.5 to 500 MHz, the corners within ~2 %.
- With 190 kOhm cell resistors (l 26 um) the ring did not start at code 0 on 1.50 V at ss_cold (the regulator
  bench's load deck: n3 at 0.62-0.71 V for 55 ns). / 170 off cells a node each lose through their resistor
  (1/R times (C_mim / (C_mim + C_d))^2, ~0.7 mS a node), which takes the stages' small-signal gain near 2 where
  gm is low. / 380 kOhm (l 52 um, ~0.35 mS) and the stages at n 22 / p 44 um: it started on 1.50 V but still sat at
  mid-rail on 1.455 V (the regulator's low limit); see below.
- The alike ring sat at mid-supply for ~10 ns after the ramp at ss_cold, 511/255 (start-up 18.9 ns against the
  20 ns row). / With three equal nodes the ramp excites the common mode alone; the start waits on numerical
  asymmetry. / n1's wire capacitance to vdd (n1 runs over the vdd strap), n2's and n3's to vss: the same load at
  the ring frequency, and the ramp pulls n1 up apart from the others (start-up 4.5 ns there).
- With three 0.42/0.15 um fine switches in series each DCO deck cost 1.27-1.28 x the cell before on the same
  held-code deck side by side, and a clean-clone CI run of it was stopped at 65 minutes of its sign-off, on course
  for well past the 120-minute limit. / 63 fine
  switches and their inner nodes, and 66 kit resistors whose res_xhigh_po body is a voltage-dependent expression. /
  One 0.42/0.45 um switch a unit (the same Ron*C), the dividers, the sub-nodes' resistors and f6's and f7's drain
  resistors in res_high_po (a linear model): 91.9 against 89.1 CPU-s for the cell before on that deck (129/128, tt,
  side by side).
- The ring (n 22 / p 44 um, 380 kOhm cell resistors) sat at mid-rail at code 0 on 1.455 V at ss_cold. / The off
  cells' resistor loss against the stages' small-signal gain near the switching point. / 450 kOhm cell resistors
  (l 62 um) and stages n 23 / p 46 um: it started there (a development run before the circuit was rebuilt). Tried and dropped: 570 kOhm took fmax at ss_cold to 991 MHz
  (below the row); n 26 / p 52 took fmin at ff_hot to 518 MHz (above it); l = 0.18 stages did not start.
- The slowest code ran at 523.9 MHz at ff, 1.89 V, -40 C in the whole top (row `dco_range_low_top`, 500 at most;
  460.8 at ff_hot), so 500-524 MHz had no code there. / At 1.89 V the ring runs faster cold than hot (13.7 % at the
  slowest code): its fast extreme is that crossing, not ff_hot, and from its fastest code at ss, 1.71 V, -40 C to
  its slowest there the bank spanned 2.07 x, where both ends need 2.0 with margin. An off cell holds ~2-3 fF of
  drain, switch and resistor body whatever its MIM (a 3.0 um unit moved code 0/0 at ss_cold -0.9 % and 511/255 at
  ff, 1.89 V, -40 C -16 %; narrowing the ring moved both ends alike, -7 and -8 % at n 21 / p 42). / Coarse unit
  2.9 um (18.7 fF), the fine coupling MIMs 7.87 um so that each coarse step stays half the fine range, the node wire
  147 fF for the wider bank: 461.5 MHz there (`dco_top`), fmax 1058.2 MHz at ss_cold. A first cut with 7.80 um
  coupling read 0.554 at ff_hot's 255 carry (`build/sim/dco-C-v29a`); 7.87 um reads 0.455-0.540 over the corners.
## Open
- The DCO is not yet on `vdd_dco` in the benches. The ring starts at code 0 on 1.455 V at ss_cold (the regulator's
  low limit; first ckv rise at 7.7 ns, the 5 ns ramp from 0), but on its rail it misses the range there: code 0/0
  runs at 664 / 736 / 808 MHz on 1.455 / 1.50 / 1.545 V at ss_cold (1058 on the corner's 1.71 V), 1028 MHz at tt
  and 1332 at ff_hot on 1.50 V (a held-code deck of the DCO with the DCO bench's loads, the codes as DC levels,
  vdd_dco changed; development runs by hand, not kept; the cell before read 756 MHz on 1.50 V at ss_cold this way,
  as the bench's start-up deck had given). The ring on its rail needs about 36 % more speed at ss_cold:
  `dco_range_high_margin`, pending.
- Fine carries step up to 1.8 local LSB (`fine_dnl_lsb` 1.78 / 1.77 / 1.75): each fine part has one drain resistor,
  so a single unit sits on ~108 kOhm and its drain is partly grounded at the ring frequency. No row; a per-unit fine
  resistor (with its body capacitance) or thermometer fine MSBs would cure it.
- Fine gain falls across the fine code (the switched units are not small beside the fixed MIMs on s).
- The coarse drains' re-bias after a bit turns off (tau <= ~22 ns) is a frequency transient the loop rides.
- Fine code 0 reads 0.21 / 0.56 / 0.07 ps apart before and after the fine sweep (`period_repeat_ps`).
- The cell resistors (res_xhigh_po) have no thermal noise in ngspice's `.noise`, so their noise through the off
  cells is not in the phase-noise estimate (not run).
- Power near 1 GHz is 10.7 mW at tt, 14.2 at ff_hot; the specification's power row is at tt.

## Bench cost (CPU)

The 2.9 um unit adds no device or node; its decks were not timed side by side with the 2.7 um cell's. The 2.7 um
cell's decks cost about 1.03 x the cell before it on the same held-code deck side by side (above); the bench
simulates more than before the coarse-step row (the band run 645 ns against 523, the fine run 394 against 263, and
the 500 MHz deck 222 ns). The paragraphs below are of the cell before.

The band run is 523 ns at tt, 411 ns of it waits: 65 ns from power-up and 30-60 ns at each carry of bits 3 to 8,
where the bits that turn off must re-bias their drains. Tried and left out (run `build/sim/dco-tt-a` of commit
ca9ba09, tt, load 9-13, against 3-5 for the bench as it is, `build/sim/dco-tt-bf9058d`): the band codes split into runs that turn off no such bit, all but the first from one warm start with every bit off
(`dco.warm_state` at 0/0, 30 ps step): band decks 195 → 138 CPU-s, the bench 5.0 → 4.1 CPU-min. Every carry
pair then comes from two runs of different histories, and the measured steps moved: `coarse_step_min_ps` 3.22 →
2.60 ps (255 → 256), `band_overlap_min_pct` 52.09 → 51.18, `coarse_model_residue_ps` 6.54 → 6.67,
`ckv_fall_ps` +0.35 %, the rest within 0.1 % or equal. A bit turned on leaves a tail too: at tt, 3 ns after 0/0 →
80/0 the period read 0.31 ps long and fell with tau ~25 ns; 80 reached from 79 after its 30 ns wait read 0.10 ps
long, 128 from 127 after 60 ns 0.49 ps, 128 from 0/0 0.28 ps (against each code held 80-90 ns). With 1.19 ps for
the same step at ff_hot (CI run of 1cae8ad), a shift of -0.6 ps can reach the `dco_coarse_monotonic` row, so the
carry pairs stay in one transient, each after its wait: the waits are the measurement. Sharing the waits with
fine 255 (17 ns after 0/255 and after 128/255) would save ~12 CPU-s a corner and cost a warm run of ~17.
A `.save` of the three probes left the waves byte-identical and the CPU unchanged (16.2 against 18.1 s).
