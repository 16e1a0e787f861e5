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
*extracted*. Each figure names the run that made it (`make BENCH CORNER=...`, i.e. `signoff sim`, or CI's
`signoff run`).

RESULTS_TABLE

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

`make BENCH CORNER=tt|ss_cold|ff_hot` runs one bench at one corner (benches: loop dco divider dtc detector
postdiv dcc power); `make signoff` runs the whole sign-off, as CI does (`bash .ci/run`). The Python packages
the project imports are numpy, pytest and matplotlib; scipy, control and cocotb, named for later parts (the
model's control design and the logic's cocotb bench), are not imported yet and so not installed.

## Blocks

MOSFET_TABLE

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
