# DTC: design notes

## Structure
```
ckdiv_rt ─inv─ s0 ─┬─[1 pair]──e0─┐        ... s4 ─┬─NOR(dc4)+[16 pairs]─e4─┐
                   └──────────────┴TG mux─inv─ s1   └─────────────────────────┴TG mux─inv─ s5 ─pre─ fa driver
                      stage 0 (dc0)                    stage 4 (dc4)                    │
   fa (idle low, timed rise): 7 bits of MIM + nfet_lvt to vss, 2^b units                ▼
   fb (idle high, timed fall): 7 bits of MIM + pfet to vdd, 2^b units    fa ─ fb driver ─ fb ─ inv ─ ckfb
   fb ─ inv ─ pulse (NOR with a 3-inverter delay) ─ lat/lat_b ─ 12 latches: entry inv, TG, inv (q), inv (xb)
```
The schematic instances the drawn cells, by their names and ports: the tap pair `dtc_line_tap` (two
`dtc_line_inv` and the MIM of the node between them; `dtc_line_tap_nand` and `dtc_line_tap_nor` with the
gated heads `dtc_line_nand` and `dtc_line_nor`), the mux switch `dtc_line_tg`, stage 4's mux inverter
`dtc_line_inv_out` and the code-latch bit `dtc_latch_bit_dc` / `dtc_latch_bit_df`; the fine bank, its
drivers and the latch pulse stay flat. Every bench simulates the extraction, which the schematic's cells do
not change, so the unit-cell netlist's failed operating point in the step deck (the problems below: the
schematic simulated with the cells' node order) does not arise.
- Coarse: 31 inverter pairs as binary stages (1, 2, 4, 8, 16 pairs), each bypassed or taken by a TG 2:1 mux.
  A 32:1 tree (124 MOSFETs in TGs, or a decoder for a NAND mux) did not fit the ~250 budget; five 2:1 muxes
  cost 30. Every line node carries the fine unit's MIM, 1.04 µm square against the unit's 1 µm to set the
  tap (R10), and ~1.8 fF of wiring in the layout; the line inverters are 0.84/1.56 µm (two fingers), twice
  the minimum, so the extracted tap comes back to the pre-layout one. Both nodes of a pair are loaded alike, so a pair delays either edge by the same amount and
  the inverting muxes may alternate the edge.
- Chain-end trims: a chain end drives a TG instead of a next inverter; its MIM is enlarged (1.2–1.27 µm;
  1.04 in stage 4, whose NOR input is slower than an inverter) so each stage adds 2^k taps and not 2^k taps
  plus a stage constant (see the problems below).
- Stages 3 and 4 begin with a NAND (dc3) and a NOR (not dc4) in place of the first inverter: bypassed, their
  chain holds its idle level and never toggles. Their 8 and 16 taps would otherwise outlast the rest of the
  path, and the latch, which opens at the end of the path, would switch a mux onto a chain still mid-edge.
  Stages 0–2 finish before the path's end (4 taps against at least 3 muxes, the fine stage and the pulse).
- Fine: a scaled pair. One LSB is one unit on fa and one on fb, so the fine delay, like a tap, is one
  nfet-driven fall plus one pfet-driven rise. Fine range in taps: 1.36–1.51 over the corners as first
  sized; 1.51–2.16 extracted, with the timed drivers at 0.8× beside the stronger line. With the
  whole bank on one node, its delay spread 2.6–3.1× over the corners against the tap's 2.3×.
- Off-switch drains: fa's nfet drains rest at vss and swing up only; fb's pfet drains rest at vdd and swing
  down only. Neither can forward-bias, and no bias resistor is used: a resistor would hold the drain's mean,
  not its rest level, and at 25–50 % duty put the rest level past the rail (R6).
- Register: one pulsed latch a bit, opened for ~0.8 ns (1.1 ns at ss_cold) when fb, the end of the whole
  path after the mux tree and the fine bank, returns idle, so no node of the line is mid-edge when a select
  or switch moves. Edge-equivalent to a flop on ckfb's fall. All twelve latches are alike: x feeds only q,
  the muxes and switches take q and xb = not q, and x is held from xb through ~100 kΩ of poly-R, which
  the TG overrides 20:1 and which lets the x–q–xb loop regenerate a half-written x. A static latch in its
  place (feedback TG from q, no entry inverter) was 21 % cheaper a time point but widened the aperture at
  ff_hot (see the problems below), and was taken out.

## Timing of the code update
The latch opens when fb returns idle, ~0.25 ns after ckfb's fall, and stays open 0.6 ns (ff_hot), 0.8 ns (tt),
1.1 ns (ss_cold). fb's return through the bank is slower than its timed fall, by ~0.2 ns at df = 0 and up to
~1 ns at df = 127 (ss_cold), so in lock (ckfb's rise on ckref's) the latch closes H + 1.7 to H + 2.7 ns after
ckref at ss_cold (H = ckdiv_rt's high time, 2–6 ns). The logic changes the code on the reference's fall
plus its clock-to-output delay (0.6 ns in the loop deck). Closing before the reference's fall, worst code
(bench `dtc_step`):

| corner | H = 2 ns | H = 6 ns | H = 6 ns, latch on e4 (before) |
|---|---|---|---|
| tt | 6.32 ns | 2.28 ns | 1.34 ns |
| ss_cold | 5.35 ns | 1.30 ns | −0.25 ns |
| ff_hot | 6.81 ns | 2.77 ns | not run |

In lock the feedback edge sits within τ_dz (≤ 0.6 ns) of the reference, so the code arrives ≥ 1.3 ns after
the closing at every corner. The pipeline is that of a register on ckfb's fall: the new code reaches the
next-but-one feedback edge.

Aperture: a change 0.05–0.12 of the open time before lat's falling mid-level (50–130 ps at ss_cold) can
split the bits for one edge (seen at tt and ss_cold: one bit kept its old value, df6 at tt and dc0 at
ss_cold, the rise 77–130 ps off both codes); the TGs shut before lat reaches mid-rail. A change 0.3 of the
open time or more before the closing, or 0.1 after it, is taken whole or not at all. Only a code change
out of lock can land there.

## Device count
| part | MOSFETs | MIM | poly-R |
|---|---|---|---|
| input inverter, 31 pairs (stages 3 and 4 headed by a NAND and a NOR) | 130 | 63 | |
| 5 muxes (TG pair + inverter), their output MIMs | 30 | 4 | |
| fine pre-driver, drivers, output | 8 | | |
| fine switches and MIMs (7 bits a node, m-copies) | 14 | 14 | |
| latch pulse | 14 | 2 | |
| 12 latches: entry inverter, TG, q, xb, poly-R hold | 96 | | 12 |
| total | 292 | 83 | 12 |

The counts are those of the flat netlist as committed. A kit poly-R is two
voltage-dependent resistors and an internal node, evaluated at every time point: in the dtc bench's deck
(6 codes, tt, two runs side by side on the same load) the twelve idle holds cost 19 % of the run (67.2 s
against 54.3 s with them as plain resistors), so the latch is where a cheaper deck lies; the static latch
tried here removed them (14.1 against 17.9 ms a time point) and failed the whole step sweep at ff_hot.

## Bench
`sulvo/benches/dtc.py`: ckdiv_rt from a 50 MHz PULSE (10 ns high, 50 ps edges) through an inverter; codes from
PWL sources through inverters, changed 5 ns after each ckdiv_rt rise (the latch is shut then); ckfb loaded
with one bbpd and one dzd. 24 codes in one 500 ns transient. Figures from a least-squares fit
delay = t0 + dc·tap + df·lsb over all codes; `inl_pct` is the worst residual over the measured span
(lowest to highest delay). Step control: trtol = 0.2 with 400 ps maximum step; against a 5 ps fixed-step
run the delays agreed within 0.3–4.5 ps, mostly as a gain, at ~4× less time. Run time at tt: 7.6 min
with the machine's load near 10, 5.3 min at lower load.

CPU of the code-delay deck (`dtc.delays`, shared by the dtc, loop, model and spur benches, ~130 CPU-min a
sign-off run). At tt a 20 ns period takes ~690 time points: ~250 in the timed rise, ~255 in the fall and the
code load, ~100 on ckref's rise, ~45 on the code change and ckref's fall, the rest idle. The deck saves only the
three waves the bench reads (`.save`): the same points and values, bit for bit, 0.7 % less CPU (318.8 against
321.1 s, the two run side by side at tt; the drawn DTC's deck too gives its record's waves bit for bit): no real
cut. Trials on the clean-clone CI run of 1497f5f's decks (tt, one deck changed at a time, the record's deck
rerun beside it reproduced its delays exactly):

| change | time points | delays against the record | dtc figures | spur model (tt tables) |
|---|---|---|---|---|
| maximum step 401 ps for 400 (no cut: the step control's own spread) | 0 % | −0.16…+0.34 ps | INL −0.76 % | worst spur −0.46 dB, with measured weights +1.4 dB, table −0.14…+0.26 ps |
| trtol 7 from 9 ns after each rise to 1 ns before the next | −40 % | −0.29…+0.22 ps | INL −1.3 % | not run |
| trtol 7 from 9 ns after each rise to ckfb's fall | −23 % | −0.04…+0.30 ps | INL −0.08 % | not run |
| trtol 1 from 9 ns after each rise to 1 ns before the next | −24 % (CPU 238 against 312 s, each beside another trial) | −0.09…+0.02 ps | all within 0.05 % | worst spur +2.2 dB (tap channel), with measured weights +0.25 dB, table −0.15…+0.29 ps |
| the same at ss_cold | −24 % | −0.43…+2.03 ps ((16, 64) after (31, 127), whose code loads ~18.4 ns after the rise) | INL −0.26 %, LSB +0.08 % | not run |

A 1 ps change of the idle step moves single codes by up to 0.34 ps and the spur model's figures by up to 1.4 dB,
so code delays hold no better than ~0.3 ps against any change of the step sequence: a cut held to 0.05 ps (or
0.5 dB of spur) must leave the transient as it is. The trtol-1 windows (stops in `.control`, the ngspice pause
lines taken out of the log check) missed that bound, and at ss_cold the latest code load, which ends inside the
window, moved the next code by 2 ps: they are not used. Spur model: the spur bench's figures from the model code
of this tree on the record's window and fine gain, the record's tables against the changed ones.

Spur bench CPU (the CI run of 28b2bd3 as the record: 1061 s of ngspice at tt). Tried and not used: the taps deck
waiting for the fine deck and taking the reach from that deck's (31, 127) and (0, 127), without the two-code reach
deck. The reach is the same integer from either deck in all eight of the record's runs (DCO period over the tap
7.58–16.39 taps, never within 0.2 of a step); this tree's run of it at tt (`signoff sim ... spur --corner tt
--samples 0`, two decks at a time) gave the record's points in every deck, bit for bit, and its figures, in 805 s
of CPU at a load of ~7 against the same decks' 1024 s in the record at ~16. It saves the reach deck, 36.5 s at tt
(3.4 %) and 25–54 s a run elsewhere, but the bench's blocks then take fine + taps in turn (~30 min at CI's load
against ~19), and the spur runs are the last to finish in CI (the samples started 12:33–12:44 and ended 12:48–12:52
in the record): the longer chain would cost more minutes at the end than 275 CPU-s over the eight runs save. Cuts
inside a deck cannot hold the spur figures to 0.3 dB: the bench's model replayed on the record's tables moves its
worst spur 0.9 dB (k4 11.6 dB) with 1 fs RMS of seeded jitter on the delays, and k1 1.7 dB with the BBPD zero moved
0.05 ps, while the same code measured in two decks of one run differs by up to 0.2 ps at tt and its samples (6.4 ps
at ss_cold). Only what leaves every deck's points as they are (a whole deck, the points after the last one read,
the waves stored) can go without moving a figure.

`sulvo/benches/dtc_step.py`: the largest code steps and their timing. ckdiv_rt comes from the retime flop,
fed ckdiv and one ckv pulse at each ckdiv edge (ckv held low between), at high times of 2 ns (2 periods at
1000 MHz) and 6 ns (3 periods at 500 MHz), in two transients run side by side; codes from PWL sources
through inverters; ckfb loaded with one bbpd and one dzd. Each ckdiv_rt period must hold one full ckfb
rise and one fall between vdd/4 and 3vdd/4 (a move past one level that turns back is a runt); each rise
must match, within 5 ps, the static delay of the code the latch held at its closing (lat, read inside the
DTC at mid-rail). A change inside the aperture (−0.2 to +0.06 of the open time about the closing) may
go to either edge and is counted apart (`aperture_mixes`).

Two sweeps. CI's (the bench as listed): one transient per high time, 40 changes each (80 in all, the
coverage row's bound): (0,0)↔(31,127) in turn, the change 1 ns later each period over the whole 20 ns
cycle (0.5 ns apart between the two high times), again 0.5 ns between those over the cycle's second half,
where the logic's change lands in lock (reference fall + 0.6 ns, 10.6–18 ns after the ckv edge over codes
and corners), then (0,0)↔(0,127) and (15,0)↔(16,0) with the falling edge in the line, in the latch and
idle. The whole sweep (`make dtc-step-full`, `DTC_STEP_SWEEP=full`): the first pass above without the
second-half points, then a second pass placed from its delays and latch times: every step at the loop's
time (reference fall = ckdiv_rt's rise + the old code's delay + 10 ns, plus 0.6 ns), then (0,0)↔(31,127)
at 0.5, 0.3, 0.12 and 0.06 of the open time before the closing and 0.1 after it. Both judge every row
the same way; the whole sweep alone probes the aperture on purpose.

## Results (bench `dtc`, extracted netlist)
`signoff sim` of bench `dtc` on build/layout/dtc_extracted.spice at each corner. Before: the first draw
(line inverters 0.42/0.78, xp_fa 27.5 µm, xn_fb 9.6 µm; ff_hot from a 6-code deck of the same bench
where marked *). After: line 2×, fine drivers 0.8×, the stage 3/4 heads as drawn now.

| figure | tt before / after | ss_cold before / after | ff_hot before / after | target |
|---|---|---|---|---|
| range_ns | 5.030 / 3.496 | 8.112 / 5.461 | 3.447* / 2.477 | ≥ 2.4 at ff_hot |
| tap_ps | 157.1 / 106.5 | 254.0 / 164.7 | 108.2* / 76.28 | |
| fine_lsb_ps | 1.217 / 1.559 | 3.129 / 2.845 | 0.723* / 0.916 | ≤ 2 |
| fine_range_taps | 0.979 / 1.838 | 1.096 / 2.161 | 0.848* / 1.509 | ≥ 1.4 |
| inl_ps | 22.0 / 22.0 | 1844 / 33.0 | not run / 15.5 | |
| inl_pct | 0.438 / 0.629 | 22.7 / 0.605 | not run / 0.627 | ≤ 0.3 |
| t0_ns | 1.331 / 1.079 | 1.959 / 1.566 | 0.993* / 0.816 | |
| delay at (31,127), ns | 6.36 / 4.58 | 10.07 / 7.03 | 4.44* / 3.29 | ≤ 7.8 at ss_cold |

The INL is coarse: stage 3 is 30–45 ps (0.3–0.4 tap) long at every corner, stage 4 10–30 ps; stages
0–2 are within ±4 ps and the fine residuals within −9…+2 ps (the bow at df = 63–64, as in the schematic).
The NAND head is 0.67 of the line's strength both ways: a wider s3 nfet pair needs the row's room past
the first tap (see the problems below). The (31,127) delay at ss_cold is back under the schematic's 7.3 ns, and
its latch timing with it: the codes after long ones come out right again.

## Results (bench `dtc`, same netlist at each corner)
Schematic as sized before the layout (line inverters 0.42/0.78 µm, xp_fa 27.5 µm, xn_fb 9.6 µm), `signoff
sim` of bench `dtc` at each corner, for the static-latch trial of that round; in
brackets the flat netlist as committed (latches with entry inverter and poly-R hold), from the same
bench in its runs before this round; tt and ff_hot rerun this round on the unit-cell version of it (tt: 3.667 ns, 113.1 ps, 1.262 ps, 1.431 taps, 0.143 %; ff_hot: 2.441 ns,
75.50 ps, 0.804 ps, 1.359 taps, 0.155 %), the flat netlist's figures within 0.1 ps.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| range_ns | 3.667 (3.667) | 6.094 (6.093) | 2.442 (2.442) | ≥ 2.4 at ff_hot (row ≥ 2.0) |
| tap_ps | 113.1 (113.1) | 187.5 (187.4) | 75.52 (75.51) | |
| fine_lsb_ps | 1.261 (1.263) | 2.196 (2.186) | 0.804 (0.804) | ≤ 2 |
| fine_range_taps | 1.432 (1.431) | 1.515 (1.511) | 1.358 (1.356) | ≥ 1.3 |
| inl_ps | 5.89 (5.26) | 19.3 (19.3) | 3.65 (3.89) | |
| inl_pct | 0.161 (0.143) | 0.316 (0.317) | 0.149 (0.159) | ≤ 0.3 |
| t0_ns | 0.815 (0.816) | 1.201 (1.203) | 0.611 (0.611) | |
| power_mw | 0.107 (0.108) | 0.106 (0.108) | 0.132 (0.135) | < 1 |
| bench minutes | 4.4 | 4.4 | 3.2 | |

The bench minutes are wall time with the machine's load at 9–11 (tt and ss_cold side by side); the
netlist before took 7.6 min at tt at a load near 10.

Not met at ss_cold: LSB 2.20 ps and INL 0.32 %. The tap is 2.5× slower there than at ff_hot and the fine
LSB 2.7× slower, so a tap long enough for 2.4 ns at ff_hot and a fine range ≥ 1.3 taps at ff_hot
(LSB ≥ 1.3 · 75.5 / 127 = 0.77 ps) leave ≥ 0.77 · 2.73 = 2.1 ps an LSB at ss_cold: the LSB row needs the
fine bank to track the tap within 2.59:1 over the corners. The INL there is half coarse (chain-end trims
set at tt leave each lower stage 4–10 ps long) and half fine bow (−13 to +5 ps: the fine delay grows
faster than linearly with load). Next steps: a dummy inverter gate at each chain end in place of the MIM
trim (+8 MOSFETs), so the ends load like inner taps at every corner; a fixed load on fa/fb to straighten
the fine curve and bring its corner spread to the tap's.

## Results (bench `dtc_step`)
Schematic, `signoff sim` of bench `dtc_step` (CI's one-pass sweep) at each corner, for the static-latch
trial (tt rerun after lat was read as full swings: its first run stopped on a lat stall, see the problems
below). In brackets the whole sweep with the committed latches (flat netlist, runs before this round).
CI's sweep on the committed flat netlist, ss_cold only: that run (`signoff sim`, ~9 min at a load of
~12) stopped on a lat runt in period 21 under the trial's full-swing reading of lat (lat past vdd/4 and
back while closed, as the pins moved: cause not traced); its waves judged again with lat read at mid-rail,
as the bench now does: 0 extra, missing and runt edges, worst delay 1.27 ps, 2 probes, 0 mixes, fall
shift 2.78 ps, margin 1.33 ns, latch open 1.13 ns, 80 changes, 63 steps loaded. tt and ff_hot not run.

Step control of the two code-step transients: trtol = 0.6 (the code-delay deck keeps 0.2, since its delays
are the loop's and the model's table). Each rise is judged against the static delay of its code in the same
transient and the latch against the reference in ns, so a common gain error drops out. At ss_cold, the corner
nearest the margin row, `signoff sim signoff/sulvo.toml dtc --samples 0 --corner ss_cold` (extracted DTC,
schematic retime flop and detectors, as the clean-clone CI run of 1497f5f), against that run: time points
35 578 / 41 112 → 23 569 / 26 957 (fast / slow, −34 %); ngspice CPU 776 / 894 s → 376 / 437 s, while the
unchanged code-delay deck took 322 s against 413 s (a lighter load), so −37 % at equal load. Figures: 0 extra,
missing and runt edges (0); worst delay 1.65 ps (1.78); 2 probes, 1 mix (2, 1); fall shift 4.86 ps (3.64,
no row); margin 1.025 ns (1.023); latch open 1.277 ns (1.273); 80 changes, 63 steps loaded (80, 63). The
static rises came out 1.1 ps (code 0) to 11.3 ps (top code) longer and the latch's closing 1–11 ps later. tt and
ff_hot were not rerun.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| extra_edges, missing_edges, runts | 0, 0, 0 (0, 0, 0) | 0, 0, 0 (0, 0, 0) | 0, 0, 0 (0, 0, 0) |
| worst_delay_mismatch_ps (change outside the aperture) | 1.18 (1.04) | 1.07 (1.17) | 0.68 (0.38) |
| aperture_probes, aperture_mixes | 1, 1 (5, 2) | 2, 0 (5, 2) | 0, 0 (4, 0) |
| worst_fall_shift_ps | 1.63 (1.13) | 2.89 (2.78) | 0.64 (0.50) |
| margin_ns | 2.30 (2.28) | 1.32 (1.30) | 2.80 (2.77) |
| latch_width_ns | 0.78 (0.80) | 1.09 (1.14) | 0.57 (0.61) |
| code_changes, steps_loaded | 80, 68 (84, 76) | 80, 63 (84, 75) | 80, 73 (84, 78) |
| bench minutes, wall (CPU of the longer transient) | 7.5 (~7) | 12.9 (~10.5) | 10.1 (~8) |

Bench minutes are wall time with the machine's load at 7 (tt) to 11–22 from other work, so they compare
only at one load: at ss_cold, load 4–7, CI's sweep took 4.4 min (a rerun, same figures) and the whole
sweep 6.8 min, both on the static-latch trial; the whole sweep before took 12.7 min at ss_cold and 12.9 at tt
with the load at 4. CI's sweep has 43 periods a transient against the whole sweep's 54, and the netlist
21 % less time a point. What is
left is edges: a (0,0) period still takes ~640 time points (the retime flop, the detectors on ckref's two
edges, the latch pulse), a (31,127) period 940–1190.

The whole sweep (`make dtc-step-full`) on the static-latch trial. ss_cold (6.8 min wall at a load of
4–7): 0 extra, missing and runt edges; worst delay 1.19 ps; 5 aperture probes, 0 mixes; fall shift
2.80 ps; margin 1.32 ns; latch open 1.12 ns; 84 changes. tt: 0, 0, 0; 1.11 ps; 5 probes, 1 mix; 1.58 ps;
2.30 ns; 0.79 ns; 84. ff_hot: failed, worst delay 50.2 ps (row ≤ 5): a (31,127) → (0,0) change 0.3 of
the open time (178 ps) before the closing left df6 at 1 for one edge (0.6628 ns against 0.6126), and
ckfb's fall moved 190 ps; 4 probes, 2 mixes; margin 2.80 ns. The whole sweep was not run on the
committed netlist this round; its runs before (flat netlist) are in brackets above.

The netlist before, latch on e4: no extra, missing or runt edge at tt or ss_cold either; margin_ns 1.34
(tt) and −0.25 (ss_cold); ckfb's fall moved up to 451 ps at ss_cold when a code loaded; a change 15 ps
before the closing gave a rise 160 ps off both codes at tt.

## Layout
Drawn by `layout/dtc.py` (Python writing Magic commands; `make layout`), from the kit's devices: MOSFETs as
the kit's generator draws them (vertical poly, terminals on metal1), MIMs painted (Magic's generator stops at
2 µm; capm.1 allows 1 µm), the hold resistors by Magic's own res_xhigh_po generator. Cells: the tap pair with
its inner node's MIM (`dtc_line_tap`, 29×; `dtc_line_tap_nand` and `dtc_line_tap_nor` at the heads of stages 3
and 4), the line inverter (`dtc_line_inv`), the mux TG (`dtc_line_tg`), the fine unit (`dtc_fine_unit_a`/`_b`, 127× each), the code latch bit
(`dtc_latch_bit_dc`/`_df`), the hold resistor. `layout/extract.py` writes the netlist that every bench
simulates: Magic's C-only flat extraction with parallel devices merged (m and mult).
```
 ┌──────────────── line (66.6 × 37.5) ─────────┬──── fine stage (49.6 × 71) ────────┐
 │ 10 rows, stage 0 at the top, stage 4 at the │ fb bank: 8 rows × 16 units, pfet  │
 │ bottom beside the channel; muxes in one     │ driver row: pre, fa, fb, out,     │
 │ column; tap MIMs over their own nodes,      │   latch pulse, lat_b driver        │
 │ vss on their met4 top plates                │ fa bank: 8 rows × 16 units, nfet_lvt│
 ├── channel: one met1 track a net, met2 stubs (dc/df q and xb, s5, lat, lat_b) ───┤
 │ latch row (104.8 × 26): 12 bits at one 8.2 µm pitch, hold resistors above        │
 └──────────────────────────────────────────────────────────────────────────────────┘
```
- The tap MIMs have vss on the met4 top plate and the node on the met3 bottom plate (the schematic lists
  them vss first); the fine MIMs have fa/fb on top, each bit's switched node on one met3 plate a row.
- Fine bank: each bit's rows adjacent and a vss met3 shield between rows; the plates' sidewall coupling
  made a bit's weight depend on whether its neighbour floats (below).
- Supplies: vss and vdd as met2 stripes at both edges of each block, joined through the channel on the left
  and by a met1 bridge between the line and the fine stage; every unit and row carries its taps.
- Ports on metal in the top cell, in the schematic's order; `lat` labelled too (the step bench probes it).

## Problems met
| symptom | cause | fix |
|---|---|---|
| bench delays 12 % long at 100 ps maximum step | edges inside the line taken in one or two steps | trtol = 0.2 (LTE sets the edge steps), 400 ps maximum step for idle |
| 46-code bench ran 11 min at tt | every code costs one 20 ns period at ~20 ms a time point (288 + 80 load MOSFETs) | 24 codes: every coarse carry from all-ones, the fine carries at 32/63/64, mixed codes |
| coarse INL ±17 ps, sawtooth on dc[2:0] | each stage added 2^k taps − 6.5 ps: a chain end lacks the next inverter's gate load | chain-end MIM enlarged, tuned at tt: 1.2 µm (1.26 in stage 2; 1.07 in stage 4, whose end also drives the pulse inverter) |
| fine range 1.8 taps, LSB 1.5 ps at tt | fine drivers too weak | fa pfet 27.5 µm, fb nfet 9.6 µm |
| ss_cold: df6 1 → 0 not taken, later codes off by 64 LSBs, INL 168 ps | x of df6 carried 64 pfet switch gates (~45 fF): the TG charged it to 0.8 V in the 1.1 ns pulse against the keeper, which then won | df switches driven from q and an inverter of q; df x left dynamic, no keeper |
| ff_hot range 2.34 ns (< 2.4) with tap 72.6 ps | taps 2.4× faster at ff_hot than at ss_cold | line pfet 0.78 µm (gave only +0.4 % at ff_hot), line MIM 1.04 µm |
| pfet_01v8_lvt switch: "could not find a valid modelname" | that model starts at l = 0.35 µm | fb switches are pfet_01v8 at l = 0.15 |
| ss_cold at 500 MHz: latch closed 0.25 ns after the reference's fall; the logic's code, 0.6 ns after that fall, came 0.35 ns after the closing, less than the lock window | the latch opened when e4 returned idle; with dc4 = 0 the unused 16-tap chain ends 16 taps (3 ns) after ckfb's fall | latch pulse from fb, the end of the whole path; stages 3 and 4 held idle while bypassed by a NAND/NOR head (+4 MOSFETs): margin 1.30 ns at ss_cold |
| a change 15–85 ps before the closing gave a rise 160 ps off both codes (dc bits old, df bits new) | the dc latches' keeper fought the TG and took its bit ~0.1 ns later than the dynamic df latches | twelve alike latches: x feeds only q, the muxes take q and xb |
| with every x dynamic, a change ~55 ps before the closing left all bits half-written: rise 998 ps against 818 and 4485 ps | nothing regenerates x once the TG shuts | x held from xb through ~100 kΩ of poly-R (no MOSFET): bits resolve; one bit still splits off in a window of a few tens of ps |
| INL 0.28 % at tt with the NAND/NOR heads: stage 3 6 ps short, stage 4 12 ps long | the NAND's series nfets are faster and the NOR's series pfets slower than a line inverter | chain ends e3 1.2 → 1.27 µm, e4 1.2 → 1.04 µm: INL 0.14 % at tt |
| ckfb's fall moved up to 451 ps under a code load at ss_cold | the e4-timed latch opened with the fall still in the fine bank | gone with the latch on fb: 2.8 ps |
| step bench called a change 14 ps before lat's mid-level fall a mix, one 54 ps before it clean | the TGs shut before lat reaches mid-rail: the aperture lies ahead of the crossing | aperture taken as −0.2 to +0.06 of the open time about the crossing; probes placed in shares of it |
| retime flop under a running 1 GHz ckv: 2× the run time (153 s against 80 s for 6 periods) | 40 ckv edges a period set the time steps | one ckv pulse at each ckdiv edge, held low between (only the flop's qb floats, for ≤ 18 ns) |
| fine bank as a unit subcircuit instanced with m = 2^b: delays 4 % short at (31,127) (4307 against 4483 ps, tt) and 21 ps short at (0,0) | ngspice here takes no `m` on a subcircuit instance (the expanded MIMs kept one unit), so the bank was 7 units | `units` parameter sets `m` and `mult` on the devices inside the cell: delays within 0.8 ps of the flat netlist |
| dtc bench deck 19 % slower with the twelve latch holds as kit poly-R than as plain resistors (67.2 s against 54.3 s, 6 codes, tt, side by side) | a kit poly-R is two voltage-dependent resistors and an internal node, evaluated at every time point, though idle between code loads | tried: a static latch, a minimum feedback TG from q clocked off during the write in place of the poly-R, the entry inverter out (8 MOSFETs a bit still): 21 % less time a point; taken out, next row |
| static-latch trial, whole step sweep at ff_hot: a change 178 ps (0.3 of the open time) before the closing kept df6's old 1 for one edge, 50.2 ps off (row ≤ 5 ps); the resistor-held latch takes such a change whole | the feedback closes from q, two inverters after x, and df6's xb drives 64 switch gates: at the closing q still held the old bit and, at full strength, wrote it back into x; the 100 kΩ hold moved x too slowly to do that | latch back to entry inverter, TG, q, xb and poly-R hold; a cheaper hold needs a feedback from a lightly loaded node or a weak one (a long-l feedback TG adds ~40 fF to lat), not built |
| static-latch trial, step bench: 2 latch openings in one period (fast run, period 8, tt) | lat's rise stalled at mid-rail for ~30 ps as all twelve pins fell while it opened: with the entry inverters gone the pins drive the TGs, whose channels turning on draw charge from lat | the opening's instant is no design figure (an edge takes the code held at the closing); with the trial taken out, lat is read at mid-rail again |
| dtc_step 13 min alone at tt, 27–30 min a corner in CI beside the other benches | two transients a high time, the second placed from the first's delays and latch times: 54 periods a run, ~640–1190 time points each | CI runs one pass of 43 periods a run (80 changes, every row kept with its bound) (on the static-latch trial, 21 % cheaper a point: 4.4 min at ss_cold at a load of 4–7, whole sweep 6.8; 7.5 at tt at 7); the whole sweep is `make dtc-step-full` |
| unit-cell netlist, step bench at ss_cold: "Transient op failed, timestep too small" after gmin and source stepping (fast run); the dtc bench ran at tt and ff_hot | the operating point of the whole step deck (retime, DTC, detectors, every latch node floating high or low) did not converge with the cells' node order; the flat netlist converges | flat netlist kept; the unit cells wait for a step deck that sets the latches' start state |
| tt mismatch, seeds 1–5 (spur bench): each binary stage 2^k taps off by −28 … +29 ps (≤ 2.5 ps without mismatch), coarse INL 14–34 ps; fractional spur −19.5 … −30.0 dBc, gain error 1.0–3.2 % ([model note](model.md)) | random mismatch; the miss does not grow with the stage's length (spread 6–13 ps at every stage), which points at each stage's TG mux and chain end rather than its pairs (not split by simulation) | open: the circuit is not changed in this round; the logic's LMS calibrates the gain and the fine-per-tap ratio, no stage |
| ss_cold (spur bench): coarse INL 13.0 ps (7 → 8 is 19.5 ps short of a tap), fine INL 16.4 ps (bit weights 0.52, 1.21, 2.56, 5.37, 11.53, 25.31, 58.05 LSB: they sum to 105 of code 127's 127); spur −26.5 dBc at N = 16 + 1/64 | the chain-end trims were tuned at tt (the spur follows the coarse INL: with the taps on their line it reads −36 dBc in the model); the fine delay is not additive in its bits | open, as above |
| extracted line, first draw: taps 1.34–1.43× the schematic's (157 ps at tt), fine range 0.85–1.10 taps, (31,127) 10.07 ns at ss_cold with INL 1.8 ns (codes after long ones wrong) | each line node carries ~1.8 fF of wiring beside its ~3 fF MIM; the fine stage's load grew far less, and at ss_cold the path outlasted the latch's timing | line inverters 2× (two fingers of 0.42/0.78 µm, every cell of the line), fine drivers 0.8× (xp_fa 22 µm, xn_fb 7.68 µm): tap 76.3 ps and fine range 1.51 taps at ff_hot, (31,127) 7.03 ns at ss_cold |
| with the line at 2×, stages 3 and 4 each ~0.5 tap long (+38 ps at ff_hot; INL 0.82 % at ff_hot, 0.70 % at ss_cold) | the NAND and NOR heads kept 0.5–0.67 of the new line strength: a taller nfet moves its gate pad off the pfet's (licon.14), a taller pfet's drain strap meets the n-tap | the static series device made wide out to the left of the first tap (NAND dc3_q nfet 1.68 µm, NOR dc4_xb pfet 6.3 µm, at no load on the line) and the NOR pull-down 0.84 µm: INL 0.63 % at ff_hot, 0.60 % at ss_cold; stage 3 still 30–45 ps long: its s3 nfet pair needs four fingers each, past the first tap (open) |

### Layout problems met
| symptom | cause | fix |
|---|---|---|
| every via2 flagged (530 in the line alone) | Magic's via2.4a wants met2 0.085 µm past the cut one way; the stack's pads gave 0.06 | met2 pad 0.045 past the painted via2 (each block had found it; one form kept) |
| hold resistors extracted as res_generic_po, LVS failed | Magic drops the poly resistor's URPM layer (79/20) on a second CIF pass in a session (a GDS write or a DRC) | the GDS is written before the DRC pass |
| fine bank, bits interleaved by row: INL 3.2 LSB, DNL 1.5 LSB (extracted C, code by code, off plates floating) | plate-to-plate sidewall coupling, ~2 fF a row pair, made a bit's weight depend on whether its neighbour floats | each bit's rows together and a vss met3 shield between rows: INL 0.25 LSB (the common centroid given up costs ~0.05 LSB at 1 %/100 µm) |
| lat and lat_b trunks 27 fF each against the schematic's 10 fF, fed from the far end | twelve TG gates and 110 µm of met3 | fed from the right end, under their drivers in the fine stage |
| LVS: ports ckdiv_rt and vss shorted | the line's input is on met1 (its left met2 stripe is vss); the top labelled it on met2 | port label on met1 |
| met2.2 in the channel | one net's rising and falling stubs 0.26 µm apart left a notch at the track | the notch filled at the track |
| 893 device instances in the extraction: the DTC deck ran 1.6× the schematic's time (108 s against 66 s, 3 periods, ff_hot) | 254 unit switches and MIMs, each line inverter's two fingers, drawn as separate devices | `layout/extract.py` merges parallel devices (m, mult; drain and source either way, junctions averaged): 387 instances, 1.1× the schematic's time, delays within 0.06 ps of the unmerged netlist |
| the drawn DTC's rows failed in its own configuration, "retime, bbpd, dzd has no layout yet; met on the schematic" (clean-clone CI run of 9fd50bf) | the configuration listed the DTC's driver and loads as cells without layouts, so its bench did not run on drawn cells alone | the configuration holds the DTC alone; the bench (`--drawn`) includes the retime flop and the detectors from their schematics as the fixture: rows passed (development run of f0ed70a) |

## Schematic to extraction, row by row

What moved when the DTC was drawn: each row of the benches that hold it, on its schematic (earlier clean-clone CI
runs) and on its extraction (the other blocks schematic; clean-clone CI run of 151f0fa):

| row | schematic DTC (earlier CI runs, README before) | extracted DTC, tt / ss_cold / ff_hot | view, bench |
|---|---|---|---|
| `fractional_spur` | −37.7 / −36.3 / −42.2 dBc | -42.6 / -38.8 / -42.1 dBc | model, `spur` |
| `fractional_spur_mismatch` | −32.0, −40.9, −38.4, −38.6, −32.9 dBc (missed) | −42.2, −46.0, −37.7, −32.1, −39.8 dBc (seeds 1–5): seed 4 misses, on the pending list | model, `spur`, 5 samples at tt |
| `dtc_gain_error` (and `_mismatch`) | 0.12 / 0.15 / 0.17 %; samples 0.04–0.26 % | 0.21 / 0.09 / 0.13 %; samples 0.005, 0.078, 0.096, 0.280, 0.165 % | model, `spur` |
| own code-step rows | 1.20 / 1.27 / 0.65 ps; margin 2.31 / 1.33 / 2.80 ns | 0 extra, missing or runt edges; 1.26 / 1.78 / 0.61 ps; margin 2.067 / 1.023 / 2.586 ns; 80 changes | extracted, `dtc` (code steps) |
| own `dcc_divided_*`, `dcc_return_duty` | 48.32–50.59 / 48.49–50.02 / 46.13–51.02 %; return 50.20–50.40 / 51.00–51.10 / 50.05–50.28 % | 48.40 / 48.45 / 46.18 % min, 50.70 / 50.02 / 50.99 % max; return 50.43 / 51.09 / 50.50 %; ratio errors 0 / 0 / 0 of 1570 / 1570 / 1570 | schematic, `dcc` (divided ratios) |
| `power` | 10.19 mW at tt | 10.27 mW at 1000.8 MHz | `power` |
| `hop_settling`, `cold_start` | 9.48 / 6.48 / 13.46 µs; 11.03 / 11.91 / 11.85 µs | 9.64 / 6.66 / 12.94 µs; 10.93 / 12.05 / 11.47 µs | model, `model` |
| `lock_typical`, `lock_corners` | 1 / 1 / 1 | 1 / 1 / 1 | `loop` (tt every block transistors; corners the two runs) |
| `lock_typical_transistors`, `lock_corners_transistors` | 80 / 16 / 16 | 80 / 16 / 16 | `loop` |
| `lock_frequency` | +8.7 / +3.5 / −3.6 ppm | +13.5 / +4.0 / +5.8 ppm | `loop` (corners: the stand-in run) |
| `frequency_aid_acts` | 2 / 2 / 2 | 2 / 2 / 2 | `loop` |
| `model_agreement` | 13.3 / 4.4 / 33.3 % (missed at ff_hot) | 20.0 / 2.7 / 1.7 % | model against `loop` |

## Schematic in the drawn cells
`circuits/dtc.spice` instances the tap pairs, the line inverter, the mux switch and the code-latch bits as
subcircuits named as the layout's cells, with their ports (Structure, above). `layout/dtc.py` draws each tap pair
as one cell: its first inverter moved in (`dtc_line_front` is gone), the two inverters' wells joined inside it so
that the cell passes DRC alone. What was run on the change:
- Netgen `lvs`, the flat schematic before against the new one, inline `$` comments stripped from both (Netgen
  reads a comment's words as an instance's model or properties): circuits match uniquely, 387 devices and 163
  nets each, no property error. Both flattened list the same 46 device kinds with every parameter, junctions
  included, 387 devices.
- ngspice operating point of either schematic at tt, codes 0: the same node voltages and supply current.
- `make layout`: Magic's DRC count 0, as before; the flattened GDS is the same on all 25 layers (KLayout XOR) and
  `build/layout/dtc_extracted.spice` is byte-identical to before (and to the clean-clone CI run of 3ddd99b).
- `signoff run signoff/sulvo_dtc.toml`: SIGNOFF PASS (lvs, drc, pex, spec, faults); spec table and values equal
  to the CI run's; tt: range 3.49582 ns, tap 106.495 ps, fine LSB 1.55892 ps, fine range 1.83701 taps, INL
  0.624963 %, 0.18541 mW. ngspice CPU 6.2 min (tt 127.5 s, ss_cold 139.0 s, ff_hot 105.2 s, load 13–23) against
  the CI run's 8.1 min: the same decks (each corner's deck and `cells.spice` the CI run's but for paths).
- The `dtc` bench of `signoff/sulvo.toml` was not rerun: it simulates the extraction, which did not change.
- Fault `dtc_fine_bits`: its schematic hunk at the fine bank's new lines, the same swap; it applies with
  `patch -p1` and `git apply`, the patched copy's layout rebuilds, and its extraction is byte-identical to the
  old patch's on the old files. A flat Netgen match of the patched layout (Magic, devices only; the kit's
  `res_xhigh_po_0p35` named as the schematic's `res_xhigh_po`) against the patched schematic: circuits match
  uniquely, the resistors' widths aside. The fault's row was not rerun.

## Fault `dtc_fine_bits`: the fine bits' weights

The fault (fine bits 5 and 6 drive each other's MIM bank, schematic and layout alike, so LVS still matches) was
aimed at the spur bench's `dtc_gain_error`, which reran the spur bench at three corners (15.0 ngspice CPU-min in
the clean-clone CI run of 3ddd99b) and caught it only at ff_hot (1.99 %, row 1 %; 0.06 % and under 1 % at tt and
ss_cold). No existing row of the DTC's own benches fails under it: the fault leaves codes 0 and 127, the range
and the fine range as they were, and the two-gain fit's INL is reported only.

Own row `dtc_extracted_fine_weights` in the drawn DTC's configuration (bench `dtc --drawn`, extracted layout, the
codes that bench already measures): the worst error of a fine bit's weight, codes 1, 2, 8, 32, 64 alone at tap 0,
against binary, in the fine stage's mean step ((0, 127) − (0, 0)) / 127, which the swap does not move. At most
8 LSB: the clean bank's worst is its own nonlinearity at the major carry, and any slip among bits 4–6 reads 16
LSB or more. The fault's configuration entry moved with it to that configuration.

| corner | clean (LSB) | with the fault (LSB) | codes 32 / 64 with the fault, in steps |
|---|---|---|---|
| tt | 2.20 | 34.08 | 62.3 / 29.9 |
| ss_cold | 2.82 | 35.04 | 61.8 / 29.0 |
| ff_hot | 1.46 | 33.26 | 63.1 / 30.7 |

Clean: `fine_weights` (the `dtc` bench) on the delays of the clean-clone CI run of 3ddd99b (`sulvo_dtc`, whose DTC decks this
tree leaves as they were), and tt rerun in `build/sim/dtc-drawn-tt`. With the fault: a patched copy of this tree
(`patch -p1` of the fault, `python3 layout/dtc.py && python3 layout/extract.py`, then `signoff run
signoff/sulvo_dtc.toml --only spec -j 3`): spec fails on `dtc_extracted_fine_weights` alone, 33.26–35.04 LSB at
the three corners; the other rows as clean (range 3.496 / 5.463 / 2.477 ns, fine range 1.84 / 2.18 / 1.51 taps).
The fault's cost: the drawn DTC's bench at three corners, 521.6 s ngspice CPU (8.7 min; 172.7 / 202.4 / 146.5 s,
load 15–25 on 8 cores) against the spur bench's 15.0 min.
## ckref over the falling edge (`dtc.REF_OVER_FALL`, the spur bench's DTC decks)

In the code-delay deck ckref (the detector loads' clock) rose mid-idle, 15 ns after each ckdiv_rt rise, and took
its own ~100 short steps a period. Rising 10.3 ns after it instead, over the line's falling edge (its fall unmoved,
with the code change), those steps fall among the falling edge's: 12 % fewer time points. Each deck beside its old
self at tt (`build/sim/spur-tt-bf9058d` against `build/sim/spur-tt-b`, `build/sim/dtc-tt-bf9058d` against
`build/sim/dtc-tt-a`): the spur bench's fine codes 91.3 → 78.1 CPU-s and its sample-1 taps 65.4 → 57.7, but the
DTC bench's 24 codes only 83.5 → 80.8, with its figures within 0.01 ps (range 3.49586 → 3.49581 ns, LSB 1.55825 →
1.55849 ps, INL 21.991 → 21.999 ps). Delays moved −0.27…+0.03 ps over ten codes (the step control's spread). The
spur bench uses it; the DTC bench, the loop and model benches and the drawn DTC's deck keep ckref mid-idle
(`dtc.REF_RISE`, the default).

## ckref with ckdiv's move (the code-step decks)

In the two code-step transients ckref (the detector loads' clock) rose mid-idle, 15 ns after each ckv sampling edge,
and its own short steps were ~11 % of the decks' points (~3 000 of 22 000–27 000 at tt). It now rises with ckdiv's
move 0.4 ns before each ckv edge (the two source ramps centred together, their breakpoints 25 ps apart), 1.2 ns or
more before ckfb's rise, among the retime flop's steps; its fall stays 5.1 ns after the ckv edge. The decks by hand
(`make deck-dtc_step CORNER=C`, the sign-off header and `.spiceinit`, two ngspice at once, load 0.7–2.7); the decks
before the change gave the CI run of e848b44's points and figures exactly:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| time points, fast / slow | 22 124 / 25 904 → 20 530 / 24 364 | 23 692 / 27 055 → 21 705 / 25 578 | 21 745 / 24 295 → 20 297 / 22 982 |
| ngspice CPU-s side by side, fast / slow | 112.7 / 139.9 → 103.3 / 127.5 | 127.1 / 139.5 → 113.7 / 129.0 (slow: a second pair; the first, beside the unit tests, 138.8 / 139.0) | 126.1 / 127.2 → 121.2 / 116.9 |
| extra, missing, runts; probes, mixes; changes, loaded | 0, 0, 0; 1, 0; 80, 69: equal | 0, 0, 0; 2, 1; 80, 63: equal | 0, 0, 0; 1, 0; 80, 69: equal |
| worst_delay_mismatch_ps | 1.956 → 1.519 | 1.643 → 1.971 | 1.092 → 1.714 |
| worst_fall_shift_ps | 1.730 → 2.228 | 3.533 → 5.692 | 0.785 → 0.786 |
| margin_ns | 2.06608 → 2.06463 | 1.0249 → 1.0186 | 2.58415 → 2.58358 |
| latch_width_ns | 0.91394 → 0.91436 | 1.27562 → 1.27611 | 0.67314 → 0.67317 |
| static rises | 0.1–1.0 ps shorter | 0–1.4 ps shorter | −1.0…+0.8 ps |

The detectors now see ckref rise 1.2–7.5 ns before ckfb's rise instead of 6–12 ns (in lock: at it), so their state,
and their kick-back on ckfb, differ at ckfb's edges. The margin row (at least 1 ns) is 6.3 ps thinner at ss_cold
(18.6 ps above it, 24.9 before). The whole sweep (`make dtc-step-full`, whose decks change the same way) was not run.
The same placement in the drawn DTC's code deck (ckref rising with ckdiv's move 1 ns before each ckv pulse, its fall
unmoved) gave 19 736 → 19 477 time points and 96.3 → 95.9 CPU-s side by side at tt, its figures within 0.2 ps
(fine LSB 1.55892 → 1.55844 ps, INL 0.62496 → 0.62802 %, fine weights 2.199 → 2.097 LSB): not kept.
