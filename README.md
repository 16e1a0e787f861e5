# Sulvo

Sulvo is a fractional-N clock generator IP on SKY130 (1.8 V ± 5 %, −40 to 125 °C): a bang-bang digital PLL that
makes 500–1000 MHz from a 50 MHz reference, with a frequency aid on the DCO's coarse bank, a DTC that cancels the
ΔΣ residue, a duty-cycle corrector and a ÷1/2/4/8 post-divider (62.5–1000 MHz at `clk_out`). It ships as two tops:
the analog blocks (`circuits/sulvo_analog.spice`, hand-written SPICE on the kit's devices, the DTC drawn) and the
logic (`rtl/sulvo_top.sv`, SystemVerilog with APB registers). Benches are plain ngspice decks filled by Python
scripts; the closed loop runs in ngspice with the logic in `d_cosim` (Verilator). Pins, registers, modes and every
figure: [the datasheet](doc/datasheet.md).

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

## Key figures

From the clean-clone CI run of d0106fe ([CI runs](doc/notes/ci.md): the DCO on its 2.9 µm coarse unit, whose slowest code stays under 500 MHz at ff, 1.89 V, −40 °C), tt / ss_cold / ff_hot, in the shipped state
(the registers' reset values). View: *schematic* = transistor netlists with estimated wire loads; *extracted* = the
drawn DTC from its layout with the other blocks' schematics; *model* = the sampled loop model on that corner's block
simulations; *RTL* = the logic in Icarus. Every row, with its conditions: [datasheet, Figures](doc/datasheet.md#figures).

| row | limit | figure | view, bench | state |
|---|---|---|---|---|
| `dco_range_low`, `_high` | 100–500 MHz; ≥ 1000 MHz | 294.2 / 191.8 / 406.2; 1473.6 / 1058.2 / 1845.3 MHz | schematic, `dco` | met |
| `dco_range_low_top` (own) | ≤ 500 MHz at ff, 1.89 V, −40 °C, the ring's fastest crossing | 461.5 MHz (the slowest code in the whole analog top; every crossing of 1.71–1.89 V and −40–125 °C in the DCO note) | schematic, `dco_top` | met |
| `dco_band_overlap` | ≥ 30 % | 41.9 / 39.7 / 39.9 % (the bank model's bow a quartic) | schematic, `dco` | met |
| `dco_step_half_fine` (own) | coarse step 0.45–0.55 of the fine range | 0.474 / 0.455 / 0.540, the pair farthest from one half (0.455–0.540 over 10 / 12 / 9 pairs in 500–1000 MHz) | schematic, `dco` | met |
| `divider_moduli` | 0 errors, 24 moduli | 0 at each corner | extracted, `divider` | met |
| `postdiv_ratios` | 0 errors, 4 ratios | 0 at each corner | schematic, `postdiv` | met |
| `dtc_range` | ≥ 2.0 ns | 3.496 / 5.461 / 2.477 ns | extracted, `dtc` | met |
| `duty_cycle` | 48–52 % | 49.74–51.09 % (40 % and 60 % in, 10 mismatch samples, at the three sign-off corners; at ff, 1.89 V, −40 °C the 60 % input fails, while an earlier ring's own ckv was corrected there; not rerun on this one) | schematic, `dcc` | met |
| `power` | ≤ 35 mW, tt | 13.03 mW at 1000 MHz (analog blocks and output buffer) | extracted, `power` | met |
| `lock_*` | locked | locked at every corner (80 / 18 / 18 cycles on transistors) | extracted, `loop` | met |
| `lock_frequency` | ±100 ppm | −12.6 / −8.8 / −8.2 ppm | extracted, `loop` | met |
| `model_agreement` | ≤ 20 % | 12.1 / 2.5 / 18.7 % | model against `loop` | met |
| `hop_settling`, `cold_start` | ≤ 30 µs; ≤ 100 µs | 11.68 / 8.26 / 16.52 µs; 12.39 / 11.17 / 14.73 µs | model, `model` | met |
| `loop_bandwidth`, `jitter` | 1–5 MHz; ≤ 12 ps | 4.46 / 1.85 / 2.29 MHz; 2.02 ps at tt (estimates) | model on simulated noise, `model` | met |
| `fractional_spur`, `dtc_gain_error` | ≤ −35 dBc; ≤ 1 % | −46.7 / −40.9 / −45.5 dBc; 0.009 / 0.094 / 0.010 % | model, `spur` | met |
| `logic_bench`, `logic_reset` | 0 failures; 0 unknown | 0 in 9 cases; 0 of 73 bits | RTL, `logic`, `reset` | met |
| `logic_routed`, `_slack_*`, `logic_power` | 0 violations; ≥ 0 ns; ≤ 4 mW | 0 (9 641 cells); +0.199 / +0.098 ns slow / fast; 3.31 mW in tracking | routed layout, `flow` | met |
| `ldo_*` (own: the DCO's regulator and reference) | rejection ≤ −50 / −50 / −40 dB at 0.1 / 1 / 10 MHz; noise ≤ 50 µV; ≤ 1 mW | 10 MHz −34.4 / −32.5 / −35.6 dB; the other seven rows met | schematic, `ldo` (not yet in the top) | 10 MHz not met (pending) |
| `supply_*`, `dco_range_high_margin` | | | | not built (pending) |

Jitter and bandwidth are estimates from simulated sensitivities and device noise; the loop bench's figures are
noiseless. The drawn DTC alone (`signoff/sulvo_dtc.toml`: DRC, LVS, extraction, its delays) is signed off.

## Install

The project runs on a machine that has the tools below, the sky130A kit in `$PDK_ROOT` and `signoff` on the
path. `.ci/run` installs the rest: `apt-get install make g++ patch`, then `python3 -m pip install -r
requirements.txt` (numpy, scipy, control, matplotlib, pytest, cocotb, pinned), then builds `make cosim` (the
logic's `d_cosim` library, Verilator through `ngspice vlnggen`) and `make layout` (the DTC drawn in Magic and
extracted, ~10 s).

## Run

```
make test       # the unit tests, as .ci/run runs them (588 passed, 3 listed misses, in 245 s in the CI run of d0106fe)
make signoff    # both sign-offs, one after the other (in that run `sulvo` took 107.3 min, `sulvo_dtc` 48.7 beside it)
bash .ci/run    # all CI does: install, build, make test, both sign-offs side by side (111.8 min in that run, 8 cores; an identical deck took 21 % less CPU than on 24 December, when CI took 136 min: CI note)
```

One bench at one corner while working: `make dco CORNER=ss_cold` (`signoff sim` into `build/sim/dco-ss_cold`);
`make deck-dco CORNER=tt` writes its decks into `build/decks/dco-tt`, each runs there with plain `ngspice -b`.
`make help` lists every target, one line each.

## Sign-off

The project needs the `signoff` command (on the project's machines; `signoff help`): it builds nothing, runs the
benches of `signoff/sulvo.toml` (the IP) and `signoff/sulvo_dtc.toml` (the drawn DTC) at every corner and holds each
figure to the locked rows (`signoff/*.limits.toml`). Its last line is the verdict: only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means every failure is a row of `signoff/pending`, each with its reason; SIGNOFF FAIL, any other.
Today (CI run of d0106fe) `sulvo` ends **SIGNOFF OPEN**, its open rows in `signoff/pending` (the five supply rows,
not built, and the regulator's 10 MHz rejection, not met after three attempts), and `sulvo_dtc` ends SIGNOFF PASS;
every fault is caught (three of the IP's, two of the drawn DTC's).

## Tools

Read off this machine (the project's machines are all of one kind):

| tool | version | used for |
|---|---|---|
| ngspice | 45 (KLU) | every analog bench; `d_cosim` for the closed loop |
| Icarus Verilog | 13.0 | the logic and reset benches (cocotb), the RTL tests |
| Verilator | 5.046 | `d_cosim` (`make cosim`), the model-against-RTL test |
| Yosys | 0.69+post | the logic's synthesis in the flow |
| OpenROAD | 26Q2 (OpenSTA 3.1.0) | place and route, sign-off timing (`make flow`: the flow bench, OpenROAD-flow-scripts in `$FLOW_HOME`) |
| Magic | 8.3.629 | the DTC's layout, DRC and extraction |
| Netgen | 1.5.321 | LVS of the drawn DTC |
| KLayout | 0.30.8 | the kit's DRC deck on the drawn DTC |
| Python | 3.11.7 | benches, model, tests (packages in `requirements.txt`) |
| GNU Make, g++ | 4.4.1, 12.4.0 | the targets, Verilator's build |
| signoff | 1.6c | the sign-off |

## Where things are

| folder | what |
|---|---|
| `circuits/` | one `.subckt` a block, and `sulvo_analog.spice`, the blocks wired together |
| `rtl/`, `cosim/` | the logic (SystemVerilog); its `d_cosim` wrapper for ngspice |
| `benches/` | the block benches' plain ngspice decks |
| `sulvo/` | the bench scripts (`sulvo/benches/`), the block characterisation they share (`sulvo/characterise/`), studies on recorded runs (`sulvo/studies/`), ngspice runs, measurements, the deck writer ([code layout](doc/notes/code.md)) |
| `model/` | the sampled loop model, bit-true to the RTL; block fits, the linear form, the spur spectrum |
| `layout/` | the DTC's layout script (Magic) and its extraction for the benches |
| `flow/` | the logic's OpenROAD flow configuration, constraints and sign-off timing script |
| `signoff/` | the configurations, the locked limits, the pending list |
| `tests/` | pytest tests, RTL benches, the logic bench's cases, the faults |
| `doc/` | the datasheet, design notes (failures, causes, fixes), the review, block notes (`doc/notes/`), plots |
| `Makefile`, `mk/` | the targets (`make help`) |

Further reading: [design overview](doc/notes/overview.md) (how the parts work), [design notes](doc/design_notes.md)
(each failure with cause and fix), [CI runs](doc/notes/ci.md) (every clean-clone run, CPU and bench times).
