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
                          │   │   ▲ ckdiv_rt                 FA PI (coarse ±1, λ1 jump) · BB PI (fine)
                          │   │ retime ◄── mmd ◄── p ─────── ΔΣ (p, residue → DTC) · lock · sequencer
                          │   │   ▲ ckv  ▲ ckv                       ▲ clock
                          │   └── dco (3-stage ring, 9-bit coarse + 8-bit fine MIM banks) ◄── coarse, fine
                          │        └ ckv ─► dcc ─► postdiv ─► outbuf ─► clk_out (200 fF)
                          └───────────────────────────────────────────────┘   ▲ duty sensed at clk_out
```

## Results

The specification's rows (`signoff/sulvo.limits.toml`) and where each stands. View: *schematic* = transistor
netlists with estimated wire loads; *model* = the sampled loop model; no block is drawn yet, so no figure is
*extracted*. Each figure names the run that made it: a development run of one bench at one corner (`make BENCH
CORNER=...`, i.e. `signoff sim`), or the block benches of a CI run on a clean clone that was stopped before
its loop bench ran.

| row | specification | figure (tt / ss_cold / ff_hot) | view, run | state |
|---|---|---|---|---|
| `dco_range_high` | fmax ≥ 1000 MHz | 1515 / 1064 / 1901 MHz | schematic, `dco` bench | met |
| `dco_range_low` | 100 ≤ fmin ≤ 500 MHz | 382 / 227 / **563** MHz | schematic, `dco` bench | missed at ff_hot: pending |
| `dco_band_overlap` | ≥ 30 % | **−25 / 20 / −77 %** (at the 255→256 carry) | schematic, `dco` bench | missed: pending |
| `divider_moduli`, `_checked` | 0 errors, 24 moduli | 0, 24 at each corner (DCO at fmax) | schematic, `divider` bench | met |
| `dtc_range` | ≥ 2.0 ns | 3.66 / 6.09 / 2.43 ns | schematic, `dtc` bench | met |
| `postdiv_ratios`, `_checked` | 0 errors, 4 ratios | 0, 4 at each corner | schematic, `postdiv` bench | met |
| `duty_cycle` | 50 ± 2 % at 1000 MHz, 40 % and 60 % in, mismatch | before the divided-ratio sense path: 49.99–50.51 / 50.08–50.59 / 49.58–50.56 %; with it, 3 of the 60 runs at ss_cold (samples 1 and 9) gave no value (vctl held near 0.80 V, clk_out dropping pulses) | schematic, `dcc` bench, 10 samples at each input duty and corner, clean-clone CI run | missed at ss_cold: pending |
| `duty_cycle_uncorrected` | reported only | 41.5–62.7 / 38.0–77.3 / 42.5–62.8 % | schematic, `dcc` bench | stretch |
| own rows `dtc_step_*` | one ckfb edge per input edge, delay of the latched code within 5 ps, latch closed ≥ 1 ns before the code changes | 0 extra/missing/runt edges at each corner; worst delay 1.04 / 1.17 / 0.38 ps; margin 2.28 / 1.30 / 2.77 ns | schematic, `dtc_step` bench, development runs at each corner | met |
| own rows `dcc_divided_*`, `dcc_return_duty` | post-divider input 45–55 % at ÷2–÷8; clk_out 48–52 % 300 ns after the return to ÷1 | 49.13–51.39 / 48.35–50.42 / 46.94–51.99 %; return 50.20–50.31 / 50.27–50.37 / 50.14–50.28 %; 0 ratio errors | schematic, `dcc_ratios` bench (1.2 µs a ratio), development runs at each corner; 10 µs at tt in one run: vctl moved ≤ 4.8 mV | met |
| `power` | ≤ 35 mW at 1000 MHz, tt | 4.72 mW at 1003.6 MHz (logic not included; reported with the flow later) | schematic, `power` bench | met |
| `lock_typical` | locked at 812.5 MHz, tt | locked = 1: the 561.8 ps first error was inside the ±388.7 ps window at the second edge (132 ps); after the 0.5·τ_dz step at cycle 16 the last 64 cycles stayed within −55.9…+83.9 ps, lock flag set, aid idle; residual −14.0 ps mean, 22.8 ps RMS (noiseless run: a limit cycle, not random jitter) | schematic, `loop` bench, `signoff sim` at tt (`make loop`), 82 cycles; run with the DTC and corrector as they were before the `dtc_step` and `dcc_ratios` fixes (CI runs the present ones); the clean-clone CI run with the present blocks: locked = 1, 82 cycles, first error 560.6 ps, residual −17.3 ps mean, 23.3 ps RMS, second settling 220 ns | met |
| `lock_typical_transistors` | ≥ 80 cycles, tt | 82 reference cycles, every block transistors, logic in `d_cosim` | schematic, `loop` bench, same run | met |
| `lock_frequency` | ±100 ppm | −7.6 ppm at tt (phase slope over the last 64 cycles); −14.8 ppm in the clean-clone CI run | schematic, `loop` bench, same run | met at tt; pending (ss_cold, ff_hot not run) |
| `frequency_aid_acts` | ≥ 1 | 1 action at tt (coarse 130 → 129 with a 389 ps jump, at the first edge) | schematic, `loop` bench, same run | met at tt; pending (ss_cold, ff_hot not run) |
| `lock_corners`, `_transistors` | every corner | not run at ss_cold, ff_hot | — | pending |
| `model_agreement` | ≤ 20 % | not compared yet | — | pending |
| `hop_settling`, `cold_start`, `loop_bandwidth`, `jitter` | model rows | no model bench yet | — | pending |
| `fractional_spur`, `dtc_gain_error` (and `_mismatch`) | model rows | no LMS or spur bench yet | — | pending |
| `logic_*` | logic bench, reset test, flow | not built yet | — | pending |

The loop's first step (feedback late by 1.5·τ_dz) and second step (0.5·τ_dz written to the modulator at
cycle 16) are shown in `doc/lock_transient.png`, generated by `doc/plots.py` from the 82-cycle run above
(schematic, tt; the first settling took 20 ns, i.e. one cycle, the second 100 ns). The bang-bang limit cycle
is about ±35 ps at the acquisition gains (β·N·K_T = 20 ps) and about ±20 ps after the gear change: no jitter
figure is given from it; random jitter comes from the noise estimates of the model, not yet built.

Rows not listed as met stand in `signoff/pending` with their reason; CI prints that list.

## Sign-off

The project needs the `signoff` command (installed on the project's machines; `signoff help`). It builds
nothing: it runs the benches named in `signoff/sulvo.toml` at every corner and holds each figure to the locked
rows. Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every
failure is on the pending list.

## Use

On a fresh machine, from the project's root:

```
python3 -m pip install -r requirements.txt && make loop     # the closed loop at tt on transistors (~1 h)
python3 -m pip install -r requirements.txt && make test     # the tests (~1 min)
```

`make BENCH CORNER=tt|ss_cold|ff_hot` runs one bench at one corner (benches: loop dco divider dtc dtc_step
detector postdiv dcc dcc_ratios power); `make signoff` runs the whole sign-off, as CI does (`bash .ci/run`). The Python packages
the project imports are numpy, pytest and matplotlib; scipy, control and cocotb, named for later parts (the
model's control design and the logic's cocotb bench), are not imported yet and so not installed.

## Blocks

| block | job | MOSFETs | MIMs | poly-R | bench, time at tt |
|---|---|---|---|---|---|
| `refbuf` | reference buffer, ckref and the logic's inverted clock | 6 | 0 | 0 | `detector`, 5.4 min |
| `dco` | 3-stage ring, 9-bit coarse and 8-bit fine MIM banks | 103 | 27 | 26 | `dco`, 7.7 min |
| `mmd` | 2/3-cell divider 8–31, TSPC, p registered on its output | 163 | 0 | 0 | `divider`, 11.3 min |
| `retime` | TSPC flop on ckv | 11 | 0 | 0 | `divider` |
| `dtc` | binary-staged inverter line (31 taps) + 7-bit switched-MIM fine, code latched when the whole path is idle | 292 | 83 | 12 | `dtc`, 5.3–7.6 min; `dtc_step`, 7.7–12.9 min |
| `bbpd` | StrongARM + SR latch | 23 | 2 | 2 | `detector` |
| `dzd` | PFD with delayed reset, RC window line | 64 | 1 | 1 | `detector` |
| `dcc` | integrating duty-cycle corrector (OTA, RC sense; senses its own output too at ÷2–÷8) | 22 | 5 | 6 | `dcc`, 54 s a run; `dcc_ratios`, 8–9 min |
| `postdiv` | ÷1/2/4/8, glitch-free select | 79 | 0 | 0 | `postdiv`, 35 s |
| `outbuf` | tapered inverters into 200 fF | 4 | 0 | 0 | `postdiv`, `dcc` |
| **all** | `circuits/sulvo_analog.spice` | **767** | 118 | 47 | `loop`: 50 min at tt (presets 10 min, the 82-cycle run 40 min), 81 min in the clean-clone CI run beside the other benches (whole CI 109 min), over the 30-minute aim; `power`, ~8 min |

The `loop` bench passes the 30-minute aim: its settle run costs about 29 s a reference cycle (755 MOSFETs in that run; the
DCO's edges set some 60 time points a nanosecond), and the presets it measures first take 10 minutes. Under 30
minutes needs the settle run halved: the DTC's latch register (96 of its 292 MOSFETs) and the divider's p
register are the largest parts to cut, and the preset scans of the DCO could share one run.

Bench times were measured on this 8-core machine with other benches running beside them. Block design
notes: `doc/notes/`; design failures with their causes and fixes: `doc/design_notes.md`; the plan's review:
`doc/design_review.rst`.

## Layout of the project

| folder | what |
|---|---|
| `circuits/` | one `.subckt` a block, and `sulvo_analog.spice`, the blocks wired together |
| `rtl/` | the loop logic (SystemVerilog); `cosim/` its `d_cosim` wrapper, built by `make cosim` |
| `sulvo/` | bench scripts (`sulvo/benches/`), ngspice runs (`spice.py`), measurements (`measure.py`, `lockfig.py`) |
| `model/` | the sampled loop model, bit-true to the RTL |
| `tests/` | pytest tests, RTL benches (`tests/rtl/`), cases and fixtures |
| `signoff/` | configuration, locked limits, the pending list |
| `doc/` | design notes (failures, causes, fixes), the review table, block notes |
