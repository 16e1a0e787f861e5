# Code layout

The Python code in four layers; imports run one way, from a layer to the ones below it, never up or across benches:

```
sulvo/studies/  ->  sulvo/benches/  ->  sulvo/ (bench parts)  ->  sulvo/characterise/  ->  sulvo/ (core)  ->  model/
```

- `model/` imports numpy, scipy, python-control and itself only: no deck, no run, no file of a run.
- A bench (a module that `signoff/sulvo.toml` runs, or that a bench's command runs beside it) imports `sulvo.*`
  shared modules and `model.*`, never another bench.
- `sulvo/characterise/` and the bench parts import the core and `model/`, never a bench; a study may import a bench.
- `sulvo/decks.py` loads a bench by name (`python3 -m sulvo.decks BENCH CORNER OUT`): a command over the benches.
- Check: `grep -n "^from\|^import" model/*.py sulvo/benches/*.py` shows no `sulvo` in `model/` and no
  `sulvo.benches` in `sulvo/benches/`.

## model/ (the loop's equations)

| module | holds |
|---|---|
| loop.py | the sampled loop at the reference rate, bit-true to the RTL: Settings, Logic, Plant, simulate |
| logic_blocks.py | bit-true models of the logic's control blocks (sequencer, band search, LMS, DTC map) |
| plant.py | block behaviour fitted from one corner's block runs (Dco, Dtc, blocks) and the DCO about one channel (ChannelDco) |
| presets.py | register settings from measured block gains: shipped (the integrator's presets), design (the transistor run's gains), stage_weights |
| sampled.py | the sampled loop over a frequency-word step, cold start and hop |
| linear.py | z-domain linear form of the bang-bang loop |
| noise.py | the noisy sampled loop: DCO phase noise, detector jitter, bandwidth |
| spectrum.py | output phase spectrum and fractional spurs |
| gain_sweep.py | sweep of the aid and bang-bang settings in the sampled model (`make` target in mk/logic.mk) |

## sulvo/ core

| module | holds |
|---|---|
| spice.py | ngspice runs: header and cells from signoff, one folder a run, deck templates, figures |
| measure.py | waveform measures: crossings, swings, periods, duty, phase error |
| lockfig.py | closed-loop run figures: lock, frequency error, settling, aid actions |
| decks.py | writes every deck of a block bench at one corner without running it |

## sulvo/characterise/ (block characterisation the benches share)

| module | holds | used by |
|---|---|---|
| dco.py | the DCO deck, warm start, frequencies at (coarse, fine) codes, FINE_BAND | dco, loop, model, spur, power benches; noise |
| detector.py | the detector sweep deck and dead_zone (BBPD zero, window edges) | detector, loop, model, spur benches |
| dtc.py | the DTC code deck and delays at (dc, df) codes | dtc, dtc_step, loop, model, spur benches |
| divider.py | the divider deck with p stepped, output edges, moduli check, retime lag, pre-run | divider, divider_rates, model benches |
| dcc.py | the corrector's source fields, per-cycle duty, time mean | dcc, dcc_ratios benches |
| standin.py | the behavioural DCO stand-in fitted to the transistor DCO | loop bench |

## sulvo/ bench parts (modules of a bench that are no bench)

| module | holds |
|---|---|
| noise.py | the model bench's noise part: DCO kicks and .noise, detector jitter, the noisy run (`python3 -m sulvo.noise`) |
| agreement.py | the sampled model against a transistor loop run (model_error figure) |
| logic_cases.py | the logic bench's cases and judges |
| logic_cocotb.py | the cocotb test the logic bench runs on the RTL |

## sulvo/benches/ (what signoff runs)

loop, model, divider, divider_rates, dtc, dtc_step, detector, dcc, dcc_ratios, dco, spur, power, postdiv, reset,
logic, flow: one bench a module, each with main() (and decks() for the block benches).

## sulvo/studies/ (offline, on a run's records or committed parameter sets)

| module | holds |
|---|---|
| detector_costs.py | what the BBPD zero, the window's hysteresis and the DTC's LSB and INL cost (`make model-detector-costs`) |
| spur_floor.py | the noiseless loop's spur floor on a run's block tables (`make model-spur-floor`) |
| spur_tables.py | the spur bench's channels on a spur run's recorded DTC tables (`make model-spur-tables`) |
| calibration.py | the DTC calibration over a long run in the shipped state (`make model-calibration`) |
