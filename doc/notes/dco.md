# DCO notes

## What the bench measures (`sulvo/benches/dco.py`)
Two PWL-stepped transients run side by side at the corner:
- bands: fine 0 at coarse 0, 511 and every carry of the binary bank (2^j - 1 and 2^j), and fine 255 at
  coarse 0, 128 and 511;
- fine: a sweep through every carry of the fine code at one band (coarse 150 at tt), and code 0 again
  at the end as a repeat.

Frequency comes from the mid-supply crossings of ring node n3 in each setting's window (ckv's 50 ps
edges, sampled at 12 ps, gave a +-1 ps period-to-period pattern). Computed, not simulated: the period
of the other 493 coarse codes from the single-bit steps (additive in the bits, corrected by a
quadratic in that estimate fitted to every measured code); the fine range between the three measured
bands by linear interpolation against the band's period. Every carry, where the largest steps and the
smallest overlaps fall, is measured on both sides.

## Design
| item | value |
|---|---|
| ring | 3 inverters, l = 0.15 um, n 6/5/5 um, p twice n |
| coarse unit | 1.1 x 1.1 um MIM + nfet_01v8_lvt 0.42/0.15, drain to its node through 100 kOhm |
| coarse placement | bit j = 2^(j-1) cells on n2 and on n3 (bit 0 on n2), none on n1 |
| fine | units of 1 x 1 um MIM + the same switch on sub-node s; s into n1 through 12 x 12 um, s to vss 24.9 x 24.9 um |
| drivers | two inverters a bit (the second 1/2 um for coarse bits 5-8) |
| MOSFETs | 103 (6 ring, 4 buffer, 68 drivers, 25 switches) |

## Measured (schematic, bench `dco`)
| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fmax_mhz (all 0) | 1514.8 | 1064.2 | 1900.7 |
| fmin_mhz (all 1) | 381.7 | 227.4 | 563.3 |
| coarse step 0 -> 1, % | 0.55 | 0.67 | - |
| coarse_step_max_pct (a carry) | 1.65 (255) | 1.53 (31) | 2.19 (255) |
| band_overlap_min_pct | -25.4 (255) | 19.8 (255) | -76.5 (255) |
| fine range at coarse 0 / 511, % | 1.96 / 1.16 | 2.47 / 1.11 | - |
| kt_ps_min / max | 0.051 / 0.118 | 0.093 / 0.191 | 0.029 / 0.080 |
| fine LSB (mean), ppm of f, at band | 60 at 773 MHz | 72 at 595 MHz | 51 at 932 MHz |
| fine_dnl_lsb (against the mean LSB) | 0.83 | 0.83 | 0.80 |
| power, mW, near 1 GHz | 2.49 at 1055 MHz | 1.77 at 999 MHz | 3.21 at 1118 MHz |
| ckv rise / fall, ps; duty % | 68 / 48; 48.7 | 76 / 47; 45.2 | 67 / 53; 49.2 |
| bench wall time | 7.7 min | 11.9 min | 13.7 min |

tt comes from the run before the last bench edits: the same circuit and decks, but fine 255 measured
at five bands, no wait after a fine bit turned off, and the script stopped at the power figure
(numpy 2 has no `trapz`) after both transients; its figures were computed from those waves with the
bench's own functions. ss_cold and ff_hot are runs of the bench as it stands. At tt, 812.5 MHz lies at
coarse 128-130 with fine near mid (coarse 128 spans 823 -> 810 MHz).

## Symptom / cause / fix
- Ring at l = 0.3 um ran at 670 MHz with ~60 fF a node. / Gate load and drive of long devices. /
  l = 0.15 um; the flicker benefit of 2x length is given up.
- Whole bank on one node: period rose only 497 -> 2683 ps for 0 -> 2.4 pF (slope 1.9 -> 0.6 ps/fF). /
  The heavy node no longer swings rail to rail. / Bank spread over the ring nodes.
- One-cell bits weak (bit 0 ~50 % of a big bit's cell) with 300 kOhm to a shared vdd/2 divider. /
  Poly-R end capacitance (~0.7 fF) on a 0.3 fF drain, and the divider's sag. / Each drain biased by
  100 kOhm to its own ring node, whose mean is vdd/2; the divider is gone.
- Cells on all three nodes: carries stepped 1.2-1.6 % (31 -> 32). / Taken to be n1's ~30 % lower
  period per cell (2.7 vs 4.0 ps, n1 carries the fine divider), since a carry moved cells between nodes. /
  Coarse cells on n2 and n3 only, evenly. NOT cured: the carries still step 1.2-1.7 % at tt (below).
- Carries 2^j - 1 -> 2^j step 1.7-7.6 local LSB at tt (255 -> 256: 28.3 ps against a local 3.7 ps),
  with no drift inside the windows and the node mix equal on both sides. / Not found in the time
  given: a carry flips 2^j cells, so a ~3 % per-cell weight difference between bit j and bits below it
  is enough (per-cell steps from code 0 read 3.7 ps for bits 0-1, 4.5 for bits 3-6, 4.1-4.3 for
  bits 7-8, with the ring's non-linear T(C) in them). / Open. Either find the per-bit difference
  (drain bias resistor and its end capacitance per drain, driver, wiring) or widen the fine range to
  cover a 1.7 % step (fine range >= 2.4 %: Cc from 12 to ~15 um a side, fine LSB then ~0.013 %).
- After a carry the frequency read ~1 % low for tens of ns (measured at 3 ns: carries 1.4-1.7 %). /
  Drains of bits just turned off start near 0 V and recover through 100 kOhm (tau to 44 ns for bit 8). /
  Bench waits ~4 tau after any coarse bit turns off. The loop sees the same transient (see below).
- Fine code 0 read 0.3 ps (4 LSB) apart before and after a sweep. / Switch charge kicks an off fine
  drain ~0.2 V below vss; it recovers through 100 kOhm (tau to 37 ns for f7). / Bench waits ~3 tau.
- ngspice "Timestep too small, 1.5e-23" at code edges. / Near-equal breakpoints from 17 sources. /
  Edges on whole picoseconds, bit j's edges 10 ps late, `.option minbreak=1e-12`, end off the grid.
- Bench cost: ~9 ms a time point on one thread here (machine shared), idle drivers costing about as
  much as switching devices. / 150 devices, 60 kit resistors. / ~30 + 17 settings, two transients at once.

## Open
- Rows missed: dco_band_overlap at every corner (carry steps), dco_range_low at ff_hot (563 MHz,
  MIM low shrinks the bank), coarse step <= 1 % at every corner; fmax at ss_cold is 1064, not 1100.
- Bias recovery after a coarse bit or a fine bit turns off (tau 20-40 ns for the top bits) is a
  frequency transient the loop must ride; a 127 <-> 128 fine toggle costs a few LSB for ~2 reference
  cycles. A lower drain resistance (below the 100 kOhm floor) or compensating switches would cure it.
- Fine gain falls ~2:1 across the fine code (the switched 0.6 pF is not small beside the 1.3 pF on s),
  so the DNL against the mean LSB reads ~0.8 at low codes; it is slope, not a step error.
- A minimum MIM varies -24/+28 % over the cap corners against ~+-11 % for the fixed MIMs and none for
  the transistor capacitance: the ratio fmax/fmin shrinks at ff_hot.
