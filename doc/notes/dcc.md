# Duty-cycle corrector, post-divider, output buffer

```
ckv ─► skewed inverter ─ n1 ─► inv ─► inv ─► inv ─► out ─┬──┬──────► postdiv ─► outbuf ─► clk_out (200 fF)
           ▲ vctl                                        │  │          ▲ s1 s0               │
           │                                             │ TG ◄─ on at /2 /4 /8              │ sense
           │   Rz 2k                                     │  │   (NOR s0 s1, inverter)        │
           ├──/\/\──┬── C_int 1.8 pF (half to vdd)       │  └─/\/\─ 20 k ─┐                  │
           │        ┴                                    └─/\/\─ 100 k ───┤ (always in)      │
           │                                                              │         20 k     │
           │                                  filt 0.3 pF (half to vdd) ◄─┴─/\/\─────────────┘
        5T OTA (lvt pair 8/3, lvt pfet load 4/4) ◄── filt
           ▲ vref = 0.496 vdd (53 k / 52 k high-po, 1.41 um wide)
```

- **dcc** (26 MOSFETs, 9 MIMs, 7 poly resistors; ports `in sense s0 s1 out`). The skewed inverter is a weak base
  inverter plus a pull-up branch weighted by an lvt pfet (gate vctl) and a pull-down branch weighted by an nfet
  (gate vctl), into a 20 fF MIM. Three inverters restore n1 to `out`; from n1 to clk_out there are seven
  inversions, so higher vctl raises the duty at clk_out. The OTA integrates vref − filt onto C_int. Rz adds a
  zero at about 45 MHz, which keeps the loop stable at ss_cold, where the skew gain is 3–8 times that at tt.
  Offset budget, 1σ from the kit's mismatch coefficients: input pair 1.6 mV, load 0.5 mV, divider 0.7 mV, in all
  about 1.8 mV (5.4 mV 3σ, 0.3 % duty). At /2, /4, /8 the toggle flops make clk_out 50 % whatever the corrector
  does, which would leave the loop open. There a TG at `out` (gates from a NOR of s0 s1 and an inverter) adds a
  20 k from `out` into filt, so filt averages clk_out (fixed) and `out` and the loop stays closed through `out`.
  A 100 k from `out` to filt is in at every ratio (weight 0.2 against clk_out's 20 k), so that a clk_out at half
  rate cannot hold the loop (see the false lock below; a divided ratio left in the post-divider's select latch
  held it all the same until that latch was made faster: half rate under mismatch, below); at /1 it shifts
  clk_out's duty by 0.2/1.2 of the post-divider and buffer's duty distortion, and vref at 0.496 vdd centres that
  shift over the corners. Every MIM on filt, vref, vint and vctl has half its area to vdd, so the supply ramp
  leaves those nodes near vdd/2: the power-up preset.
- **postdiv** (79). Three TSPC toggle flops in ripple (x, q2, q4, q8) and a two-level TG mux tree. The select
  bits enter through clocked inverters. These are latches, open only while x, q2, q4 and q8 are all low: the
  count state 000 with in high, once every 8 input periods. A change can therefore cut no pulse, and the next
  edge of every source is a rise. A weak keeper holds each latch, and static inverters drive the TG gates.
  The window is one input high pulse wide and the latches power up in a state that mismatch sets, so the clocked
  inverters (3 / 1.5 µm) and the inverters after them (p 2 / n 1) write a bit within about 0.2 ns of the
  window's opening at ss_cold, inside the window of the corrector's narrowest preset pulse (see below).
- **outbuf** (4 instances, 14 fingers). Inverters of n 4 / p 12, then 6 × (n 2.4 / p 7), into 200 fF.

## Open-loop duty at clk_out against vctl (chain as benched, vctl forced; % at the row's input duty)

| corner, input | 0.55 V | 0.70 | 0.85 | 1.00 | 1.15 | 1.30 | 1.45 |
|---|---|---|---|---|---|---|---|
| tt 40 % | 17.2 | 23.8 | 37.0 | 48.1 | 55.4 | 60.5 | 63.2 |
| tt 60 % | 44.9 | 48.3 | 58.8 | 69.6 | 78.1 | 85.2 | 97.9 |
| ss_cold 40 % | stuck low | stuck low | 39.3 | 66.6 | 78.9 | 84.0 | 87.5 |
| ss_cold 60 % | 46.7 | 52.8 | 72.7 | stuck high | | | |
| ff_hot 40 % | 23.9 | 29.2 | 38.3 | 44.5 | 48.9 | 52.3 | 55.1 |
| ff_hot 60 % | 46.7 | 51.2 | 58.8 | 64.9 | 69.4 | 73.1 | 76.3 |

These are runs of 14 ns from plain ngspice decks with one restoring inverter, made before the ripple MIM on
vctl was added. The loop settles at vctl 0.65–1.24 V. At 500 MHz the same ±100 ps of range is only ±5 % of
duty; the bench runs at 1000 MHz only. "Stuck" hid the failure below: between the toggling and the stuck
ranges there is a band where clk_out still toggles, but not once per ckv period.

## False lock at ss_cold and the restoring chain

Open loop at ss_cold, mismatch sample 1 (seed 1), vctl forced, 12 ns plain decks with the sign-off `.spiceinit`
(schematic): swing of `out`, clk_out rises per 8 ckv rises, clk_out duty. One inverter from n1 (before) against
three (now):

| input, vctl | one inverter: out | clk_out | three inverters: out | clk_out |
|---|---|---|---|---|
| 40 %, 0.75 V | 0–0.75 V runt | 0 of 8 | 0–1.66 V | 0 of 8 |
| 40 %, 0.80 V | 0–1.12 V runt | 0 of 8 | full | 4 of 8, 3.1 % |
| 40 %, 0.82–0.84 V | | | full | 8 of 8, 28.5–33.5 % |
| 40 %, 0.90 V | full | 8 of 8, 50.0 % | full | 8 of 8, 48.2 % |
| 60 %, 0.90 V | full | 0 of 8 (stuck high) | full | 8 of 8, 86.0 % |
| 60 %, 1.00 V | 0.81–1.75 V runt | 0 of 8 | full | 0 of 8 (stuck high) |
| 60 %, 1.10 V and up | 1.4–1.75 V runt | 0 of 8 | still at 1.71 V | 0 of 8 |

With three inverters `out` is full swing or still over 0–1.71 V: no runts. That alone did not end the false
lock: the closed loop from the supply ramp (vctl 0.854 V at 2 ns) still sat at vctl 0.75–0.83 V with clk_out
at half rate and 52.2 % duty. The post-divider and buffer pass `out` pulses narrower than about 30 % (300 ps
at ss_cold) every other time, stretched to about 1 ns, and the average of clk_out reads about 50 %. With a
stronger pull-down base (l = 0.15, same sample, open loop) clk_out rose 4 times per 8 ckv periods both at
`out` 20 % (clk_out 4.3 %) and at `out` 25 % (clk_out 52.4 %). The 100 k from `out` is the way out: in that state filt sees
(52.3 + 0.2 × 25) / 1.2 ≈ 47.8 %, so the OTA raises vctl until every pulse passes; the state needs clk_out
more than 0.2 × (50 − out) above 50 % to hold, which is about 5 % against the 2.3 % seen. Sample 1 at 40 %
input, started at 0.855 V, now settles at 51.0 % (dcc bench below).

Sizing the floors instead was tried (open loop, ss_cold sample 1 or ff_hot seed 1): a pull-down base of
0.84/0.15 and pull-up base of 2 µm keep `out` toggling at every vctl (clk_out 38.8–56.5 % at 40 % input), but
60 % input then reaches 59.5 % at best; a pull-up base of 1.4 µm leaves ff_hot 40 % input at 50 % only at
vctl 1.7–1.89 V. A lvt pull-down weight moved the band without widening it. Starting at 0.53 vdd, the stage's
balance at ss_cold, kept the nine ss_cold mismatch runs made out of the band but left the 60 % loop at 205 ns settling, and
clk_out stuck high at that preset for the uncorrected figure; the safe band between the two input duties' traps
is only 40–90 mV wide at ss_cold, so no start alone keeps every sample clear.

## Half rate under mismatch: the post-divider's select latch

The false lock above came back on other draws of the mismatch. `signoff sim signoff/sulvo.toml dcc --corner
ss_cold --samples 30 --seed 1 --at duty_in=0.4` (schematic, sign-off `.spiceinit`, samples 10001–10030,
`build/sim/dcc-yield-s1-ss_cold-in40-before`), before this change: samples 10010, 10014 and 10026 give no duty
("0 rising edges in the reference period ... (25 in 49 reference periods)"), the other 27 read 50.79–51.35 %.
`--seed 11` (110001–110030, `build/sim/dcc-yield-s11-ss_cold-in40-before`): 30 of 30, 50.74–51.22 %.

Sample 10010, its deck rerun with the sign-off `.spiceinit` and more nodes written: from 10 ns on, every node
from n1 to the post-divider's x toggles once a ckv period, full swing, `out` high for 0.29–0.31 ns; the mux's
first TG output toggles at half rate. The select latch holds s0 = 1 (÷2) with s0 s1 = 00 applied: it came out
of the supply ramp at s0 = 1 (a state that mismatch sets). Its window (in high while q2, q4, q8 are low, once
in 8 periods) is about 0.4 ns wide with these pulses; within it the clocked inverter (two 1.5 µm pfets in
series) took s0lb only to 0.72–1.26 V, s0l (p 1 / n 0.5 inverter into the keeper's and the TG gates, about
17 fF) did not flip, and the keeper pulled s0lb back, window after window. s1 was written in the same first
window, barely (s1lb 1.51 V at its end). clk_out ran at ÷2 with 53.7 % duty (the chain's distortion at
ss_cold), and the corrector, at /1 by its own s0 s1, sees (53.7 + 0.2 × 29) / 1.2 ≈ 49.6 % = vref: an
equilibrium at vctl 0.849 V with `out` at 29 %, whose window stays too short to write the latch. Samples
10014 and 10026 (first 20 ns rerun the same way): the same state, s0 = 1 from power-up, `out` high for
0.27–0.29 ns, windows of 0.36–0.38 ns that leave s0lb at 1.13–1.26 V and s0l at 1.03–1.32 V, then kept back.

So the trap needs three things: the latch's power-up state at a divided ratio, a write slower than the window of
the corrector's preset pulse, and a chain distortion that puts clk_out at ÷2 above 50 %. At tt and ff_hot the
distortion is small, so clk_out at ÷2 reads near 50 % and the balance puts `out` near 50 %, whose window writes
the latch (inferred from the balance, not probed); at 60 % input the preset pulse is wide. That is why only ss_cold at 40 % input fails, and likely why sample 1 failed when the divided-ratio path
changed every device's draw (not rerun). The open-loop "4 of 8, 52.4 %" at `out` 25 %
and the pulses "passed every other time" read above fit the same state (12 ns decks: the first window opens
at about 11 ns); they were not rerun with the latch probed. The 100 k path and the three inverters stay: each
still answers what it was measured against.

**Fix, in the post-divider** (`circuits/postdiv.spice`): both select bits' clocked inverters doubled (series
pfets 3 µm, nfets 1.5 µm) and the inverter driving s0l / s1l doubled (p 2 / n 1). Sample 10010 with only
these widths changed (same instances, so the same draws): s0lb crosses vdd/2 100 ps after the window opens
and s0l 200 ps after, both bits are written in the first window (11.3 ns) and vctl rises to lock. Open loop,
ss_cold, nominal devices: s0 written to 1 by 0.5 ns pulses, then s0 = 0 with pulses of flat top W (60 ps
edges, then two inverters; 50 % widths at the post-divider's input 182, 262, 343 ps at W = 120, 200, 280 ps):
the old latch stayed at ÷2 for W = 120 and 160 ps and was written for W ≥ 200 ps; the new one is written at
every W from 120 to 360 ps (at 120, 200, 280 ps in the first window after the change). Then the 262 and 343 ps pulses reach clk_out
every period (319, 407 ps wide) and the 182 ps pulses do not reach it at all: clk_out still, which the loop
leaves (filt low, vctl rises), not a half rate.

**Yield, `make dcc-yield CORNER=C`** (mk/dcc.mk: `signoff sim ... dcc --samples 30 --seed 1 --at
duty_in=0.4,0.6 -j 2`, schematic, 30 samples 10001–10030 at each input duty, other draws than the sign-off's;
`DCC_YIELD_SEED`, `DCC_YIELD_DUTIES`, `DCC_YIELD_OUT` choose others). After this change:

| corner | input | duty given | duty_pct | vctl (V) | settle_ns | run folder (build/sim/) | ngspice CPU |
|---|---|---|---|---|---|---|---|
| ss_cold | 40 % | 30 of 30 | 50.75–51.30 (σ 0.14) | 0.888–0.920 | 98–111 | dcc-yield-s1-ss_cold-in40 | 503 s |
| ss_cold | 60 % | 30 of 30 | 50.71–51.32 (σ 0.14) | 0.622–0.747 | 128–179 | dcc-yield-s1-ss_cold-in60 | 525 s |
| tt | 40 % | 30 of 30 | 49.86–50.41 (σ 0.13) | 1.045–1.084 | 140–169 | dcc-yield-s1-tt | 1085 s (both) |
| tt | 60 % | 30 of 30 | 50.13–50.69 (σ 0.13) | 0.699–0.763 | 77–132 | dcc-yield-s1-tt | |
| ff_hot | 40 % | 30 of 30 | 49.09–49.69 (σ 0.14) | 1.219–1.293 | 200–225 | dcc-yield-s1-ff_hot | 1023 s (both) |
| ff_hot | 60 % | 30 of 30 | 50.23–50.73 (σ 0.13) | 0.600–0.683 | 104–154 | dcc-yield-s1-ff_hot | |

All 180 runs give a duty, 49.09–51.32 %. A second draw of the failing case, `make dcc-yield CORNER=ss_cold
DCC_YIELD_SEED=2 DCC_YIELD_DUTIES=0.4 DCC_YIELD_OUT=build/sim/dcc-yield-s2-ss_cold-in40` (samples 20001–20030):
30 of 30, 50.61–51.31 % (490 s CPU); on the tree before the change (an exported copy of 1efee37,
`dcc-yield-s2-ss_cold-in40-before` there) 28 of 30, samples 20004 and 20012 at half rate as above (now 50.89 and
51.01 %), the other 28 50.66–51.36 %. ff_hot at 40 % input settles in 200–225 ns of the 250 ns before the
final window (204–224 ns in the sign-off's samples before this change): the slowest case, with the least room.

Before this change, same samples: ss_cold 40 % 27 of 30 (50.79–51.35 %; `dcc-yield-s1-ss_cold-in40-before`, 503 s
CPU, the same as after). Each folder also holds the one nominal run per duty that `--at` adds. ss_cold ran one
input duty a `signoff sim` (`DCC_YIELD_DUTIES=0.4`, then `0.6`, `DCC_YIELD_OUT` as named).

## Bench figures (schematic)

`dcc`: 300 ns from a 2 ns supply ramp (`uic`; the split MIMs put vctl at 0.854 V at ss_cold 2 ns in). The duty
is the mean over the last 50 ns and fails unless clk_out rises once in every ckv period there. The uncorrected
row's run (no input duty of its own) holds the corrector's sense input at vdd/2 for 30 ns at 40 % and at 60 %
input, nominal devices, and averages 10–30 ns; the 100 k from `out` still reaches filt there, so vctl moves by
the `raw_vctl_drift_mv` shown (5 ns means from 5 ns on, against vdd/2).

With the post-divider's select latches written twice as fast (half rate above), the bench's runs in two
`signoff sim` calls a corner, so that no more than two decks run at once: `signoff sim signoff/sulvo.toml dcc
--corner C --at duty_in=0.4,0.6 -j 2 --out build/sim/dcc-C` (the sign-off's 10 samples at each duty, seeds
1–10, and one nominal run a duty that `--at` adds) and `... --samples 0 -j 1 --out build/sim/dcc-C-ratios` (the
uncorrected row's run: the held decks and `dcc_ratios`). Schematic, sign-off `.spiceinit`:

| corner | input | duty_pct (10 samples) | settle_ns | vctl (V) | duty_raw_pct (nominal) | raw vctl drift | dcc mW | wall: samples + ratios |
|---|---|---|---|---|---|---|---|---|
| tt | 40 % | 49.90–50.28 (σ 0.11) | 149–177 | 1.045–1.102 | 39.96 | 24 mV | 0.24 | 190 + 211 s |
| tt | 60 % | 50.15–50.43 (σ 0.09) | 74–127 | 0.715–0.760 | 60.85 | 34 mV | 0.24 | |
| ss_cold | 40 % | 50.80–51.05 (σ 0.08) | 99–115 | 0.896–0.926 | 35.75 | 13 mV | 0.20 | 187 + 220 s |
| ss_cold | 60 % | 50.86–51.10 (σ 0.09) | 142–186 | 0.651–0.720 | 72.91 | 25 mV | 0.20 | |
| ff_hot | 40 % | 49.11–49.54 (σ 0.14) | 208–227 | 1.220–1.309 | 41.32 | 35 mV | 0.29 | 185 + 211 s |
| ff_hot | 60 % | 50.22–50.56 (σ 0.12) | 119–166 | 0.600–0.676 | 61.29 | 49 mV | 0.29 | |

All 60 mismatch runs give a duty, 49.11–51.10 %. ngspice CPU (the runs' own logs): 374 / 366 / 362 s for the
22 loop decks at tt / ss_cold / ff_hot, of which the 20 of the sign-off's samples take 341 / 332 / 329 s, and
410 / 425 / 406 s for the ratios run: the bench as the sign-off runs it, 751 / 757 / 735 s a corner.
Its `dcc_ratios` rows (same runs, tt / ss_cold / ff_hot): `dcc_out` duty 48.40 / 48.39 / 46.21 % at its lowest
and 50.66 / 49.96 / 50.97 % at its highest, `duty_return_pct` 50.28 / 51.02 / 50.47 %, ratio errors 0 of 1534
at each, `vctl_excursion_mv` 4.37 / 0.08 / 37.5: every row met. The same two calls on a copy of the tree before
the change (an exported copy of 1efee37, same machine, same day; ff_hot not rerun), tt / ss_cold: `duty_pct` 49.98–50.31 and 50.19–50.47 %
/ 50.85–51.08 and 50.88–51.16 % (the CI run's figures), `duty_raw_pct` 40.18, 61.11 / 36.03, 73.08 %,
`duty_return_pct` 50.43 / 51.09 %, ratio errors 0 of 1534; ngspice CPU 339 + 420 s / 334 + 406 s for the
samples and the ratios run, against 341 + 410 / 332 + 425 s after: the bench costs the same. The change moves
clk_out's duty at /1 by −0.02 to −0.08 % under correction and −0.17 to −0.28 % held (about 2–3 ps): inferred, the
stiffer drive of s0l and s1l, which are also the gates of the /1 path's TG pfets (not separated further).

Before that change:

`signoff sim signoff/sulvo.toml dcc --corner C --samples 10 -j 2` (schematic, sign-off `.spiceinit`), 10
mismatch samples at each input duty:

| corner | input | duty_pct (10 samples) | settle_ns | vctl (V) | duty_raw_pct (nominal) | raw vctl drift | dcc mW | bench time |
|---|---|---|---|---|---|---|---|---|
| tt | 40 % | 50.03–50.25 (σ 0.08) | 141–176 | 1.040–1.098 | 40.24 | 23 mV | 0.24 | 405 s |
| tt | 60 % | 50.23–50.51 (σ 0.08) | 81–104 | 0.710–0.758 | 61.05 | 34 mV | 0.24 | |
| ss_cold | 40 % | 50.81–51.12 (σ 0.09) | 102–116 | 0.895–0.925 | 36.12 | 12 mV | 0.20 | 393 s |
| ss_cold | 60 % | 50.95–51.19 (σ 0.08) | 145–186 | 0.647–0.718 | 72.87 | 26 mV | 0.20 | |
| ff_hot | 40 % | 49.19–49.59 (σ 0.13) | 204–224 | 1.211–1.301 | 41.59 | 32 mV | 0.29 | 553 s |
| ff_hot | 60 % | 50.15–50.53 (σ 0.14) | 126–167 | 0.588–0.666 | 61.49 | 50 mV | 0.29 | |

All 60 mismatch runs give a duty, 49.19–51.19 %; samples 1 and 9 at ss_cold, which gave none before, read
51.04 / 51.16 % and 50.89 / 51.01 % (40 / 60 %). Bench time is the wall time of the whole `signoff sim` (21
runs, two at once, on the shared machine); one loop run takes 29–61 s, and a hold run 7–9 s. The mismatch runs no
longer make a hold run. Before this change (one restoring inverter, `.ic` start, no 100 k path) the same
runs at tt gave 50.09–50.43 % and 50.20–50.52 %; the 100 k path and vref at 0.496 vdd moved ss_cold up by about
0.6 % and ff_hot 40 % down by about 0.5 %. ff_hot 40 % settles slowest (204–224 ns of the 250 ns before the
final window): vctl has the farthest to go there, and the skew gain is lowest. postdiv mW /1: 0.25 tt, 0.22
ss_cold, 0.30 ff_hot; outbuf 1.09, 0.97, 1.27 mW (same runs).

settle_ns is the last time that the 10-period mean duty lies more than 0.5 % from its final value. The
duty measured at the driver output is 38.5–40.0 % and 58.6–60.0 %.

Earlier figures (one restoring inverter, `.ic` preset, with the ratio select): no mismatch duty_pct 50.19 /
50.31 (tt), 50.27 / 50.37 (ss_cold), 49.80 / 50.30 % (ff_hot); at tt with mismatch 50.09–50.52 %.

`postdiv` (s1 s0 stepped 00, 01, 10, 11, 00 in 190 ns; 15 ns allowed after each change; a period counts as
right within 0.1 input period):

| corner | ratio_errors | ratios_checked | periods | glitches (< 0.4 T) | clk_out rise / fall 10–90 % | postdiv mW /1, /8 | outbuf mW |
|---|---|---|---|---|---|---|---|
| tt | 0 | 4 | 45 | 0 | 74 / 68 ps | 0.25, 0.13 | 1.06 |
| ss_cold | 0 | 4 | 47 | 0 | 90 / 72 ps | 0.22, 0.12 | 0.95 |
| ff_hot | 0 | 4 | 45 | 0 | 71 / 69 ps | 0.30, 0.16 | 1.23 |

With the select latches written twice as fast (`signoff sim signoff/sulvo.toml postdiv --corner C -j 1 --out
build/sim/postdiv-C`, schematic): 0 ratio errors, 4 ratios, 0 glitches at every corner; 45 / 43 / 45 periods
counted at tt / ss_cold / ff_hot; clk_out rise / fall 74 / 68, 90 / 72, 71 / 68 ps; postdiv mW /1 0.241,
0.208, 0.306 and /8 0.135, 0.119, 0.161. The same bench on the tree before the change at ss_cold (a copy of
it, `postdiv-ss_cold-before`): 43 periods, 90 / 72 ps, 0.207 and 0.117 mW, so the latch costs +0.001 mW. The
table above (47 periods, outbuf 0.95 mW at ss_cold) predates a later change to that bench or chain, not traced. `power` at tt on this change (`signoff sim ... power --corner tt`,
`build/sim/power-tt`, schematic blocks and the DTC's extracted netlist): 10.274 mW, the row's 10.27 mW; the corrector's own current did not move (dcc_mw
0.2051 / 0.2052 mW, mean of the seed-1 ss_cold samples before / after).

## At post-divider ratios 2, 4, 8

**Without the select** (ports `in sense out`), plain decks, dcc → postdiv at /2 → outbuf → 200 fF, sense =
clk_out, 3 µs from the preset at tt, 20 ps step (6.5 min a run):

| input | vctl, 5 ns means at 0.3 / 1.0 / 2.0 / 2.95 µs | dcc_out duty at 0.3 / 1.0 / 2.95 µs | clk_out duty |
|---|---|---|---|
| 40 % | 0.873 / 0.835 / 0.795 / 0.775 V | 36.8 / 33.1 / 27.9 % | 50.2 % |
| 60 % | 0.873 / 0.844 / 0.785 / 0.761 V | 57.8 / 55.4 / 49.5 % | 50.2–50.3 % |

vctl falls by 44–58 mV/µs over 0.5–1.5 µs and slows toward the point where the OTA's gain (~150) meets the
error it sees: only clk_out's 50.2 % (+3.6 mV) without mismatch, so it ends near 0.75 V; a 6 mV (3σ) offset
would take it to a rail. At 40 % input it moves away from its /1 value (1.04 V): a return to /1 would start
near 30 % duty (open-loop table).

**Choice.** With the loop closed through `out` at /N, the post-divider's input stays near 50 % for any dwell
and from any start. Holding vctl was rejected: held at the preset, the post-divider gets the raw duty (38–78 %);
frozen at its last /1 value, it droops by junction leakage over a long dwell (nothing bounds how long /N
lasts) and ends at a rail as the open loop does. The price of the closed loop: vctl sits where `out`, not
clk_out, is 50 %, 32–184 mV from its /1 value, so a return starts at 52–58 % and settles as a /1 start does.

**Bench `dcc_ratios`** (chain of the `dcc` bench; s1 s0 from PWL through inverters; for each of /2, /4, /8
and 40 %, 60 % input: 1.2 µs at the ratio from the supply ramp, then /1 for 300 ns; 20 ps step). Figures, each
per case (suffix `_div2_in40` ...) and the worst over the six:

| figure | definition |
|---|---|
| `vctl_excursion_mv` | worst \|8 ns mean of vctl − its 8 ns mean at 600 ns\| from 600 ns to the switch |
| `vctl_step_mv` | \|vctl's last 8 ns mean at /N − its last 8 ns mean at /1\| |
| `dcc_out_duty_min_pct`, `_max_pct` | extremes of 8-period means of the duty at dcc_out (post-divider input), 300 ns to the switch |
| `clk_out_duty_div_pct` | clk_out duty at /N, 300 ns to the switch (reported; worst = farthest from 50) |
| `ratio`, `ratio_errors`, `ratio_periods` | mean clk_out period in input periods; periods off N·T by > 0.1 T, and periods checked |
| `duty_return_first_pct` | clk_out duty over 10 periods from 10 ns after the switch (reported) |
| `duty_return_pct` | clk_out duty over the last 50 ns of the 300 ns at /1 (worst = farthest from 50) |

8 ns windows are a whole number of periods at every ratio: at /8, filt ripples at 125 MHz through the
clk_out resistor, and 5 ns means of vctl read that ripple as up to 11 mV of drift.

`signoff sim signoff/sulvo.toml dcc_ratios --corner C` (schematic, nominal devices, three-inverter chain, 100 k
path, ramp start):

| corner | vctl_excursion_mv | vctl_step_mv | dcc_out duty | clk_out at /N | ratio_errors / periods | duty_return_first | duty_return_pct | run time |
|---|---|---|---|---|---|---|---|---|
| tt | 5.2 | 41–76 | 48.32–50.59 % | 50.11–50.27 % | 0 / 1570 | 51.9–53.3 % | 50.20–50.40 % | 615 s |
| ss_cold | 0.001 | 21–61 | 48.49–50.02 % | 50.71–53.02 % | 0 / 1570 | 53.8–55.5 % | 51.00–51.10 % | 665 s |
| ff_hot | 52 | 69–119 | 46.13–51.02 % | 50.02–50.15 % | 0 / 1570 | 50.9–52.4 % | 50.05–50.28 % | 562 s |

Run time is wall time on the shared machine (load 7–8 on 8 cores), six cases two at once; ngspice CPU time,
sampled every 5 s, was 928 s at tt and 971 s at ff_hot, about 160 s a case. Every `dcc_ratios` row is met at
the three corners. Before this change (one inverter, `.ic` start, no 100 k path):

| corner | vctl_excursion_mv | vctl_step_mv | dcc_out duty | clk_out at /N | ratio_errors / periods | duty_return_first | duty_return_pct | run time |
|---|---|---|---|---|---|---|---|---|
| tt | 4.7 | 37–106 | 49.13–51.39 % | 50.16–50.35 % | 0 / 1570 | 52.1–55.2 % | 50.20–50.31 % | 558 s |
| ss_cold | 0.004 | 32–55 | 48.35–50.42 % | 50.76–52.89 % | 0 / 1570 | 53.7–57.6 % | 50.27–50.37 % | 467 s |
| ff_hot | 53 | 58–184 | 46.94–51.99 % | 50.01–50.19 % | 0 / 1570 | 52.2–53.3 % | 50.14–50.28 % | 471 s |

With the 100 k path `out` has weight 1.2 against clk_out's 1 at /N, so `out` sits nearer 50 % on average and
the step back to /1 is smaller (tt 41–76 mV against 37–106); ff_hot /8 at 40 % input reaches 46.13 % at its
lowest 8-period mean (46.94 before), 1.1 % inside the 45 % row. The divided-ratio sense path is not what
narrowed ss_cold: its TG is off at /1, and the runts and the half-rate state above come with it off. The two
failing samples appeared when it was added, which also changes every device's mismatch draw under the same
seed (inferred, not tested by a rerun without the path).

`ratio` is 2.0000, 4.0000–4.0001 and 8.0000–8.0002 in every case. clk_out at /2 is 52.9–53.0 % at ss_cold:
2.9 % of 2 ns is a 58 ps difference between the /2 path's rise and fall delays (inferred, not measured
apart); it lies past the point the corrector senses at /N, so it stays. The 40 % cases need vctl 1.12–1.42 V
at /N, where the skew gain is lowest: at ff_hot they settle with τ ≈ 330 ns and are still moving at 1.2 µs,
so the 30–52 mV there is settling, not drift (4 µs run below, before this change).

Per case, this change (1.2 µs at the ratio): vctl at /N (V), excursion mV, step mV, dcc_out duty %, clk_out
at /N %, return first / final %:

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| /2, 40 % | 1.142, 2.1, 76, 49.51–50.30, 50.27, 53.08 / 50.21 | 0.928, 0.00, 21, 48.49, 52.90, 53.78 / 51.00 | 1.415, 29.8, 119, 47.56–49.71, 50.02, 51.87 / 50.18 |
| /2, 60 % | 0.780, 0.00, 49, 50.58–50.59, 50.24, 53.25 / 50.40 | 0.736, 0.00, 49, 48.57, 53.02, 54.58 / 51.10 | 0.703, 0.29, 76, 50.49–50.73, 50.03, 52.41 / 50.28 |
| /4, 40 % | 1.136, 2.5, 70, 49.26–50.10, 50.27, 52.63 / 50.20 | 0.933, 0.00, 26, 49.57, 51.48, 54.43 / 51.00 | 1.396, 31.3, 102, 47.14–49.45, 50.13, 51.55 / 50.13 |
| /4, 60 % | 0.777, 0.00, 46, 50.39–50.42, 50.25, 52.77 / 50.40 | 0.747, 0.00, 59, 49.77, 51.52, 55.48 / 51.10 | 0.699, 0.39, 71, 50.32–50.61, 50.13, 52.00 / 50.27 |
| /8, 40 % | 1.124, 5.2, 59, 48.32–49.71, 50.11, 51.89 / 50.20 | 0.934, 0.00, 27, 49.74, 50.74, 53.75 / 51.00 | 1.360, 51.7, 69, 46.13–48.83, 50.12, 50.89 / 50.05 |
| /8, 60 % | 0.772, 0.06, 41, 50.02–50.18, 50.13, 52.00 / 50.40 | 0.749, 0.00, 61, 50.01–50.02, 50.71, 55.31 / 51.10 | 0.704, 0.95, 77, 50.50–51.02, 50.15, 51.80 / 50.27 |

**CI length: 0.9 µs at the ratio.** The ratio is checked from 20 ns (`RATIO_FROM`; clk_out's short spans of
the divider's start from the supply ramp all began before 10 ns at every corner of the clean-clone CI run of
1497f5f), through the corrector's settling, so 0.9 µs still checks 1533 periods (row ≥ 1500); the duty windows
start at 300 ns and vctl's reference at 600 ns as before. Judged on the first 0.9 µs of that run's 1.2 µs waves
(the decks are the same up to the switch): dcc_out duty extremes unchanged at every corner, 0 ratio errors,
excursion 4.41 / 0.12 / 38.2 mV at tt / ss_cold / ff_hot against 4.61 / 0.12 / 51.7 (the ff_hot 40 % cases'
slow settling seen over 300 ns instead of 600). `signoff sim signoff/sulvo.toml dcc --samples 0 --corner
ff_hot` (schematic, nominal devices; 10 min wall, two at once): every row met, duty_return_pct 50.50 % (50.50),
dcc_out 46.18–50.99 % (46.18–50.99), ratio errors 0 of 1533, vctl_step 59–115 mV (66–121); in the return's last
50 ns vctl's 8 ns means span 4.0 mV at /2, 40 % (4.1 in the 1.2 µs run). Time points of the six cases 567 823 →
454 806 (−20 %); ngspice CPU 1854 → 1119 s, while the unchanged held decks took 27 s against 35 s (a lighter
load), so about −22 % at equal load. tt and ss_cold were not rerun.

**Long run, `make dcc-long CORNER=tt`** (mk/dcc.mk): `dcc_ratios` with 10 µs at each ratio
(`SIGNOFF_DIV_RUN_US=10`), one ratio a `signoff sim` (`SIGNOFF_DIV_RATIOS`), into
`build/sim/dcc_ratios-10us-divN-CORNER`, so that no run comes near the bench's 75-minute time-out (the whole
10 µs run took 72 min at tt). On this design, `make dcc-long CORNER=tt DCC_LONG_RATIOS=2` (1016 s on the
shared machine): /2 at 40 / 60 % input, vctl_excursion_mv 2.39 / 0.001 (2.14 / 0.001 at 1.2 µs), vctl's 1 µs
means 1.1417 V at 1–2 µs and 1.1418 V from 2 to 10 µs (40 %), dcc_out 49.51–50.31 / 50.58–50.59 %, clk_out
50.26 / 50.24 %, ratio_errors 0 of 9698 periods, duty_return_pct 50.21 / 50.40 %, vctl_step_mv 76 / 49: the 1.2 µs
figures to within 0.3 mV and 0.01 %. `DCC_LONG_RATIOS=4` (872 s):
/4 at 40 / 60 %, excursion 2.53 / 0.003 mV (2.50 / 0.003 at 1.2 µs), dcc_out 49.26–50.10 / 50.39–50.42 %, clk_out
50.28 / 50.25 %, ratio_errors 0 of 4848, duty_return_pct 50.20 / 50.40 %, vctl_step_mv 70 / 46. /8 was not run, nor
the other corners. The figures below are
from the design before this change.

Before this change, the same bench with 10 µs at the ratio (`SIGNOFF_DIV_RUN_US=10`, tt, 4329 s): vctl_excursion_mv 1.33 / 0.004
(/2), 1.82 / 0.010 (/4), 4.84 / 0.18 (/8) at 40 / 60 % input, against 1.32, 1.80, 4.71 at 1.2 µs; at /2, 40 %,
the 1 µs means of vctl are 1.1429 V at 1 µs and 1.1430 V from 2 to 9 µs. dcc_out 49.13–51.39 %, ratio_errors
0 of 16970 periods, duty_return_pct 50.20–50.31 %, vctl_step_mv 37–106: the figures of the 1.2 µs run to
within 0.1 mV and 0.05 %. So the bench keeps 1.2 µs (10 µs would take 72 min a corner). The slowest case,
ff_hot, /8, 40 % input, with 4 µs at the ratio (one run): vctl's 400 ns means reach 1.3637 V at 1.2 µs,
1.3692 V at 2.4 µs and 1.3694 V at 3.6 µs; dcc_out 46.95–49.81 %, duty_return_pct 50.15 %.

## Symptom / cause / fix

- Post-divider at /8 with s1 s0 = 00, and the order of the ratios reversed / the TG lines were written
  d s g b, but the kit's order is d g s b / gate and source swapped on all twelve TG devices.
- Select latch levels at 0.6–1.3 V between windows / the dynamic latch node drove the TG gates directly,
  and the TG channel swing pumped it / weak keeper (l = 1 um) and two static inverters per bit.
- Corrected duty 49.3 % of the filtered mean at tt (13 mV error) / the 01v8 pfet load at l = 4 needs
  Vsg = 1.4 V at 3 uA, so d1 sat at 0.4 V and the OTA gain fell to ~40 / lvt pfet load 4/4: d1 ≈ 1.0 V,
  gain ~150.
- ss_cold, 60 % input: clk_out stuck high from the preset, n1 high for only 1.5 % / weak pull-up at ss
  cold, and the 2:1 p:n ratios downstream added +5 % (ff_hot) to +16 % (ss_cold) of duty / p:n 3 in the
  restoring, post-divider and buffer inverters, TG p at twice n, lvt pull-up weight, 01v8 pull-down weight
  of 2.5 um, 20 fF on n1.
- ss_cold, 40 % input: the duty swung 45–66 % with a 120 ns period / integrator phase lost to the 8 ns
  sense pole at the highest skew gain / 2 kohm zero resistor in series with C_int.
- Hold run showed a 46 mV "drift" / this was the ±46 mV gate kick-back at 1 GHz on vctl, and its mean
  moved by 0.4 mV / 0.2 pF MIM on vctl, with the drift judged on 5 ns means.
- Bench too slow (about 2 min per duty) / 350 ns at a 5 ps step / 300 ns at 10 ps (T/100) for the loop run.
  At tt, a 20 ps step moved the final duty by 0.04 % from the 5 ps run.
- At /2 (and /4, /8) vctl drifted 44–58 mV/µs and dcc_out reached 28 % at 40 % input / the toggle flops make
  clk_out 50 % whatever the corrector does, so the loop was open and the OTA integrated its own error / s0 s1
  into the corrector; at /N a TG at out adds a 20 kohm path from out into filt, closing the loop through out.
- First select deck would not run ("could not find a valid modelname" on a TG pfet) / pfet_01v8_lvt has no
  bin below l = 0.35 um / l = 0.35 (that TG was later dropped).
- With a TG mux on the filter side of the sense resistor, /1 duty rose to 50.9 % (mismatch runs 50.7–51.3 %)
  / the TG carried the ±45 µA ripple current at mid-rail, where its Ron changes with the node voltage, and
  the product averages to a 12 mV drop / clk_out's resistor goes straight to filt with no switch; only the
  out path is switched, at out, where the TG is fully on in each phase; /1 duty back to 50.19 / 50.31 %.
- /N settling from the preset had a ~130 ns tail at half gain; a 10 kohm out resistor (2/3 weight) did not
  shorten it and moved dcc_out 1 % further from 50 % / half gain, and the skew gain falls at the higher vctl
  that /N needs (the two not separated) / 20 kohm kept; vctl's reference for the excursion taken at 600 ns.
- vctl excursion of 11 mV at /8 at tt / 5 ns means of vctl read the 125 MHz ripple that clk_out puts on filt
  at /8 / 8 ns means, a whole number of periods at every ratio; dcc_out duty on 8-period means likewise.
- ss_cold mismatch sample 1, 40 % input: no duty (fewer than 40 clk_out periods in the last 50 ns); vctl 0.79–0.83 V,
  `out` runts of 1.1–1.57 V, clk_out at half rate near 50 % / one restoring inverter passed n1's cut-short
  swings as runts, the post-divider took every other one, and the averaging sense read the half-rate clk_out as
  lock / three restoring inverters (full swing or still), a 100 kohm from `out` to filt at every ratio that
  makes the half-rate state unstable, vref at 0.496 vdd for its shift; the duty figure now fails unless clk_out
  rises once in every ckv period (`measure.duty_per_reference`).
- With three inverters alone, the same sample still sat at half rate (0.75–0.83 V, 52.2 %) / the post-divider and
  buffer drop `out` pulses under about 30 % at ss_cold every other time, whole and full swing or not / the
  100 kohm path above; floors on the weak edges cost the range at 60 % input (ss_cold) or 40 % (ff_hot).
- ss_cold mismatch sample 9: "Timestep too small" at 90 ps on the body node of the OTA's filt-side input device
  / the `.ic` start: vctl and filt held at vdd/2 for the operating point and let go at t = 0 (not analysed
  further) / decks start from
  0 V supplies ramped over 2 ns with `uic` (all nodes at 0 V is that state); half of each MIM on filt, vref,
  vint and vctl goes to vdd, so the ramp leaves them near vdd/2.
- With the ramp and an operating point at 0 V supplies, one run stopped on "Error: 2.3e+166 out of range for ^"
  in the xhigh_po body expression of the out-path resistor, during gmin stepping / every device off, so nodes
  float at the operating point / `uic`: no operating point is solved.
- `duty_cycle_uncorrected` gave no value in `signoff sim` at ss_cold ("SIGNOFF_DUTY_IN is not set") / the row has no input
  duty of its own / its run holds the corrector at both 40 % and 60 % input with nominal devices; the mismatch
  runs of `duty_cycle` no longer make the hold run.
- ss_cold, 40 % input, seed 1 mismatch samples 10010, 10014, 10026: clk_out at half rate, no duty / the
  post-divider's select latch powered up at a divided ratio and could not be written in the ~0.4 ns window of
  the corrector's preset pulse at ss_cold; clk_out at ÷2 (53.7 %) balanced the corrector with `out` at 29 % /
  select latches written twice as fast (clocked inverters 3 / 1.5 µm, s0l / s1l inverters p 2 / n 1).
- First runs that end once settled: three of the ten 60 % samples at tt failed, settled at 220 ns in the deck but
  0.08–0.13 % of vdd apart on the waves / `meas avg` divides by a span that follows the time grid near a
  breakpoint / block means by `meas integ` divided by the block's length (below).

## Runs that end once settled

Each closed run of the `dcc` bench (the `duty_cycle` row's, from the preset) and each return to /1 of `dcc_ratios`
now ends once settled, tested inside the transient: clk_out's mean level over each of the last six blocks of 10
periods (60 periods) within 0.07 % of vdd of the others (highest less lowest), tested every 10 periods from 100
periods after the start or the switch, at a breakpoint (`stop when time > T`, the test, then `resume`). The duty
and its figures are then taken over the last 50 of those 60 periods, as before over the last 50 ns. The mean level
follows the duty one for one: the edges at clk_out do not move with vctl. A run that never meets the test runs to
its old length (300 ns from the preset, 300 ns after the switch) and is judged there as before (the loop run: its
10-period means within 0.5 % of the final duty over the final window and clk_out once per ckv period; the return:
its duty over the last 50 ns, with no settling test, as before). So the test only shortens runs: no run passes that
would fail at full length. The bench reads the deck's `settled_at` and tests the same blocks again on the written
waves (`level_spread` in `sulvo/characterise/dcc.py`); a run whose waves do not meet it fails. A run held at half
rate (the false lock above, or the design review's B18, "Review of the built specification": ss_cold, 40 % input, 4
of 30 samples of other draws at half rate) is as steady as a lock and may end at its first test, where
`measure.duty_per_reference` refuses it as before: it fails sooner, never passes (unit test
`test_a_steady_half_rate_clock_reads_settled_and_then_fails_the_duty`). B18 itself is not addressed here.

**Evidence: the longest settling seen.** The test replayed (`level_spread`) on the waves of the clean-clone CI
run of 3ddd99b (the same decks up to the first test; `signoff/sulvo/spec/dcc/`), against the figure at full length:

| case (10 samples each) | ended by the test | end (ns) | duty_pct at 300 ns | duty_pct at the end | move |
|---|---|---|---|---|---|
| tt, 40 % | 2 of 10 | 260–300 (mean 293) | 49.90–50.28 | 49.90–50.28 | −0.031 to 0 |
| tt, 60 % | 10 of 10 | 180–260 (mean 231) | 50.15–50.43 | 50.12–50.41 | −0.075 to −0.006 |
| ss_cold, 40 % | 10 of 10 | 200–250 (mean 234) | 50.80–51.05 | 50.81–51.03 | −0.012 to +0.016 |
| ss_cold, 60 % | 8 of 10 | 220–300 (mean 270) | 50.86–51.10 | 50.84–51.08 | −0.072 to +0.002 |
| ff_hot, 40 % | 0 of 10 | 300 | 49.11–49.54 | as before | 0 |
| ff_hot, 60 % | 9 of 10 | 250–300 (mean 269) | 50.22–50.56 | 50.24–50.59 | 0 to +0.046 |

Loop runs 0.887 of their old simulated time, no duty moved by more than 0.075 %. ff_hot at 40 % input never
settles this tightly within 300 ns: its duty still rises about 0.1 % in each last 20 ns (vctl 6–9 mV), so its
figure keeps that residue, now stated: it reads low, away from 50 %. The old 0.5 % band as the test (50 periods)
would have cut the simulated time to 0.58 and moved a duty by up to 0.95 %. Of the bands tried on the same waves
(0.05–0.10 % over 50 or 60 periods), 0.07 % over 60 moved no duty by more than 0.075 %; over 50 periods it
saved 4 % more time and moved one by 0.080 %; 0.10 % moved one by 0.095 % (60) or 0.31 % (50). Returns to /1
(18 cases): 0.672 of their 300 ns, `duty_return_pct` per case moved −0.022 to +0.086 % (ff_hot 60 % cases
+0.065 to +0.086, still settling at 300 ns; the /2 and /4 40 % cases at ff_hot and /8 40 % at ss_cold are not
ended). The worst per corner: tt 50.28 → 50.30, ss_cold 51.02 → 51.01, ff_hot 50.47 → 50.54 %.

**Before and after at tt** (`signoff sim signoff/sulvo.toml dcc --corner tt -j 3`, schematic, the row's 10
samples at each input duty and the uncorrected row's run with the ratios; the tree before this change, an export
of bf9058d, run beside it at the same time, load 8–14 on 8 cores; `build/sim/dcc-tt-settled`):

| part | ngspice CPU before | after | time points before | after |
|---|---|---|---|---|
| 10 samples, 40 % input | 206.4 s | 211.0 s | 192 868 | 189 596 |
| 10 samples, 60 % input | 220.2 s | 180.3 s | 192 512 | 148 755 |
| hold runs and the six ratio cases | 499.1 s | 467.8 s | 469 008 | 427 563 |
| the bench at tt | 925.7 s (15.4 min) | 859.1 s (14.3 min) | 854 388 | 765 914 |

Figures: `duty_cycle` 49.904–50.434 → 49.912–50.407 % (40 %: 49.904–50.280 → 49.912–50.279; 60 %: 50.154–50.434
→ 50.119–50.407, each sample −0.076 to +0.008 %); `settle_ns` 149–177 / 74–127 → 147–177 / 74–120 (the final duty
it is measured against moved); vctl, the three blocks' powers and `duty_in_pct` within 2 mV, 0.001 mW and 0.001 %.
Runs ended at 260 and 280 ns (40 %, two samples) and 180–260 ns (60 %, all ten); `run_ns` is printed. A run that
goes to 300 ns takes 20 tests: about 57 more time points and edges shifted by under 1 ps (0.35 ps at most up
to 220 ns in tt 60 % sample 5, by hand), so its figures move by the solver's steps alone (sample 1 at 40 %: 50.2801 → 50.2791 %, 22.3 → 23.0 s). `dcc_ratios`: every /N figure equal
(the waves are the same up to the first test, 100 periods after the switch); `duty_return_pct` 50.283 → 50.297 %
(per case −0.013 to +0.041), `vctl_step_mv` 72.40 → 72.26 (per case up to +0.29 mV), `duty_return_first_pct`,
`ratio_errors` 0 and `ratio_periods` 1534 unchanged; the returns ended 130–250 ns after the switch
(`return_ns_*`). One mismatch sample, tt 60 % sample 5: 22.9 → 18.3 s (ended at 220 ns; 19 262 → 14 179 points),
duty 50.2439 → 50.2108 %; alone on a lighter load, the same deck from the CI folder took 17.8 s, and 12.8 s ended
at 220 ns.

ss_cold and ff_hot, samples 1 and 2 at each input duty (`signoff sim signoff/sulvo.toml dcc --corner ss_cold,ff_hot
--samples 2 --at duty_in=0.4,0.6 -j 4`, `build/sim/dcc-corners-settled`, 12 runs with the nominal ones, 219.3 s
ngspice CPU): every run gives its duty and every ended run passes the test again on its waves. Against the CI run's
same samples: ss_cold 40 % 50.996 → 51.010 and 50.903 → 50.896 % (ended at 200, 280 ns), 60 % 51.073 → 51.061 and
50.902 → 50.903 (270, 250 ns); ff_hot 40 % 49.538 → 49.536 and 49.327 → 49.326 (300 ns, not ended), 60 % 50.522 →
50.550 and 50.309 → 50.338 (280, 250 ns). At ss_cold the block means move by up to 0.05 % of vdd with the solver's
steps (the breakpoints' own), close to the band, so where such a run ends varies by some tens of ns (40 % sample 2:
280 ns, 240 in the replay); its duty does not (0.007 %). The ratio cases were not rerun at ss_cold and ff_hot:
their returns above are the replay.

The /N part of `dcc_ratios` keeps its 0.9 µs: the `dcc_divided_ratio_checked` row's 1500 periods set it, not
settling. So the bench's cost falls by 7 % at tt (the replay gives about 11 % of the loop runs and 9 % of the
ratio cases over the three corners, some 4 of CI's 37.9 ngspice CPU-min).

The test's block means are `meas integ` over the block, divided by its length. With `meas avg` (the first
version, `build/sim/dcc-tt-settled-avg`) three of the ten 60 % samples at tt failed: the deck found them settled at
220 ns, the waves did not (spread 0.08–0.13 % of vdd); `avg` divides by a span that follows the time grid near a
breakpoint (0.15–0.2 % high on some blocks, exact on others), while `integ` over the block reads a steady 0.14 %
high on every block, which the spread cancels (sample 1 rerun by hand: the waves' test and the deck's agree to
0.001 % of vdd; it ends at 240 ns).

## Runs from a known-good charge

Where the cost goes (clean-clone CI run of e848b44, `spec/dcc/`): every dcc deck costs about 0.06 ngspice CPU-s a
simulated ns, loop runs and ratio cases alike: 938 s for the 60 loop runs (180–300 ns each), 1133 s for the 18
ratio cases (1.03–1.15 µs), 29 s for the six held runs; 35.0 CPU-min in all. The steps follow the edges, not the
max step: at T/25 (40 ps) the tt loop runs cost the same (15.6–16.9 s against 14.9–21.4 s beside them), the
per-period duty's spread `duty_ripple_pct` rose from 0.09 to 0.25–0.36 % and the 60 % runs no longer met the
settled test (`build/sim/step40-tt`, not kept). The loop's tail is slow: vctl's error falls with a time constant
of about 45 ns at tt 40 % and 120 ns at ff_hot 40 % (10–20 ns means of the CI waves), and the settled test needs
it under about 0.025 % of duty, so a run from the preset, 0.15–0.45 V from its settled vctl, takes 180–300 ns, and
at ff_hot 40 % it never gets there: its duty still rose 0.1 % each 20 ns at 300 ns.

**Start.** Each closed run of the `duty_cycle` row now starts from a known-good charge at 0 V supplies: vint and
vctl at the nominal devices' settled vctl less vdd/2 (the ramp lifts both by vdd/2 through the split MIMs) and
the OTA's diode node d1 at −0.5 V; the ramp, the `uic` start and everything after are as before. The vctl table
(tt 1.068 / 0.732 V at 40 / 60 % input, ss_cold 60 % 0.690, ff_hot 1.306 / 0.644) is the nominal runs' `vctl_v` from
the preset (`build/sim/dcc-tt-before10`, `dcc-nominal-before`); ff_hot 40 % is extrapolated from its nominal run's
20 ns means (each step 0.845 of the last, 1.2719 V at 280–300 ns, so 1.306 V), and the run from the charge
settled at 1.3054 V. The charge on d1 is needed: from 0 V, d1 lands at 1.74 V (the load pfets' gates follow vdd)
and falls to its 0.97 V for about 60 ns at half the tail current, while the output side sinks unopposed: vctl fell
from 1.067 to 1.031 V over 40 ns (plain deck by hand, tt 40 %, nominal devices, 80 ns; `/tmp` only). With d1 at
−0.5 V it lands at about 1.09 V and vctl holds 1.074 → 1.064 V. With the vint and vctl charge alone the tt runs
ended at 220–260 ns (40 %) and cost 10 % less (`build/sim/dcc-tt-start`); with d1, 100–210 ns. vctl lands
(`start_vctl_v`, printed) 3–32 mV above the table: tt 1.078 / 0.737, ss_cold 0.693, ff_hot 1.338 / 0.651 V.

ss_cold at 40 % input keeps the preset. Its narrow first pulses are where the half-rate power-up fault was found
(the post-divider's select latch left at /2, above); a start at the settled vctl gives pulses near 50 % from the
first period, which wrote even the old latch (written from 262 ps pulses, open loop above), so it would hide that
fault. At tt and ff_hot and at 60 % input the preset's pulses are wide or clk_out at /2 reads near 50 %, so that
fault has no state to hold there (the reasons above). The held runs still start from the preset at every corner
(nominal devices, the corrector held there, and clk_out must rise once each ckv period for `duty_raw_pct`); the
ratio cases start from a charge (below).

A run from the charge is judged as every run before: it ends only where the deck's settled test, checked again on
the waves, is met, and one that never meets it runs to 300 ns and must keep its 10-period means within 0.5 % of
its final duty over the final window, with clk_out once per ckv period. The charge moves the start to within
75 mV of each sample's settled vctl, which the preset was 150–450 mV from; a loop that cannot hold an equilibrium leaves it from there as
from anywhere and fails as before.

**Before and after** (`signoff sim signoff/sulvo.toml dcc --corner C [--samples 2] --at duty_in=0.4,0.6 -j 1`, the
tree before (an export of 78ca758) beside this one at the same time, load 4–9 on 8 cores, schematic):

| case | runs | ngspice CPU before | after | run ends before (ns) | after | duty_pct moved |
|---|---|---|---|---|---|---|
| tt, 40 % | samples 1–10 | 179.1 s | 99.6 s | 260–300 | 110–210 | −0.017 to +0.094 |
| tt, 60 % | samples 1–10 | 143.5 s | 93.7 s | 180–260 | 110–200 | −0.003 to +0.103 |
| ss_cold, 40 % | samples 1–2, nominal | 41.8 s | 42.7 s | 200–280 | the same | 0 |
| ss_cold, 60 % | samples 1–2, nominal | 48.1 s | 31.2 s | 250–290 | 160–190 | 0 to +0.008 |
| ff_hot, 40 % | samples 1–2, nominal | 52.6 s | 39.2 s | 300 | 200–270 | +0.63 to +0.76 |
| ff_hot, 60 % | samples 1–2, nominal | 48.0 s | 27.5 s | 250–280 | 100–210 | −0.17 to −0.06 |

Runs `build/sim/dcc-tt-before10` / `dcc-tt-start10` and `dcc-corners-before` / `dcc-corners-start2`. tt:
`duty_pct` 49.912–50.407 → 49.895–50.404 %; vctl within 2.4 mV, the powers and `duty_in_pct` as before. ff_hot at
40 % input moves up by its old residue: from the charge it settles, at about 50.0 % (50.03–50.16), where the preset
run had read 49.33–49.54 % at 300 ns. The runs from the charge against the same decks run to 300 ns without the
test (`build/sim/dcc-tt-start-300ns`, `dcc-ff_hot-start-300ns`, tt samples 1–4 and ff_hot 1–2 at both duties,
nominal too): every early end within 0.072 % of the 300 ns figure; the preset's ends were 0.015–0.083 % below it at
tt, 0.59–0.69 % below at ff_hot 40 % and 0.05–0.11 % above at ff_hot 60 %. `settle_ns` now counts from the charge
(10–95 ns), not from power-up.

The sign-off's ten samples at the other changed cases, from the charge (`signoff sim signoff/sulvo.toml dcc --corner
ff_hot --at duty_in=0.4,0.6 -j 2`, `build/sim/dcc-ff_hot-charge10`; `--corner ss_cold --at duty_in=0.6`,
`dcc-ss_cold-charge10`), against the CI run's (from the preset): ff_hot 40 % 49.738–50.201 % (49.106–49.536),
runs 100–300 ns, 108.8 CPU-s (165.0 in CI); ff_hot 60 % 50.151–50.525 % (50.241–50.584), 100–230 ns, 113.2 s
(159.3); ss_cold 60 % 50.846–51.085 % (50.846–51.088), 100–230 ns, 104.2 s (166.6). Two ff_hot 40 % samples (4, 9),
70–90 mV under the charge's landing, did not meet the test and were judged at 300 ns as before; samples 3 and 10,
whose own settled vctl is near the landing, ended at the first test. The `duty_cycle` row over the 60 runs now
reads 49.74–51.09 % (49.11–51.09 in CI; ss_cold 40 % as before). The loop runs measured here (tt, ss_cold 60 %,
ff_hot) and ss_cold 40 % from CI sum to 658 s against 938 s.

The same charge with vref and filt raised as well (as in the ratio cases below, aimed by 24 ns runs) cost the tt
loop runs the same (215.5 against 210.3 s for the 22 runs, `build/sim/dcc-tt-charge10`) and left a slow drift that
the settled test took for settled: sample 2 at 40 % ended at 100 ns at 50.243 %, 0.17 % above its 300 ns value. The
loop runs keep the charge on vint, vctl and d1 alone.

**Ratio cases from a known-good charge.** The `dcc_ratios` cases (nominal devices) now start from the nominal
settled vctl at their ratio and input duty (the 100 ns means at 500–900 ns of the CI run of e848b44; ff_hot at
40 % extrapolated, each 100 ns step about 0.7 of the last: 1.421 / 1.404 / 1.369 V at /2 / /4 / /8, which the runs
then held at 1.423 / 1.403 / 1.372 V), with d1 as above and vref and filt raised to near 0.496 vdd (they land at
0.43 and 0.44 of vdd from 0 V; unraised, vctl fell 20 mV in the first 16 ns at /2 and took 100 ns and more to come
back at half gain, by hand at tt). Each charge is aimed below by the lift that 24 ns runs of its deck showed
(−9 to +45 mV); vctl then lands within 1.5 mV of the table (ss_cold 1.4–3.7 mV under). So the duty windows open at
100 ns (300 before) and vctl's reference is at 100 ns (600 before), and the runs at the ratio are 1.27 µs at /2 and
0.4 µs at /4 and /8 (0.9 µs at each before): /2 gives the most periods a ns, so the `dcc_divided_ratio_checked`
count stays at 1529–1530 (1534 before; row 1500, 4–5 periods less margin). The return to /1 and its test are as
before.

Same-time runs of the tree before (pool of one ratio case at a time in both trees for the comparison, so that two
decks ran at once; `signoff sim signoff/sulvo.toml dcc --corner C --samples 0 -j 1`, schematic, load 4–15):

| corner | ratio cases' CPU before | after | figures moved (before → after) |
|---|---|---|---|
| tt | 433.4 s | 343.4 s | `vctl_excursion_mv` 4.37 → 1.52; `dcc_out_duty_min_pct` 48.40 → 49.80 (/8, 40 %) |
| ss_cold | 408.8 s | 322.5 s | `vctl_excursion_mv` 0.08 → 2.65 (/2, 60 %: the start's last mV); `dcc_out_duty_min_pct` 48.39 → 48.31 |
| ff_hot | 417.1 s | 358.1 s | `vctl_excursion_mv` 37.5 → 2.7; `dcc_out_duty_min_pct` 46.21 → 49.05, max 50.97 → 50.65; `vctl_step_mv` 105.3 → 116.0 |

Runs `build/sim/dcc-C-ratios-before` and `dcc-C-ratios-charge` (C = tt, ss_cold, ff_hot). Unchanged to the printed
digits or within 0.03 %: `vctl_div_v` at tt and ss_cold (within 1.1 mV), `clk_out_duty_div_pct`, `ratio`,
`ratio_errors` 0, `duty_return_pct` (tt 50.297 → 50.295, ss_cold 51.010 → 51.012, ff_hot 50.542 → 50.535 %), the
held runs' `duty_raw_pct` and `raw_vctl_drift_mv`. Where the preset's runs were still settling at the ratio the
figures moved to the settled state: at ff_hot 40 % vctl at the ratio is 11–22 mV higher, so `vctl_step_mv` grew by
the same, `vctl_excursion_mv` no longer holds the settling (it was the largest move of vctl's 8 ns means, 20–38 mV,
from 600 ns on), and `dcc_out_duty_min_pct` no longer holds it either (the old minimum was read where vctl was still
rising, 300 ns on). At ss_cold, where the preset's runs had settled by 600 ns, `vctl_excursion_mv` now reads the
start's last 1–3 mV from 100 ns (0.1–2.7 mV against 0.0006–0.08) and `dcc_out_duty_min_pct` 0–0.31 % lower. `duty_return_first_pct` (10–20 ns after the switch) moved −0.83 to +0.32 % with the switch's time (1.27 µs or
400 ns, 900 ns before) and the state it meets. The return runs end at the same times within 50 ns (the ff_hot 40 % cases at /2 and /4 still run to
300 ns, as before).

**The bench.** The tt ratios of loop-run CPU and the ss_cold and ff_hot samples' ratios applied to the CI run's
loop runs (938 → about 646 s), and the three corners' ratio-case ratios (1259 → 1024 s, 0.813) to its 1133 s (about
921 s), with the held runs' 29 s: about 1596 s, 26.6 CPU-min against 35.0 (−24 %). Not met: the target was 20.
What is left is set by the loop's tail (45–120 ns) against the settled test's tolerance, and by the ratio row's
period count, which the 1.27 µs at /2 carries; loop runs from each sample's own settled state would end near
100 ns, but no start known before the run gives that state. Not run: the
ss_cold and ff_hot loop samples 3–10 (the sign-off's), the ratio cases' long run (`make dcc-long`), `make dcc-yield`.
