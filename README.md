# Sulvo

Sulvo is a fractional-N clock generator IP for an SoC on SKY130 (1.8 V ± 5 %, −40 to 125 °C): a bang-bang
digital PLL that synthesises 500–1000 MHz from a 50 MHz reference, with frequency aid on the coarse DCO bank,
a DTC that cancels the ΔΣ error, a duty-cycle corrector and a ÷1/2/4/8 post-divider (down to 62.5 MHz).
Circuits are hand-written SPICE on the kit's devices, the logic is SystemVerilog, benches are ngspice decks
written by Python scripts, and the closed loop runs in ngspice with the logic in `d_cosim` (Verilator).

```
ref 50 MHz ─ refbuf ─ ckref ─┬─────────────► bbpd ─ early ───────────────┐
 (50 Ω, 1 ns edges)   cklogic└─────────────► dzd ─ out, sign ─────┐      │
                          │                   ▲ ckfb               ▼      ▼
                          │   ┌─ dtc ◄── dc, df ──────────── logic (ckref falling edge):
                          │   │   ▲ ckdiv_rt                 band search · FA PI (coarse ±1, λ1 jump) · BB PI (fine)
                          │   │ retime ◄── mmd ◄── p ─────── ΔΣ (p, residue → DTC) · LMS · lock · sequencer · registers
                          │   │   ▲ ckv  ▲ ckv                       ▲ clock
                          │   └── dco (3-stage ring, 9-bit coarse + 8-bit fine MIM banks) ◄── coarse, fine
                          │        └ ckv ─► dcc ─► postdiv ─► outbuf ─► clk_out (200 fF)
                          └───────────────────────────────────────────────┘   ▲ duty sensed at clk_out
```

## Results

The specification's rows (`signoff/sulvo.limits.toml`) and the project's own rows (`signoff/sulvo.toml`), with
where each stands. View: *schematic* = transistor netlists with estimated wire loads; *extracted* = the drawn DTC
from its layout (Magic, C only) with the other blocks' schematics; *model* = the sampled loop model on that
corner's block simulations; *RTL* = the logic in Icarus or Verilator. The DTC is the one block drawn: every bench
that holds it runs its extraction, so their figures are *extracted* for the DTC and *schematic* for the rest. Runs: `signoff sim signoff/sulvo.toml BENCH --corner C` on the design as committed
(development runs, one bench at one corner, other benches running beside them), unless a row names another.
The loop's figures are noiseless: its residual is the bang-bang limit cycle, not random jitter.

| row | specification | tt / ss_cold / ff_hot | view, run | state |
|---|---|---|---|---|
| `dco_range_high` | fmax ≥ 1000 MHz | 1461.6 / 1080.4 / 1776.2 MHz | schematic, `dco` | met |
| `dco_range_low` | 100 ≤ fmin ≤ 500 MHz | 313.3 / 194.3 / 453.0 MHz | schematic, `dco` | met |
| `dco_band_overlap` | ≥ 30 % | 52.1 / 50.5 / 51.5 % (worst at code 30) | schematic, `dco` | met |
| own `dco_coarse_monotonic`, `_steps_checked` | 0 wrong-sign coarse steps of ≥ 10 measured | 0 of 10 at each corner | schematic, `dco` | met |
| own `dco_startup` | ≤ 20 ns after a 5 ns supply ramp | ≤ 0.31 / 0.84 / 0 ns (codes 0/0, 256/128, 511/255) | schematic, `dco` | met |
| `divider_moduli`, `_checked` | 0 errors, 24 moduli | 0, 24 at each corner (DCO at fmax) | schematic, `divider` | met |
| own `divider_loop_rate_*` | 0 errors, ≥ 44 periods, N stepped every period at 10/11 (500 MHz) and 20/21 (1000 MHz) | 0 of 48 at each corner; p register held high ≥ 1.04 / 0.98 / 1.06 V, low ≤ 0.12 / 0.04 / 0.68 V | schematic, `divider` | met |
| `dtc_range` | ≥ 2.0 ns | 3.667 / 6.093 / 2.441 ns (LSB 1.26 / 2.19 / 0.80 ps, INL 0.14 / 0.32 / 0.16 %) | schematic, `dtc` | met |
| own `dtc_step_*` | one ckfb edge per input edge, delay of the latched code ≤ 5 ps, latch closed ≥ 1 ns before the code changes, ≥ 80 changes | 0 extra/missing/runt edges; 1.20 / 1.27 / 0.65 ps; 2.31 / 1.33 / 2.80 ns; 80 changes | schematic, `dtc_step` (CI's one-pass sweep) | met |
| `postdiv_ratios`, `_checked` | 0 errors, 4 ratios | 0, 4 at each corner | schematic, `postdiv` | met |
| `duty_cycle` | 50 ± 2 % at 1000 MHz, 40 % and 60 % in, 10 mismatch samples | 40 % in: 50.03–50.25 / 50.81–51.12 / 49.19–49.59 %; 60 % in: 50.23–50.51 / 50.95–51.19 / 50.15–50.53 % (60 of 60 runs) | schematic, `dcc`, 10 samples | met |
| `duty_cycle_uncorrected` | reported only | 40.24 / 36.12 / 41.59 % (40 % in), 61.05 / 72.87 / 61.49 % (60 % in) | schematic, `dcc` | stretch |
| own `dcc_divided_*`, `dcc_return_duty` | post-divider input 45–55 % at ÷2–÷8; clk_out 48–52 % 300 ns after the return to ÷1 | 48.32–50.59 / 48.49–50.02 / 46.13–51.02 %; return 50.20–50.40 / 51.00–51.10 / 50.05–50.28 %; 0 ratio errors of 1570 | schematic, `dcc_ratios` | met |
| `power` | ≤ 35 mW at 1000 MHz, tt | 10.19 mW at 1001.3 MHz (logic not included) | schematic, `power` | met |
| `lock_typical` | locked at 812.5 MHz, tt | locked = 1: first error 523 ps against the ±381 ps window, two aid actions, inside the window from 180 ns; second step (0.5·τ_dz at cycle 16) settled in 180 ns; lock flag set, aid idle over the last 64 cycles; 0 ckv count errors in 80 cycles | schematic, `loop`, every block transistors, logic in `d_cosim` (clean-clone CI run) | met |
| `lock_typical_transistors` | ≥ 80 cycles, tt | 80 | schematic, `loop` | met |
| `lock_frequency` | ±100 ppm | +8.7 / +3.5 / −3.6 ppm over 54 / 53 / 42 settled cycles; residual −16.8 / −23.8 / +5.0 ps mean, 21.0 / 15.6 / 17.8 ps RMS (noiseless: the bang-bang limit cycle) | tt: schematic, `loop`, every block transistors; ss_cold, ff_hot: its `standin_settle` run (DCO stand-in, the rest transistors); clean-clone CI run | met |
| `frequency_aid_acts` | ≥ 1 | 2 / 2 / 2 (ss_cold, ff_hot: `standin_settle` run) | schematic, `loop` (clean-clone CI run) | met |
| `lock_corners`, `_transistors` | every corner; ≥ 10 transistor cycles | tt as above (80 cycles). ss_cold / ff_hot in two runs: `standin_settle` (DCO stand-in fitted to the corner's DCO grid, off it by ≤ 1.71 / 0.89 ps; divider, DTC, detectors and output path transistors; 80 cycles) locked, first error 643 / 433 ps against ±481 / ±306 ps, settled in 140 / 280 ns, second step in 240 / 460 ns; `transistor_run` (every block transistors, 16 cycles from that lock, aid off, fine trimmed to the transistor DCO: −1207 → +112 / −1196 → −150 ppm open loop) 0 ckv count errors in 16, inside the window before a 240 / 153 ps step at logic cycle 3, seen as 268 / 140 ps, fine moved −25.4 / −26.8 LSB against it, −11 / −4 % of it left at the last cycle; locked = 1, 16 transistor cycles | schematic, `loop` (clean-clone CI run) | met |
| `model_agreement` | ≤ 20 % | 13.3 / 4.4 / 33.3 %: tt both steps; ss_cold and ff_hot the short transistor run's 0.5 τ_dz step (at ff_hot settled in 6 cycles, the model in 8; RMS 14.2 %: the run is a decision apart from the model just before the step, and the proportional step keeps them ~25 ps apart). DTC scale fitted on the run's edges 1.011 / 1.004 / 1.022 (the loop decks' integration makes the DTC 1–3 % long) | model against schematic, `loop` (clean-clone CI run) | met at tt, ss_cold; pending at ff_hot after three attempts (best 15.1 %, on the map before the stage weights) |
| `hop_settling` | ≤ 30 µs | 9.48 / 6.48 / 13.46 µs (the fine bank's carry on, as the registers reset it) | model, `model` (clean-clone CI run) | met |
| `cold_start` | ≤ 100 µs | 11.03 / 11.91 / 11.85 µs (worst of DTC gain presets 0.7, 1.0, 1.3 of the measured) | model, `model` (clean-clone CI run) | met |
| `loop_bandwidth`, `jitter` | 1–5 MHz; ≤ 12 ps | noise estimates not built (the model's linear form agrees with its sampled run within −4.5 / −5.5 / +0.2 % in bandwidth on a seeded test stimulus, which is no noise estimate) | — | pending |
| `fractional_spur`, `dtc_gain_error` (and `_mismatch`) | ≤ −35 dBc over N = 16 + k/64 and a tap boundary; ≤ 1 % at 812.5 MHz; 5 mismatch samples at tt | −37.7 / −36.3 / −42.2 dBc; gain error 0.12 / 0.15 / 0.17 %; samples −32.0, −40.9, −38.4, −38.6, −32.9 dBc and 0.26, 0.17, 0.04, 0.13, 0.04 % (stage weights preset at 2^k taps and learned, high-passed gain LMS; noiseless model). Samples 1 and 5 miss on the fine stage's own INL (6 ps at tt) | model on the schematic DTC and detector runs of each corner and sample, `spur` (clean-clone CI run) | met; pending: the spur under mismatch, after three attempts |
| `logic_bench`, `_cases`, `logic_short_dtc`, `logic_hop` | 0 failures, ≥ 6 cases, short DTC flagged, hop settled | 0 failures, 9 cases (cold start and 600 → 850 MHz hop at each corner, short DTC, fractional hop N 10.25 → 19.75 at ff_hot with LMS, stage weights learned from 2^k presets on tt sample 1's stage errors), flagged, hop 8.42 / 8.60 / 9.00 µs; fractional hop 17.1 µs, DTC gain rescaled by N_old/N_new, 0.24 % off after the LMS, no cal_error; stage weights: DTC code error 32.0 → 3.9 ps | RTL (Icarus, cocotb) around the model, `logic` | met |
| `logic_reset`, `_checked` | 0 unknown, ≥ 24 bits | 0 of 73 output bits | RTL (Icarus), `reset` | met |
| `logic_routed`, `_slack_*` | flow rows | not built | — | pending |

Model agreement (`model_agreement`; `model/agreement.py`, its inputs in [the model note](doc/notes/model.md)):
the sampled model runs from the transistor run's presets and first measured error with the same kick, and for
each step (the aid step from the 1.5·τ_dz start, edges 1–15; the bang-bang
step of the 0.5·τ_dz kick, edge 16 to the end) the error is the larger of |settling-time difference| over the
transistor's settling time (lockfig's criteria: inside the window; back within a quarter of the kick) and the
RMS trajectory difference over the step's size; the figure is the worse step. The fixed delays, the DCO's
period at the presets, the BBPD zero and the DTC's scale (a fit of each edge's delay against the table's delay
of the model's code on it) are measured in the same bench run.

DTC calibration (`rtl/dtc_map.sv`, `rtl/lms.sv`; [the logic note](doc/notes/rtl.md)): the DTC's binary coarse
stages miss 2^k taps by 5–30 ps under mismatch, so the logic maps the residue's delay onto learned stage
weights (successive approximation, MSB first; the fine range, above 1.3 taps, takes the largest carry step),
each weight trained by a sign-sign LMS on its stage bit. The gain LMS correlates the decision with the residue
less its 2^-2 low-pass (sign-data, register `lms_hp`, reset 2): the sign-sign form settled 0.9–2.5 % off at slow
fractions and set the noiseless loop's own spur floor near −30 dBc (`make model-spur-floor`,
[its result](doc/notes/spur_floor.txt)). With the weights learned, the gain register alone no longer carries the
DTC's scale: `dtc_gain_error` is the realised DTC delay per residue against the DCO period over the record.

Plots (each from a committed generator): `doc/lock_transient.png` (the tt loop run above, `doc/plots.py`),
`doc/dco_tuning.png` (the `dco` runs at three corners, `doc/plot_dco.py`), `doc/hop.png` (the tt `model` run,
`doc/plot_hop.py`). Rows not met stand in `signoff/pending` with their reason; CI prints that list.

The model is bit-true to the RTL (60 000 random cycles against Verilator, every output, `tests/test_model_rtl.py`),
and its aid and bang-bang settings come from a committed sweep (`make model-sweep`: 894 of 900 cases lock within
125 cycles). A fault (`tests/faults/lms_sign.patch`, the DTC gain's LMS sign flipped) must fail the logic bench.

Drawn DTC (`layout/dtc.py`, Magic; `make layout`; [layout in the DTC note](doc/notes/dtc.md#layout)):
116.2 × 114.6 µm, 13 313 µm² (`dtc.area_um2`), 1262 fF of extracted wiring (`dtc.wiring_fF`, C only), DRC
clean in the kit's KLayout deck and Magic's full rules, LVS matched (netgen): the `sulvo_dtc` configuration's
part of the clean-clone CI run of 9fd50bf, repeated on a01fa48 (`signoff run signoff/sulvo_dtc.toml --only
lock,drc,lvs,pex,faults`). `doc/dtc_layout.png` is rendered from the built GDS by `doc/plot_layout.py`. The benches
simulate Magic's extraction with parallel devices merged (`layout/extract.py`: 387 instances for 1023, delays
within 0.06 ps of the unmerged netlist, half its time); signoff checks that netlist against the schematic and
Magic's own capacitance. Its own configuration, `signoff/sulvo_dtc.toml`, holds the DTC alone; its bench drives
it from the retime flop and loads it with the BBPD and DZD, those three from their schematics. Its rows, extracted
(`signoff run signoff/sulvo_dtc.toml --only spec`, development run of f0ed70a; the CI run of 9fd50bf gave the
same to 0.1 %): range 3.496 / 5.464 / 2.477 ns (row ≥ 2.0), fine range 1.84 / 2.18 / 1.51 taps (own row ≥ 1.3),
both met; reported: tap 106.5 / 164.7 / 76.3 ps, fine LSB 1.56 / 2.85 / 0.92 ps (the plan's 2 ps passed at
ss_cold), INL 0.62 / 0.60 / 0.63 % (coarse stages 3 and 4 long by up to 0.4 tap; the stage weights learn them),
t0 1.08 / 1.57 / 0.82 ns. The extracted line first ran 1.34–1.43× slower than its schematic (1.8 fF of wiring a
tap node beside its MIM) and its fine stage spanned 0.85–1.10 taps: the line's inverters are now 2× and the fine
drivers 0.8×. A fault (`tests/faults/dtc_fine_via.patch`, one fine MIM drawn without its top-plate via) fails LVS.

The rows of the benches that hold the DTC (`loop`, `model`, `spur`, `divider`, `power`, `dtc_step`, `dtc`) in
the table above are from before the DTC was drawn, unless said here. On the final extracted DTC (development
runs of f0ed70a, `signoff sim … --samples 0`, one bench at one corner, other runs beside them):

| row | before (schematic DTC) | extracted DTC | run |
|---|---|---|---|
| `fractional_spur` | −37.7 / −36.3 / −42.2 dBc | ss_cold −36.6, ff_hot −46.0 dBc (tt −39.4 on the netlist before the stage 3/4 heads were strengthened) | `spur` |
| `dtc_gain_error` | 0.12 / 0.15 / 0.17 % | ss_cold 0.002, ff_hot 0.031 % (tt 0.010) | `spur` |
| own `dtc_step_*` | ss_cold: 0 edges wrong, 1.27 ps, margin 1.33 ns | ss_cold: 0 extra, missing or runt edges, 1.29 ps, margin 1.024 ns (row ≥ 1.0: 2 % left), 80 changes | `dtc_step` |
| `power` | 10.19 mW at tt | 10.27 mW at 1000.8 MHz | `power` |
| `hop_settling`, `cold_start` | 9.48, 11.03 µs at tt | 9.46, 11.07 µs | `model` |
| `lock_typical`, `_transistors`, `lock_frequency`, `frequency_aid_acts` | locked, 80 cycles, +8.7 ppm, 2 at tt | locked = 1, 80 transistor cycles, −11.0 ppm over the settled cycles (residual −15.9 ps mean, 21.4 ps RMS, noiseless), 2 aid actions; 59 min for the whole bench here | `loop` at tt |
| `model_agreement` | 13.3 % at tt | 24.3 % at tt (DTC scale 0.983 fitted on the run's edges): missed, on the pending list | `loop` at tt |
The spur under mismatch, the loop at the corners, `divider` and the other corners of these benches were not run
on the drawn DTC; the whole-IP configuration did not complete in CI (below).

## Sign-off

The project needs the `signoff` command (installed on the project's machines; `signoff help`). It builds
nothing: it runs the benches named in `signoff/sulvo.toml` (the IP) and `signoff/sulvo_dtc.toml` (the drawn DTC:
DRC, LVS, extraction, its delays) at every corner and holds each figure to the locked rows. Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every
failure is on the pending list.

## Use

On a fresh machine, from the project's root:

```
python3 -m pip install -r requirements.txt && make test     # build the d_cosim model, run the tests (~2 min)
make layout                                                 # draw the DTC (GDS) and extract it (~10 s)
make loop                                                   # the closed loop at tt on transistors (~15-22 min)
```

`make BENCH CORNER=tt|ss_cold|ff_hot` runs one bench at one corner (benches: loop model dco divider dtc dtc_step
detector postdiv dcc dcc_ratios power spur reset logic); `make signoff` runs the whole sign-off, as CI does
(`bash .ci/run`). Longer sweeps, with their recorded results in the block notes: `make dtc-step-full`,
`make dcc-long CORNER=C`, `make model-sweep`, `make model-corners`, `make model-detector-costs`. The Python packages the project imports
are numpy, scipy, control, matplotlib, pytest and cocotb (`requirements.txt`, pinned).

## Blocks

| block | job | MOSFETs | MIMs | poly-R | bench, time |
|---|---|---|---|---|---|
| `refbuf` | reference buffer, ckref and the logic's inverted clock | 6 | 0 | 0 | `detector` |
| `dco` | 3-stage ring; 9-bit coarse bank of one instanced unit cell with per-bit bias dividers, 8-bit fine bank on a MIM-divided node | 103 | 27 | 44 | `dco`, 5.5–8.1 min |
| `mmd` | 2/3-cell divider 8–31, TSPC, p registered on its output | 163 | 0 | 0 | `divider`, 7.6–8.6 min |
| `retime` | TSPC flop on ckv | 11 | 0 | 0 | `divider` |
| `dtc` | binary-staged inverter line (31 taps) + 7-bit switched-MIM fine, code latched when the whole path is idle; drawn (116.2 × 114.6 µm) | 292 | 83 | 12 | `dtc`; `dtc_step`, ~9 min at ss_cold |
| `bbpd` | StrongARM + SR latch | 23 | 2 | 2 | `detector` |
| `dzd` | PFD with delayed reset, RC window line | 64 | 1 | 1 | `detector` |
| `dcc` | integrating duty-cycle corrector (OTA, RC sense, three restoring inverters, sense of its own output) | 26 | 9 | 7 | `dcc`, 6.5–9.2 min (10 samples, both duties); `dcc_ratios`, 9.4–11 min |
| `postdiv` | ÷1/2/4/8, glitch-free select | 79 | 0 | 0 | `postdiv`, 35 s |
| `outbuf` | tapered inverters into 200 fF | 4 | 0 | 0 | `postdiv`, `dcc` |
| **all** | `circuits/sulvo_analog.spice` | **771** | 122 | 66 | `loop` at tt: 25.6 min (presets 4.4, open-loop run 2.1, 80-cycle settling run 19.0 at 16.0 ms a time point); `power` 1.8 min at tt; `model` 6.9 min at tt (`signoff sim`, load 6–9), 15–16.5 in CI; `spur` 3.5–4.8 min a run |

CI time on the machine of the drawn DTC's runs: **not within the limit**. This 8-core machine runs the same
ngspice decks at about 3× the CPU seconds of the machine whose runs are tabulated below (the `divider` bench's
decks at tt: 2573 s against 843 s; its large decks cost the same with the schematic or the extracted DTC, 57 s
each for 60 ns side by side; a 20 M-iteration Python loop takes 6.5 s). The whole `.ci/run` on a clean clone of
9fd50bf (empty HOME, shared/ read-only beside it) was stopped at 55 min: `make test` 257 passed; `signoff run
signoff/sulvo_dtc.toml` ended SIGNOFF FAIL on its rows only, judged as schematic while the retime flop and the
detectors were listed as its cells (fixed in f0ed70a, above); the whole-IP run had finished `dco` (29–30 min a
corner), `dtc` (13–21), `postdiv` and `dcc`, and had only started `loop`, `model` and `power` 43–44 min in, with
`divider` still running. At about 1 200 CPU-minutes for the whole sign-off here (the runs below, scaled by the
measured 3×), a run needs about 150 minutes on eight cores, over CI's 120-minute limit, with or without the drawn
DTC; it was not run again.

Whole `.ci/run` on a clean clone of 85cd6a4 with an empty HOME (the 8-core machine of that session, nothing else running): 48.6 min (2916 s), tests 253 passed, `signoff run` SIGNOFF OPEN (43 of 51 spec items passed, every failure on the pending list; fault `lms_sign` caught; lock PASS). The figures above marked clean-clone CI run are from it (the spur, loop, model and logic rows; the block rows' circuits are unchanged since 4919906). Its per-bench minutes were not tabulated here; the table below is from the run of 4919906:

Whole `.ci/run` on a clean clone of 4919906 with an empty HOME (an 8-core machine of an earlier session, nothing else running):
41.8 min (2510 s), tests 228 passed, `signoff run` SIGNOFF OPEN (41 of 51 spec items passed, every failure on
the pending list; fault `lms_sign` caught). Wall minutes of each bench run in it (tt / ss_cold / ff_hot):

| bench | minutes | | bench | minutes |
|---|---|---|---|---|
| `loop` | 27.8 / 29.2 / 29.8 (presets 6.4 / 7.3 / 7.2, four block runs at once; tt settling 19.7; corners: stand-in settling 13.9 / 14.8, transistor run 2.8 / 3.0, the rest open-loop runs) | | `dtc_step` | 6.6 / 6.6 / 5.5 |
| `model` | 11.3 / 10.1 / 12.2 | | `dcc_ratios` | 6.8 / 6.3 / 4.6 |
| `divider` | 10.4 / 9.9 / 10.6 | | `dcc` (20 sample runs) | 9.8 / 7.5 / 6.4 summed, 0.2–0.5 each |
| `dco` | 7.7 / 7.5 / 7.9 | | `dtc` | 3.2 / 4.2 / 2.7 |
| `spur` | 7.8 / 7.1 / 5.3; five samples at tt 32.6 summed | | `postdiv` | 0.3 / 0.3 / 0.4 |
| `power` | 4.8 (tt) | | `logic`, `reset` | 0.1, 0.0 |

The wall minutes add up to 304; `dco`, `divider`, `dtc_step`, `dcc_ratios`, `model` and `spur` run two ngspice
at once and `loop` four while it measures its presets, so the CPU time is between 304 and about 480
core-minutes: over the ~240 that a 2-core machine would need to finish within CI's 120 minutes (not met).
`signoff` started the benches in the order of their rows in the locked limits (the DCO's first, the loop's
seventh, 11.1 minutes in), then the own rows' benches; the loop at ff_hot and `dcc_ratios` at ff_hot ended
last, near 41 min. The run before it, of 48ab202 (before the detector bench's driver fix and the loop's full DTC
table), took 33.9 min. Other bench times are from development runs on this machine with other benches running
beside them.

Bench CPU: each deck's log now ends with its ngspice CPU time (`* ngspice CPU time: N s`). Cuts, each measured
before and after by `signoff sim signoff/sulvo.toml BENCH --corner tt` on this machine (load 6–9 from other
work; schematic), with the figures of both runs:

| bench | change | wall min (ngspice CPU s), before → after | figures before → after |
|---|---|---|---|
| `power` | DCO scan on codes that only add bank bits (0, 32, 48, 56, 60, 124: no off-drain waits; the 0–128 scan in 16s and 32s waited 180 of its 300 ns); whole-top run 60 ns, averaged over 20–60 ns (the 20 ns means of the 100 ns run agree within 0.03 % from 20 ns on) | 3.8 → 1.8 (226 → 104) | coarse 56 → 56; 10.1932 → 10.1917 mW; 1001.28 → 1000.77 MHz |
| `divider` | loop-rate decks run beside the DCO pre-run, not after the DCO decks; their pulse-clock pre-runs at the stepped decks' T/40, not 12 ps | 8.3 → 7.7 (852 → 843) | identical: 0 errors, 24 moduli, 102 periods; 0 of 48 at the loop rates; held 1.041 / 0.118 V. ff_hot after: 7.2 min (786 s), the same counts, held 1.060 / 0.679 V as in CI |
| `model` | retime deck on the pool, not alone after it; detector decks after the dense DCO runs, so those start as the ladder ends | 7.0 → 6.9 (749 → 758; before: deck wall times, that run logged no CPU) | identical, all 48 figures |

ngspice CPU of one run at tt after these changes (same machine and load, s):

| bench | decks | total |
|---|---|---|
| `divider` | DCO pre-run 75, stepped 268 + 310, DTC deck 81, loop-rate 7 + 38 + 7 + 56 | 843 |
| `model` | ladder 82, DTC codes 73, dense 156 + 175, fine-255 99, detector 46 + 97, retime 30 | 758 |
| `dtc_step` (unchanged) | fast run 212, slow run 241 (4.0 min wall) | 453 |
| `dco` (unchanged) | bands 254, fine 137, start-up 25 (4.3 min wall) | 417 |
| `power` | scan 61, whole top 43 | 104 |

Expected CI saving: `power` ~2 core-minutes (tt only), `divider` ~0.5 over its three corners (and ~0.6 min of
wall a corner), `model` none in CPU (its longest chain is already near half its CPU): ~2.5 core-minutes in all,
under 1 % of CI's CPU, so CI's time stays near where it was. `dco` and `dtc_step` gave the CI figures (fmax
1461.56 MHz, overlap 52.13 %; 0 extra edges, 1.20 ps, 2.31 ns, 80 changes). Looked at and not cut, with the reason:

- DCO waits (`dco`, `model`, `power`, `divider`): in the tt `model` run's dense deck the period after bits 4–6
  turn off (112 → 128) is still 0.12 ps long 58 ns after the change and 0.06 ps at 62 ns; after bit 3 (79 → 80),
  0.02 ps at 30 ns: the 60 and 30 ns waits are what the 0.02 ps averages need.
- DCO time step: a step of T/57 at each dense run's fastest code (18 and 24 ps at tt) took the `model` bench's
  dense runs from 330 s (deck wall) to 222 CPU-s, but read those codes 250–620 ppm (0.4–0.9 ps) slow against the 12 ps runs,
  10–20 % of a carry's step: kt_812 −3.8 % (−0.9 % with the fine-255 codes in the same runs), `hop_settle_us`
  8.50 → 9.7, `hop_fa_actions` 117 → 133. Every DCO deck keeps 12 ps.
- `divider` pre-run (160 ns): ckv's period still drifts 0.1 % between 30 and 100 ns (bank drains), and the
  stepped decks' output edges already run 0.61 ns off plan by their end at tt (pre-run at 12 ps, stepped decks at
  T/40: 684.0 against 684.6 ps) of the 1.7 ns left at N = 8. The DTC deck's retime lag moves 64.2 → 63.4 ps over
  its 100 ns.
- `dcc`: settles in up to 224 ns of the 250 ns before its 50 ns window (ff_hot, 40 %), step T/50. `dcc_ratios`:
  its periods row needs 1500 of the 1570 it counts; step T/50. `dtc_step`: 80 code changes, the row's minimum;
  `trtol=0.2` sets the DTC's ps accuracy.
- KLU (the tt model run's decks rerun by hand, two at once, with the sign-off `.spiceinit`): the DCO ladder deck 5 % less CPU, periods the same to 0.0001 ps; the DTC code deck 17 % less, but its
  delays moved up to 0.8 ps (most in the first codes, after the operating point). Not taken.

CI's minutes run about 2–3.5× these `signoff sim` ones (`power` 13.0 there, 3.8 here before the cut): eight bench
runs at a time, five of them with two ngspice each, on eight cores. Block design notes:
`doc/notes/` (the model's in `doc/notes/model.md`, the logic's in `doc/notes/rtl.md`); design failures with their
causes and fixes: `doc/design_notes.md` and the block notes; the reviews: `doc/design_review.rst`.

## Layout of the project

| folder | what |
|---|---|
| `circuits/` | one `.subckt` a block, and `sulvo_analog.spice`, the blocks wired together |
| `rtl/` | the logic (SystemVerilog): loop filters, modulator, band search, LMS, lock detection, sequencer, registers, product top; `cosim/` its `d_cosim` wrapper, built by `make cosim` |
| `sulvo/` | bench scripts (`sulvo/benches/`), ngspice runs (`spice.py`), measurements (`measure.py`, `lockfig.py`) |
| `model/` | the sampled loop model, bit-true to the RTL; block fits, the z-domain linear form, the spur spectrum |
| `tests/` | pytest tests, RTL benches (`tests/rtl/`), cases (`tests/cases/`, with their generator), faults (`tests/faults/`) |
| `layout/` | the DTC's layout script (Magic) and its extraction for simulation |
| `signoff/` | configurations (the IP, the drawn DTC), locked limits, the pending list |
| `doc/` | design notes (failures, causes, fixes), the review tables, block notes, plots and their generators |
