# Design overview

How the parts work and where each stands, at more length than the front page. The figures and their runs are the
datasheet's (Figures).

## Where each part stands

Every row of the specification (`signoff/sulvo.limits.toml`, `signoff/sulvo_dtc.limits.toml`) and the project's
own rows, with limit, figure, view and run, stand in [the datasheet](../datasheet.md#figures), beside the pins,
registers, modes and open items. View: *schematic* = transistor netlists; *extracted* = the drawn DTC from its
layout (Magic, C only) with the other blocks' schematics (every bench that holds the DTC runs its extraction);
*model* = the sampled loop model on that corner's block simulations; *RTL* = the logic in Icarus. The loop's
figures are noiseless: its residual is the bang-bang limit cycle, not random jitter. Where each part stands:

| part | rows | state |
|---|---|---|
| DCO, divider, post-divider, DCC | `dco_*`, `divider_*`, `postdiv_*`, `duty_cycle`, own coarse, start-up, half-fine-range, loop-rate and divided-ratio rows | met at every corner (schematic; DTC extracted in `divider`): fmax 1473.6 / 1058.2 / 1845.3 MHz, fmin 294.2 / 191.8 / 406.2 MHz and 461.5 MHz at ff, 1.89 V, −40 °C in the whole top (own `dco_range_low_top`), band overlap 41.9 / 39.7 / 39.9 %, each coarse step 0.474 / 0.455 / 0.540 of the fine range at the pair farthest from one half, start-up 4.76 / 5.04 / 2.50 ns, duty 49.7–51.1 % under mismatch |
| DTC, drawn | `dtc_range`, `dtc_extracted_*`, own code-step rows; DRC, LVS, extraction | met (extracted); `sulvo_dtc` SIGNOFF PASS |
| power | `power` | 13.03 mW at tt, analog blocks (extracted DTC); the routed logic 3.31 mW beside it (flow, tracking activity) |
| loop | `lock_*`, `lock_frequency`, `frequency_aid_acts`, `model_agreement`, own `tracking_*` | locked at every corner: at tt on transistors, 80 cycles; corners 18 transistor cycles from the stand-in's lock; −12.6 / −8.8 / −8.2 ppm, 2 aid actions each; `model_agreement` 12.1 / 2.5 / 18.7 % (row 20 %). At the shipped tracking gains (tt, 32 cycles on transistors from the stand-in's lock, own rows): all inside the window, 0 aid actions, 0 count errors, residual 3.85 ps RMS about −18.1 ps; the model's 3.68 ps, −0.17 ps apart (row ±1 ps) |
| model | `hop_settling`, `cold_start`, `fractional_spur`, `dtc_gain_error` (and under mismatch) | met in the shipped state: hop 11.68 / 8.26 / 16.52 µs, cold start 12.39 / 11.17 / 14.73 µs, spur −46.7 / −40.9 / −45.5 dBc (−41.6 dBc worst of five mismatch samples; the project's −45 missed in samples 4 and 5 and at ss_cold), gain error 0.009 / 0.094 / 0.010 % |
| noise | `loop_bandwidth`, `jitter` | met; the model bench's noise part ([noise note](noise.md), [phase noise by source](../phase_noise.png)), estimates from simulated sensitivities and device noise: bandwidth 4.46 / 1.85 / 2.29 MHz, jitter 2.02 ps at tt (2.71 / 1.86 ps at the corners); the linear form's own check (`model_linear_check`, within 20 %) −2.0 / −12.6 / +3.5 % |
| logic | `logic_bench`, `logic_reset` and their cases | met (RTL): 0 failures in 9 cases, worst integer hop 15.1 µs, the fractional hop 27.6 µs (30 µs judge); reset 0 unknown of 73 |
| flow | `logic_routed`, `logic_routed_cells`, `logic_slack_slow`, `logic_slack_fast`, `logic_power` | met (routed, the flow's own corners): 0 violations, 9 641 cells, worst slack +0.199 ns at the slow corner and +0.098 ns at the fast one, 3.31 mW at tt (row 4 mW); [flow note](flow.md) |
| regulator | `ldo_*` | met at every corner but `ldo_psrr_10m` (−34.4 / −32.5 / −35.6 dB against −40, pending) |
| supply | `supply_*`, `dco_range_high_margin` | not built (pending) |
| faults | `lms_sign` (logic), `mmd_pbit_order`, `ldo_damping` (circuits); `dtc_fine_via` (layout), `dtc_fine_bits` (circuits) in `sulvo_dtc` | all five caught |

Figures are from the clean-clone CI run of d0106fe ([CI note](ci.md)), schematic unless said, tt / ss_cold / ff_hot,
every model and logic figure in the shipped state: the registers' reset values (`rtl/regs.sv`, `model.Settings`'
defaults). The noise and spur benches start in tracking (their DCO is one band), and the transistor loop runs with
what the `d_cosim` wrapper ties (datasheet, Modes). Rows not met, and parts not built, stand in `signoff/pending`
with their reason; CI prints that list.

Model agreement (`model_agreement`; `sulvo/agreement.py`, its inputs in [the model note](model.md)):
the sampled model runs from the transistor run's presets and first measured error with the same kick, and for
each step (the aid step from the 1.5·τ_dz start, edges 1–15; the bang-bang
step of the 0.5·τ_dz kick, edge 16 to the end) the error is the larger of |settling-time difference| over the
transistor's settling time (lockfig's criteria: inside the window; back within a quarter of the kick) and the
RMS trajectory difference over the step's size; the figure is the worse step. The fixed delays, the DCO's
period at the presets, the BBPD zero and the DTC's scale (a fit of each edge's delay against the table's delay
of the model's code on it) are measured in the same bench run. Beside it the bench prints the plant's one-step
figures (`model_one_step_ps_rms`, `_max`): the model put back on the run's error before each edge and driven by the
run's own decisions, the plant's accuracy apart from the bang-bang loop's divergence.

DTC calibration (`rtl/dtc_map.sv`, `rtl/lms.sv`; [the logic note](rtl.md)): the DTC's binary coarse
stages miss 2^k taps by 5–30 ps under mismatch, so the logic maps the residue's delay onto learned stage
weights (successive approximation, MSB first; the fine range, above 1.3 taps, takes the largest carry step),
each weight trained by a sign-sign LMS on its stage bit. The gain LMS correlates the decision with the residue
less its 2^-3 low-pass (sign-data, register `lms_hp`, reset 3): the sign-sign form settled 0.9–2.5 % off at slow
fractions and set the noiseless loop's own spur floor near −30 dBc (`make model-spur-floor`,
[its result](spur_floor.txt)). With the weights learned, the gain register alone no longer carries the
DTC's scale: `dtc_gain_error` is the realised DTC delay per residue against the DCO period over the record.

Plots (each from a committed generator): `doc/lock_transient.png` (the tt loop run, `doc/plots.py`),
`doc/dco_tuning.png` (the `dco` runs at three corners, `doc/plot_dco.py`), `doc/hop.png` (the tt `model` run,
`doc/plot_hop.py`). Rows not met stand in `signoff/pending` with their reason; CI prints that list.

The model is bit-true to the RTL (60 000 random cycles against Verilator, every output, `tests/test_model_rtl.py`),
and its aid and bang-bang settings come from a committed sweep (`make model-sweep`: 894 of 900 cases lock within
125 cycles). A fault (`tests/faults/lms_sign.patch`, the DTC gain's LMS sign flipped) must fail the logic bench.

Drawn DTC (`layout/dtc.py`, Magic; `make layout`; [layout in the DTC note](dtc.md#layout)):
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
drivers 0.8×. A fault (`tests/faults/dtc_fine_via.patch`, one fine MIM drawn without its top-plate via) fails LVS. What each row moved by when the DTC was drawn: [the DTC note](dtc.md#schematic-to-extraction-row-by-row).

## Blocks

| block | job | MOSFETs | MIMs | poly-R |
|---|---|---|---|---|
| `refbuf` | reference buffer, ckref and the logic's inverted clock | 6 | 0 | 0 |
| `dco` | 3-stage ring of alike stages; 9-bit coarse bank of one instanced unit cell (its own bias resistor) into per-bit bias dividers and 8-bit fine bank on MIM-divided sub-nodes, every bit spread over the three ring nodes | 120 | 48 | 63 |
| `mmd` | 2/3-cell divider 8–31, TSPC cells, p in static flops on its output; held by `restart` (its `restart_hold`), released on ckref | 202 + 23 | 0 | 0 |
| `retime` | TSPC flop on ckv | 11 | 0 | 0 |
| `dtc` | binary-staged inverter line (31 taps) + 7-bit switched-MIM fine, code latched when the whole path is idle; drawn (116.2 × 114.6 µm) | 292 | 83 | 12 |
| `bbpd` | StrongARM + SR latch | 23 | 2 | 2 |
| `dzd` | PFD with delayed reset, RC window line; cleared by `restart` (its `restart_hold`) | 68 + 23 | 1 | 1 |
| `restart_hold` | hold = restart · ~(restart at the last ckref rise): one cell, instanced in `mmd` and `dzd` | 23 | 0 | 0 |
| `dcc` | integrating duty-cycle corrector (OTA, RC sense, three restoring inverters, sense of its own output) | 26 | 9 | 7 |
| `postdiv` | ÷1/2/4/8, glitch-free select, latched within one narrow input pulse | 79 | 0 | 0 |
| `outbuf` | tapered inverters into 200 fF | 4 | 0 | 0 |
| **all** | `circuits/sulvo_analog.spice` | **877** | 143 | 85 |
| `vref` | bandgap reference, 1.20 V: current-mode core on ten kit pnp (1 : 8), one-stage amplifier, kick start-up, 16 MΩ / 10 pF filter shorted while it starts; not yet in the top | 39 | 3 | 2 |
| `ldo` | the DCO's regulator, 1.50 V: one-stage amplifier onto a 12 000 / 0.5 µm PMOS pass device, ~2.5 nF of decoupling (0.25 mm²); not yet in the top | 14 | 4 | 9 |
