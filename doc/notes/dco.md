# DCO notes

## What the bench measures (`sulvo/benches/dco.py`)
Every deck starts from a 5 ns ramp of both supplies (no `.ic`). Four PWL-stepped transients, two at a time:
- bands: fine 0 at coarse 0, 511 and both sides of every carry of the binary bank (0 to 4, 2^j - 1 and
  2^j), and fine 255 at 0, 128, 511 and at the lower code of each measured pair;
- fine: a sweep through every carry of the fine code at the band `FINE_BAND` nearest 812.5 MHz, code 0 again
  as a repeat, then five coarse codes about that band at fine 0, the lower four also at fine 255;
- `dco_500`: the same five-code cluster about `CODE_500` (bands within 499-510 / 508-523 / 510-519 MHz at tt /
  ss_cold / ff_hot, all four pairs judged in the CI run of 1961ed1; a cluster whose bands miss 500-1000 MHz adds no pair);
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
  `dco_step_half_fine` (0.45-0.55), the count `dco_step_half_fine_checked` (>= 8). Not met (below).

## Design
| item | value |
|---|---|
| ring | 3 inverters, l = 0.15 um; n 12/18/18 um, p twice n (n1's stage smaller: n1 has no coarse cells) |
| coarse unit (`dco_cunit`) | 2.7 x 2.7 um MIM (16.6 fF at tt) + nfet_01v8_lvt 1.1/0.15 (Ron ~0.72 kOhm, Ron*C ~12 ps) + 0.5 fF drain wire |
| coarse bank | bit j = 2^j units, half on n2, half on n3 (bit 0 on n2), one instance a half with m=; gate driver 2^j unit inverters (`dco_inv`, 0.42/0.84 um) |
| off-drain bias | per bit, a divider of two kit poly-R from the bit's inverted control cb to vss (vdd/2 when off, 0 V and no current when on), a drain resistor a half into it; ~108 kOhm for bits 0-4, halved each bit above (bit 8 ~6.5 kOhm): re-bias tau ~22 ns |
| wire | n2, n3: 201 fF (256 cells at 3.54 um pitch, 0.2 fF/um, plus ~100 um between stages); n1: 30 fF |
| fine | units of 1 x 1 um MIM + LVT 0.42/0.15 (`dco_funit`) on s; s into n1 through 11.5 x 11.5 um, s to vss 21 x 21 um; drains to vss, the resistor halved for f5-f7 |
| devices | 103 MOSFETs (6 ring, 4 buffer, 68 drivers, 25 switches), 27 MIM, 44 poly-R (as before: 103, 27, 26) |

## Measured (schematic, bench `dco`, `signoff sim signoff/sulvo.toml dco --corner C --out build/sim/dco-C`)
| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fmax_mhz (all 0) | 1461.6 | 1080.4 | 1776.2 |
| fmin_mhz (all 1) | 313.3 | 194.3 | 453.0 |
| band_overlap_min_pct (code) | 52.1 (30) | 50.5 (30) | 51.5 (30) |
| coarse_step_max_pct (code) | 0.82 (1) | 0.98 (1) | 0.68 (1) |
| measured coarse steps, ps | 2.94-5.70 | 6.79-9.33 | 1.13-3.88 |
| 255 -> 256, ps (local step) | 2.94 (4.92) | 6.79 (8.23) | 1.13 (3.23) |
| coarse_wrong_sign (of 10 measured) | 0 | 0 | 0 |
| fine range at coarse 0 / 128 / 511, % | 1.77 / 1.39 / 1.26 | 2.14 / 1.41 / 1.08 | 1.45 / 1.30 / 1.25 |
| kt_ps_min / max | 0.047 / 0.156 | 0.078 / 0.215 | 0.032 / 0.107 |
| fine band code, f at fine 0 (MHz), fine_lsb_ppm | 100, 819.8, 55.8 | 34, 812.6, 70.4 | 193, 814.5, 50.0 |
| fine_dnl_lsb (against the mean LSB) | 1.05 | 0.83 | 1.49 |
| startup_ns code0 / mid / slowest | 0 / 0.31 / 0 | 0.81 / 0.84 / 0.58 | 0 / 0 / 0 |
| power, mW, near 1 GHz | 7.78 at 974 MHz | 5.37 at 1002 MHz | 10.67 at 988 MHz |
| ckv rise / fall, ps; duty % | 68.6 / 51.2; 49.9 | 77.5 / 48.3; 48.0 | 71.6 / 55.9; 50.1 |
| coarse_model_residue_ps | 6.5 | 10.1 | 5.3 |
| ngspice minutes: bands / fine / start-up (bench wall) | 6.6 / 3.6 / 0.4 (7.1) | 5.4 / 2.5 / 0.4 (5.5) | 8.1 / 5.6 / 0.6 (8.1) |

A start-up of 0 means the ring already swung rail to rail at its steady period by the ramp's end. The
simulated time is 940 ns a corner (bands 576, fine 309, start-up 55) against 982 ns before; the minutes
vary with the machine's load (eight cores shared): an earlier ss_cold run of the same decks took 13 min.
doc/dco_tuning.png (made by doc/plot_dco.py from these runs) plots f against coarse code at fine 0 and
255 and the overlap of each code with the next, for the three corners.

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
  `build/sim/dco-tt-oldrow`), and on the three-node bank of the branch below 6.1-7.9 ps, where it read the overlap
  at -9 to -38 %. / Over a 5:1 range the ring's bow is no parabola. / A quartic in the sum: 0.30 ps on the same
  tt waves (overlap minimum 53.2 % at code 1 against 51.8 % at code 30), 0.2-0.5 ps on the branch's bank.
- Coarse step 0.12-0.33 of the fine range over the 11 pairs judged at tt (255 -> 256: 0.123; run
  `build/sim/dco-tt-oldrow`), against the specification's one half. / The fine bank hangs on n1, which carries no
  coarse cells: with 5 fF probes at tt n1's sensitivity rose from 0.64 to 1.35 ps/fF between codes 0 and 250 while
  n2's stayed at 0.38 and n3's fell to 0.27, so the fine range grows ~2x as the ring slows and the coarse step does
  not; a bit-0 step moves a cell onto n2, a carry one onto n3, so the steps alternate. / Not fixed on this cell:
  the three-node banks that meet it are on the branches `dco-three-node` and `dco-attempt2` (design notes, "Targets not met:
  dco_step_half_fine").
## Open
- Row `dco_step_half_fine` not met: 0.123 / 0.287 / 0.026 at tt / ss_cold / ff_hot (255 -> 256, 115 -> 116,
  423 -> 424; 0.12-0.33 / 0.29-0.45 / 0.03-0.24 over 11 / 12 / 10 pairs, CI run of 1961ed1): attempts 1
  and 2 (the branches `dco-three-node`, `dco-attempt2`) meet it at the three corners but are not merged (design notes).
- Fine carries step 1.7-1.9 local LSB (127 -> 128 at tt: 0.127 ps against ~0.07 ps): f0 is weak (its
  single unit sits on 108 kOhm, ~2 x its reactance at 1 GHz) and each fine bit has one resistor end
  capacitance. No row; a per-unit fine resistor or thermometer fine MSBs would cure it.
- Fine gain falls ~1.5:1 across the fine code at tt (10.4 ps over codes 0-128, 7.0 over 128-255): the
  switched units are not small beside the fixed MIM on s.
- Bit 8 is ~2 cells light against bits 0-7 at the same load (255 -> 256 steps 2.9 ps against a local
  4.9 ps at tt): right sign and the overlap holds there, but the cause is not found.
- The coarse drains' re-bias after a bit turns off (tau ~22 ns) is a frequency transient the loop rides.
- Fine code 0 reads 0.19 / 0.56 / 0.04 ps apart before and after the fine sweep (tt / ss_cold / ff_hot;
  up to ~7 LSB at ss_cold). The sweep opens 65 ns after power-up, ~2.7 tau of the coarse drains'
  re-bias; the cause is not isolated.
- Power near 1 GHz is 10.7 mW at ff_hot (7.8 at tt, where the specification sets power).

## Bench cost (CPU)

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
