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

Every row of the specification (`signoff/sulvo.limits.toml`, `signoff/sulvo_dtc.limits.toml`) and the project's
own rows, with limit, figure, view and run, stand in [the datasheet](doc/datasheet.md#figures), beside the pins,
registers, modes and open items. View: *schematic* = transistor netlists; *extracted* = the drawn DTC from its
layout (Magic, C only) with the other blocks' schematics (every bench that holds the DTC runs its extraction);
*model* = the sampled loop model on that corner's block simulations; *RTL* = the logic in Icarus. The loop's
figures are noiseless: its residual is the bang-bang limit cycle, not random jitter. Where each part stands:

| part | rows | state |
|---|---|---|
| DCO, divider, post-divider, DCC | `dco_*`, `divider_*`, `postdiv_*`, `duty_cycle`, own coarse, start-up, loop-rate and divided-ratio rows | met at every corner (schematic; DTC extracted in `divider`) |
| DTC, drawn | `dtc_range`, `dtc_extracted_*`, own code-step rows; DRC, LVS, extraction | met (extracted); `sulvo_dtc` SIGNOFF PASS |
| power | `power` | 10.28 mW at tt, analog blocks (extracted DTC); logic 9.46 mW beside it (routed flow, 10 % of nets toggling a cycle, the flow's fifth run, not rerun) |
| loop | `lock_*`, `lock_frequency`, `frequency_aid_acts`, `model_agreement`, own `tracking_*` | locked at every corner: at tt on transistors, 80 cycles, −15.3 ppm, 2 aid actions; corners 18 transistor cycles from the stand-in's lock, +2.3 / −16.7 ppm; `model_agreement` 22.2 / 3.5 / 1.1 %: **missed at tt** (row 20 %, pending after three attempts: the bang-bang step settles two reference cycles apart, set by one decision near the BBPD zero; the plant predicts each edge within 1.9 ps rms; design notes). At the shipped tracking gains (tt, 32 cycles on transistors from the stand-in's lock, own rows): all inside the window, 0 aid actions, 0 count errors, residual 2.94 ps RMS about −21.9 ps; the model's 3.19 ps, +0.25 ps apart (row ±1 ps) |
| model | `hop_settling`, `cold_start`, `fractional_spur`, `dtc_gain_error` (and under mismatch) | met in the shipped state: hop 12.26 / 10.0 / 19.9 µs, cold start 12.57 / 15.57 / 14.17 µs, spur −50.0 / −48.2 / −47.4 dBc (−45.9 dBc worst of five mismatch samples; the project's −45 met), gain error 0.007 / 0.088 / 0.027 % |
| noise | `loop_bandwidth`, `jitter` | met; the model bench's noise part ([noise note](doc/notes/noise.md), [phase noise by source](doc/phase_noise.png)), estimates from simulated sensitivities and device noise: bandwidth 2.69 / 1.58 / 2.25 MHz, jitter 2.90 ps at tt (3.25 / 2.32 ps at the corners), tracking step 12/16 fine LSB through the fine code's ΔΣ; the linear form's own check (`model_linear_check`, within 20 %) +6.7 / −18.3 / −1.6 % |
| logic | `logic_bench`, `logic_reset` and their cases | met (RTL): 0 failures in 9 cases, worst integer hop 19.0 µs, the fractional hop 25.3 µs (30 µs judge); reset 0 unknown of 73, with the clock stopped while the pin pulses too |
| flow | `logic_routed`, `logic_routed_cells`, `logic_slack_slow`, `logic_slack_fast`, `logic_power` | pending, no CI bench: the fifth run by hand (before this logic) routed to 0 violations, 18 021 cells, +0.115 / +0.613 ns at the slow corner, +2.698 / +0.191 ns at the fast one, 9.46 mW (row 4 mW); [flow note](doc/notes/flow.md) |
| supply | `supply_*`, `dco_range_high_margin` | not built (pending) |
| faults | `lms_sign` (logic), `dtc_fine_via` (layout), `mmd_pbit_order`, `dtc_fine_bits` (circuits) | all four caught: `mmd_pbit_order` 48 of 48 loop-rate periods wrong at every corner; `dtc_fine_bits` `dtc_gain_error` 1.99 % at ff_hot (0.06 % and below 1 % at tt / ss_cold) |

Figures are from the clean-clone CI run of 3ddd99b (47.2 min, [CI note](doc/notes/ci.md)), every model and logic
figure in the shipped state: the registers' reset values (`rtl/regs.sv`, `model.Settings`' defaults), a cold start
with every LMS on, the tracking step 0.75 fine LSB through the fine code's first-order ΔΣ, the stage weights
learning (μ_w 2, one update in eight leaking toward 2^k taps), the gain LMS at μ_g 7 after 1024 cycles at μ_g + 1.
The noise and spur benches start in tracking (their DCO is one band), and the transistor loop runs with what the
`d_cosim` wrapper ties (datasheet, Modes). Rows not met, and parts not built, stand in `signoff/pending` with their
reason; CI prints that list.

Model agreement (`model_agreement`; `sulvo/agreement.py`, its inputs in [the model note](doc/notes/model.md)):
the sampled model runs from the transistor run's presets and first measured error with the same kick, and for
each step (the aid step from the 1.5·τ_dz start, edges 1–15; the bang-bang
step of the 0.5·τ_dz kick, edge 16 to the end) the error is the larger of |settling-time difference| over the
transistor's settling time (lockfig's criteria: inside the window; back within a quarter of the kick) and the
RMS trajectory difference over the step's size; the figure is the worse step. The fixed delays, the DCO's
period at the presets, the BBPD zero and the DTC's scale (a fit of each edge's delay against the table's delay
of the model's code on it) are measured in the same bench run. Beside it the bench prints the plant's one-step
figures (`model_one_step_ps_rms`, `_max`): the model put back on the run's error before each edge and driven by the
run's own decisions, the plant's accuracy apart from the bang-bang loop's divergence.

DTC calibration (`rtl/dtc_map.sv`, `rtl/lms.sv`; [the logic note](doc/notes/rtl.md)): the DTC's binary coarse
stages miss 2^k taps by 5–30 ps under mismatch, so the logic maps the residue's delay onto learned stage
weights (successive approximation, MSB first; the fine range, above 1.3 taps, takes the largest carry step),
each weight trained by a sign-sign LMS on its stage bit. The gain LMS correlates the decision with the residue
less its 2^-3 low-pass (sign-data, register `lms_hp`, reset 3): the sign-sign form settled 0.9–2.5 % off at slow
fractions and set the noiseless loop's own spur floor near −30 dBc (`make model-spur-floor`,
[its result](doc/notes/spur_floor.txt)). With the weights learned, the gain register alone no longer carries the
DTC's scale: `dtc_gain_error` is the realised DTC delay per residue against the DCO period over the record.

Plots (each from a committed generator): `doc/lock_transient.png` (the tt loop run, `doc/plots.py`),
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
drivers 0.8×. A fault (`tests/faults/dtc_fine_via.patch`, one fine MIM drawn without its top-plate via) fails LVS. What each row moved by when the DTC was drawn: [the DTC note](doc/notes/dtc.md#schematic-to-extraction-row-by-row).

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
make loop                                                   # the closed loop at tt on transistors (~55 min here)
```

`make deck-BENCH CORNER=C` writes a block bench's decks (`benches/`) without running them; `make BENCH CORNER=tt|ss_cold|ff_hot` runs one bench at one corner (benches: loop model dco divider divider_rates dtc (with the
code steps) detector postdiv dcc (with the divided ratios) power spur reset logic); `make signoff` runs the whole sign-off, as CI does
(`bash .ci/run`). Longer runs, with their recorded results in the block notes: `make dtc-step-full`,
`make dcc-long CORNER=C`, `make dcc-yield CORNER=C`, `make model-sweep`, `make model-corners`, `make model-detector-costs`,
`make model-spur-tables SPUR_RUN=...`, `make noise CORNER=C` (the model bench at one corner, with its noise part), `make noise-trial CORNER=C`
and `make noise-plot`, `make flow` (the logic through the stock OpenROAD flow and its sign-off STA, 86 min on 3 threads here). The Python packages the project imports
are numpy, scipy, control, matplotlib, pytest and cocotb (`requirements.txt`, pinned).

## Blocks

| block | job | MOSFETs | MIMs | poly-R | bench, time |
|---|---|---|---|---|---|
| `refbuf` | reference buffer, ckref and the logic's inverted clock | 6 | 0 | 0 | `detector` |
| `dco` | 3-stage ring; 9-bit coarse bank of one instanced unit cell with per-bit bias dividers, 8-bit fine bank on a MIM-divided node | 103 | 27 | 44 | `dco`, 5.5–8.1 min |
| `mmd` | 2/3-cell divider 8–31, TSPC cells, p in static flops on its output; held by `restart` (its `restart_hold`), released on ckref | 202 + 23 | 0 | 0 | `divider`, 3.1 min at tt, 2.7 at ss_cold, 3.3 at ff_hot (316 / 289 / 332 ngspice CPU-s; tt and ff_hot 311 / 328 before the static register, same day); `divider_rates`, 0.9 min at tt (90 ngspice CPU-s, 82 before) |
| `retime` | TSPC flop on ckv | 11 | 0 | 0 | `divider` |
| `dtc` | binary-staged inverter line (31 taps) + 7-bit switched-MIM fine, code latched when the whole path is idle; drawn (116.2 × 114.6 µm) | 292 | 83 | 12 | `dtc`; `dtc_step`, ~9 min at ss_cold |
| `bbpd` | StrongARM + SR latch | 23 | 2 | 2 | `detector` |
| `dzd` | PFD with delayed reset, RC window line; cleared by `restart` (its `restart_hold`) | 68 + 23 | 1 | 1 | `detector` |
| `restart_hold` | hold = restart · ~(restart at the last ckref rise): one cell, instanced in `mmd` and `dzd` | 23 | 0 | 0 | `divider` (restart deck), `detector` |
| `dcc` | integrating duty-cycle corrector (OTA, RC sense, three restoring inverters, sense of its own output) | 26 | 9 | 7 | `dcc`, 6.5–9.2 min (10 samples, both duties); `dcc_ratios`, 9.4–11 min; `make dcc-yield`, 9.5 min a corner (30 samples of another draw, both duties) |
| `postdiv` | ÷1/2/4/8, glitch-free select, latched within one narrow input pulse | 79 | 0 | 0 | `postdiv`, 35 s |
| `outbuf` | tapered inverters into 200 fF | 4 | 0 | 0 | `postdiv`, `dcc` |
| **all** | `circuits/sulvo_analog.spice` | **860** | 122 | 66 | `loop` at tt: 55.7 min in the CI run of 28b2bd3 (831 MOSFETs then, before the static p register; not rerun) (presets 5.4, open-loop run 4.5, 80-cycle settling run 45.7 at 37.9 ms a time point); `power` 1.8 min at tt; `model` 6.9 min at tt (`signoff sim`, load 6–9), 15–16.5 in CI; `spur` 3.5–4.8 min a run |

### Sign-off time

This 8-core machine runs the same ngspice decks at about a third of the speed of the machine of the last CI run
that passed there (41.8 min, run of 4919906): the `divider` decks at tt took 2574 CPU-s here against 843. The
sign-off of the drawn DTC came to about 1 200 CPU-minutes, about 150 minutes on eight cores, and its clean-clone
CI (718c405) ran past CI's 120 minutes. Cuts, each bench at one corner against itself before, on this machine
with other runs beside it (before: the stopped CI run of 9fd50bf for `dco`, `divider`, `dtc`, `postdiv`;
development runs of f0ed70a for the rest; after: development runs of b893bc5 or e058ba3):

| bench, corner | ngspice CPU-s, before → after | figures, before → after |
|---|---|---|
| `dtc`, tt | 533 → 308 | range 3.496 → 3.496 ns, tap 106.5 → 106.5 ps, LSB 1.56 → 1.559 ps, INL 0.62 → 0.63 % |
| `dco`, tt | 1468 → 1087 | fmax 1461.56 → 1461.6 MHz, fmin 313.3 → 313.27 MHz, overlap 52.13 → 52.08 % |
| `divider`, tt | 2574 → 1780 | the same: 0 errors, 24 moduli, 102 periods; 0 of 48 at the loop rates; p held 1.041 / 0.118 V |
| `postdiv`, tt | 32 → 34 | the same: 0 errors, 4 ratios |
| `power`, tt | 343 → 280 | 10.27 → 10.271 mW at 1000.8 MHz |
| code steps (`dtc_step`), ss_cold | 2293 → 1321 | 0 extra, missing or runt edges; delay of the latched code 1.29 → 1.80 ps (row ≤ 5); margin 1.024 → 1.023 ns; 80 changes |
| `model`, tt | 2153 → 1710 | hop 9.46 → 9.64 µs, cold start 11.07 → 10.93 µs |
| `spur`, tt | 1777 → 743 | worst −39.4 (netlist before the stage 3/4 heads) → −41.4 dBc; gain error 0.010 → 0.22 %; 15 taps measured |
| `loop`, ss_cold | (13.9 min stand-in run on the old machine) → 3600, 53 min | locked, 2 aid actions, −0.3 ppm, 16 transistor cycles; stand-in run 20.6 min |

What changed: every deck with `bypass=1` (a device whose terminal voltages moved less than the tolerances keeps
its last evaluation; each deck against itself at equal load: DTC codes −42 % CPU with delays within 0.12 ps, DCO
−15 % with edges within 0.8 ps over 168 cycles, divider −12 %, post-divider −20 %, DCC −3 %). DTC tables only to
the taps the loop reaches (one DCO period over the tap, and 3 more), the binary stages' taps beside them: `spur`
32 → 15 tap codes at tt, the loop's comparison table 28 → 12 taps, run beside the loop's own runs. The spur and
model benches read the detector window without its hysteresis probes (the same window). The corners' stand-in
run without the output path (−31 %). The loop bench's decks at normal priority and every other bench's at nice
10, so eight bench runs of two decks each do not halve the loop's cores; deck time-outs of 90 minutes for a
niced deck. `signoff run` starts the runs in the order of the rows, the locked rows first (`dco`, `divider`,
`dtc`, `postdiv`, the 63 `dcc` runs, `power`, then `loop`, `model`, `spur`), and the own rows' benches last,
whatever the `[[bench]]` order: the code steps run in the `dtc` bench and the divided-ratio cases in the `dcc`
bench's run without an input duty, so they start early; the loop still starts after about 75 other runs, and its
tt run (80 cycles on transistors, 42 min of one core) sets a floor near an hour.

After those cuts: the `spur` and `model` benches run three ngspice decks at a time (the spur bench now up to four: the same figures at ff_hot, 230 s alone), the same decks; the spur taps
start from a two-code deck beside the fine codes instead of after them (`spur` at tt 6.9 min wall against 10.5 for
the code before on a copy with the fine-bits fault, the two development runs side by side at load 8-16). The flow (`make flow`, over an hour on
two cores) is not in CI: with it a run would pass CI's 120 minutes on this machine.

Cuts after that run, each against the record of that run (its decks, logs and outputs, rerun or replayed here):
the divider counts each modulus once straight after p changes (42 periods, 102 before), its pairs 6 periods and
its pre-run 120 ns (−39 to −42 % CPU at that run's cost a time point); the code steps at trtol 0.6 (−34 % time
points at ss_cold, rows within 0.13 ps); the divided-ratio cases start counting at 20 ns and divide 300 ns
shorter (−20 %); the DCO decks at a 15 ps step where every code is 64 or above and windows of 4.5 periods
(periods within 0.025 %, −13 %); the dtc bench runs its code delays beside its code steps. The model bench gained
its noise part (three kick runs, the ring's and the detectors' `.noise`: ~18 CPU-min a corner), so loop
bandwidth and jitter have figures in CI. Tried and left out: a looser step in the code-delay deck (its delays
move 0.3 ps with a 1 ps change of the idle step, the spur model by up to 1.4 dB) and in the detector sweep (the
BBPD zero moves 2.4 ps to a converged value, with one wrong decision at ff_hot). The block benches are plain decks
under `benches/` now (`make deck-BENCH`), the same lines as before (replayed against that run at every corner).

Whole `.ci/run` on a clean clone of a156b9e with an empty HOME (shared/ read-only beside it; nothing else running):
exit 0 in 6918 s (**115.3 min**: over the 60-minute aim, under CI's 120 with under 5 minutes to spare). `make test`
371 passed; `signoff run signoff/sulvo.toml` SIGNOFF OPEN, spec 48 of 52 in 102.4 min, its failures only the four
flow rows (pending); faults 3 of 3 caught in 10.3 min (12.0 before: the spur bench's fourth deck slot took the
faulted ff_hot run from 6.3 to 3.8 min); `signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS. All 53 figures equal
the run of 82dc858. The same decks cost more that day: ngspice CPU 772 against 652 min in the spec part (the tt
loop's 80-cycle run 2720 against 2376 s, `dcc` 114 against 83), and `make test` alone 122 against 102 s, so the
machine ran some 15-20 % slower than for the run of 82dc858; on such a day the sign-off comes within minutes of
CI's 120.

Whole `.ci/run` on a clean clone of 82dc858 with an empty HOME (shared/ read-only beside it; nothing else running):
exit 0 in 6010 s (**100.2 min**: over the 60-minute aim, under CI's 120). `make test` 371 passed; `signoff run
signoff/sulvo.toml` SIGNOFF OPEN, spec 48 of 52 in 85.9 min, its failures only the four flow rows (no CI bench,
pending); faults 3 of 3 caught in 12.0 min (1.7 before: `dtc_fine_bits` reruns the spur bench at three corners
after every other check), while the spec part took 4.6 min less than in the run of eccff25 on the same decks;
`signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS.
Every row's figure equals the run of eccff25 but `model_linear_check` (−8.9 / −14.1 / −6.0 %, its linear form
reworked). The loop's runs started 26 minutes into the sign-off and ended 78; the run stays CPU-bound (ngspice
CPU 652 min in the spec part, 52 in the faults, 17 in `sulvo_dtc`, over eight cores busy throughout; the tt loop
alone about 45 of them).
What bounds CI here (the run of 82dc858, its run folders' times and ngspice's own CPU counts):

| sign-off part | wall, min | ngspice CPU, min |
|---|---|---|
| before it: install, `make cosim layout test` | 2.2 | |
| spec: `loop` 174, `model` 117, `spur` 108, `dcc` 83, `dtc` 55, `divider` 53, `dco` 48, the rest 14 | 85.9 | 652 |
| faults, after the spec (the last, `dtc_fine_bits`' spur run at ff_hot, 91.6-97.9 min into the sign-off) | 12.0 | 52 |
| `sulvo_dtc`, beside them | 16 | 17 |

The tt loop alone is 48 minutes of one core in CI (presets, the open-loop run, then the 80 transistor cycles that
`lock_typical_transistors` asks for, 40 CPU-min at the T/50 step): with the 2.2 minutes before the sign-off and the
faults' 10-12 after it, 60 minutes or more even if it started first. Under 60 minutes with faults half as long, the
spec part would have about 52 minutes, 8 × 52 = 416 CPU-min at best against 652 (36 % less from every bench at
once), and the tt loop would have to start within about 4 minutes. The locked row order starts it after the `dco`,
`divider`, `dtc`, `postdiv`, 63 `dcc` and `power` runs have started: 244 CPU-min of runs, 26 minutes, for 24 moduli,
three tuning curves, 80 DTC code changes and 60 corrector samples. Benches share no results (a rule of the sign-off
here), so the characterisation that the `dco`, `model`, `loop`, `spur`, `dtc` and `divider` benches each repeat at a
corner can't be shared either; an earlier version of this section proposed that and is withdrawn. On this machine,
which runs the same decks at a third of the speed of the one where CI passed in 41.8 minutes, 60 minutes is out of
reach without easing a locked row. The flow cannot join either: on eight threads with nothing else running it takes
50.5 minutes ([flow note](doc/notes/flow.md), fifth run), and its rows come last in the order (79 minutes in).

Whole `.ci/run` on a clean clone of eccff25 with an empty HOME (shared/ read-only beside it; nothing else running):
exit 0 in 5644 s (**94.1 min**: over the 60-minute aim, under CI's 120). `make test` 362 passed; `signoff run
signoff/sulvo.toml` SIGNOFF OPEN, spec 47 of 52, its failures all on the pending list (the four flow rows, which have
no CI bench, and `model_linear_check`); faults `lms_sign` and `mmd_pbit_order` caught (100 s); `signoff run
signoff/sulvo_dtc.toml` SIGNOFF PASS. Every row's figure equals the run of 28b2bd3 below but the noise estimates
(bandwidth 2.89 / 2.53 / 1.28 MHz, jitter 3.06 ps). What moved the time: the loop-rate decks out of `divider` into
`divider_rates` (run last), the kick runs' warm start in `model` (−11 % of its CPU at tt), the detector deck's
`.save` (−2 %), and a machine with nothing beside the run: the loop's runs started 27.2 minutes in (34 before) and
ended 82.1 (tt settling run 39.7 min), the last `spur` sample 90.5, `divider_rates` 88.7.

Whole `.ci/run` on a clean clone of 28b2bd3 (the DTC map in two stages, the restart input) with an empty HOME
(shared/ read-only beside it; other benches running beside it for its first 16 minutes): exit 0 in 6338 s
(105.6 min: over the 60-minute aim, under CI's 120). `make test` 355 passed; `signoff run signoff/sulvo.toml`
SIGNOFF OPEN, spec 47 of 51, the four flow rows failing and pending; fault `lms_sign` caught;
`signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS. The loop's runs started 34 minutes in (behind 76 runs: `dco`,
`divider`, `dtc`, `postdiv`, the 63 `dcc` runs, `power`) and ended 89.6 (tt: presets 5.4, open-loop run 4.5,
80-cycle settling run 45.7 min at 37.9 ms a time point, 4.6 Newton iterations a point, 74 % of it device
loading) and 94.8 minutes in (ss_cold: stand-in settling 24.6, two transistor pre-runs 6.8 and 6.5, 18 transistor
cycles 11.9); the last `spur` sample ended 101.9 minutes in. The landing's own CI of 5ca43aa (the same decks; the
head changed notes only) passed in 6795 s (113.3 min).

What bounds CI here: the tt chain alone is 49–56 minutes of one core on a busy machine (the 80 transistor cycles
the specification asks for take 40–46 of them at the kit models' cost per time point; the same open-loop deck runs
in two thirds of the time on a quiet machine), and every core is busy from the first minute to the last, so the run
takes about the total ngspice CPU over eight cores. With the loop started at once and nothing else in the way the run
could not end before about 55 minutes (build and tests 5, the tt chain near 50 under load); the 60-minute aim is out
of reach on this machine with the loop's decks and the other benches as they are.

Whole `.ci/run` on a clean clone of eb60ab3 with an empty HOME (shared/ read-only beside it, nothing else
running): exit 1 in 6561 s (109.4 min: under CI's 120 minutes, over its 60-minute aim). `make test` 348 passed;
`signoff run signoff/sulvo.toml` SIGNOFF FAIL, spec 46 of 51: the four flow rows pending and `model_agreement`,
which had no figure at tt: the comparison reads the BBPD's decisions off the fine code, and at the update
where the gear changes to tracking gains it read an early decision as late (3 off the zero, 2 allowed). Mended
(`agreement.loop_decisions` with the step in force at each update): that run's tt outputs replayed through it read
14.5 %, the corners unchanged (14.3 / 12.5 %). Loop bandwidth and jitter met; lock PASS; fault `lms_sign` caught; `signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS. ngspice
CPU 799 min (873 in the run of 1497f5f): loop 199, model 148 (93 before its noise part), spur 132, dcc 126, dtc
67 (96), divider 67 (117), dco 55 (66). The loop's runs started 33 minutes in (47 before); the head with the
mended comparison was not run whole again.

Whole `.ci/run` on a clean clone of 1497f5f with an empty HOME (shared/ read-only beside it, nothing else
running): exit 0 in 7298 s (121.6 min: past CI's 120 minutes on this machine, and over its 60-minute aim).
`make test` 300 passed; `signoff run signoff/sulvo.toml` SIGNOFF OPEN, spec 45 of 51, the six others on the
pending list (`loop_bandwidth`, `jitter`, the four flow rows), lock PASS, fault `lms_sign` caught;
`signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS. The same decks cost 4-16 % more CPU-s than in the run of
151f0fa below (`dcc` 8954 against 7949 s, `dtc` 5735 against 5170): the machine ran slower that day; the loop's
runs started 47 minutes in and the last spur sample ended 118 minutes in.

Whole `.ci/run` on a clean clone of 151f0fa with an empty HOME (shared/ read-only beside it; nothing else running
on the machine): exit 1 in 6820 s (113.7 min: over CI's 60-minute aim, under its 120), `signoff run signoff/sulvo.toml` SIGNOFF FAIL with spec 44 of 51: six failures on the pending list and `fractional_spur_mismatch` (seed 4, −32.1 dBc), whose pending row had been taken out after an earlier run and is back. `make test` 262 passed; `signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS (DRC, LVS,
pex, its three rows, fault `dtc_fine_via` caught). In `signoff run signoff/sulvo.toml` the loop's runs started
about 42 minutes in and ended about 96 minutes in (tt 80 cycles on every transistor: settling run 42 min); every
block, code-step, divided-ratio, loop and model row that had ended by then was met (tables above).

Block design notes:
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
