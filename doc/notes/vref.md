# Reference (vref)

A 1.20 V bandgap for the regulators' error amplifiers: `circuits/vref.spice`, `.subckt vref vref vdd vss`.

```
vdd ─┬──────────┬──────────┬──────────┬─────────────┐
   xm1(3u)    xm2(3u)    xm3(3u)   xmbias     xml ─ xmo   (lvt pfet mirrors, W/L 8 units, gate pg)
   xc1        xc2        xc3  (cascodes, gate pc)  │      │
     na ──┐     nb ──┐     vcore ─┬─ xrf 16 M ─┬─ vref (10 pF MOS cap; 50 fF + 2 gates load)
     │    │     R1 4.5k  │  R2 37k    └ xmbp (bypass, gate tb) ┘
    Q1    │     Q2 (8)   │  Q3
          └── xma ── xmb ┘  lvt nfet pair, tail 4 uA, output on pg
start-up: vcore low -> kick (xmw weak / xms) -> xmk pulls pg down
timer: ~10 nA copy of the core current charges tb (1.7 pF) -> xmbp off 70-140 us after the core starts
```

- **Core.** Current-mode PTAT: I = VT ln 8 / R1 (~12 uA a branch at tt) in three cascoded branches; na = VBE(Q1),
  nb = VBE(Q2, 8 units) + I R1, and vcore = VBE(Q3) + I R2. R1 and R2 are the same 325 ohm/sq poly at one
  width, so their ratio holds; vcore is 1.200 V at tt, 1.20 to 1.19 V over the corners. The kit's standard pfet
  needs ~1.3 V of Vsg at 4 uA, so the mirrors and the amplifier are low-Vt devices.
- **Amplifier.** One stage: a low-Vt NMOS pair in weak inversion (its Vgs, 0.32 to 0.48 V, leaves 0.2 to 0.36 V
  for the tail under VBE at every corner) into a PMOS mirror, its output straight onto pg. pg's gate load is the
  dominant pole; 0.2 pF from pg to vdd keeps the mirrors' Vsg under supply ripple.
- **Start-up.** With vcore at 0 a weak long pfet pulls `kick` up and xmk pulls pg down; once vcore is up xms holds
  kick at vss and the weak pfet sits at Vsg = vdd − 1.2 V, below its threshold (0.00002 to 1.6 nA running).
  The zero state is no DC solution: the static deck's operating point starts from it (a .nodeset of the core at
  0 and pg at vdd) and ends at the running point, and both start-up runs begin with every node at 0 V.
- **Filter.** 16 Mohm of 2 kohm/sq poly (0.35 um × 2160 um, ~50 × 30 um folded) into 10 pF of nfet gate (12 ×
  10 × 10 um, 1200 um²): 1 kHz, against the core's noise. While the timer node tb is low an lvt pfet shorts the
  resistor, so the core charges the capacitor through R2 (τ ≈ 0.4 us); tb is charged by ~10 nA from the mirror
  and turns the bypass off some 70 to 140 us after the core starts, past the end of the 100 us ramp (the core
  regulates only above ~1.5 V). The timer and bypass draw nothing once tb is at vdd.
- **Area (estimated, devices only).** Filter capacitor 1200 um², timer capacitor 200 um², filter resistor
  ~1500 um², ten pnp ~10 × 60 um², mirrors and pair ~1500 um²: about 0.006 mm² before wiring.

## Figures (schematic, `signoff sim signoff/sulvo.toml vref`)

Each corner's own process, temperature, supply and res/cap; supply through 1 ohm; load 50 fF of MIM and two
4 × 1 um pfet gates. Registers: none (the reference has none).

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| vref (V) | 1.1999 | 1.2017 | 1.1913 | 1.20 ± 2.5 % |
| line, vdd 1.71 to 1.89 V (mV) | 0.26 | 0.24 | 0.58 | ≤ 2 |
| rejection at 100 kHz / 1 MHz / 10 MHz (dB) | −84 / −87 / −87 | −86 / −89 / −86 | −81 / −85 / −86 | ≤ −40 |
| noise 10 kHz to 25 MHz (uV rms) | 6.6 | 5.3 | 8.4 | ≤ 25 |
| of which the filter resistor (uV rms, added) | 5.4 | 4.4 | 6.9 | |
| power at the corner's vdd (mW) | 0.090 | 0.061 | 0.139 | ≤ 0.25 at 1.89 V, ff_hot |
| start-up circuit running (nA) | 0.013 | 0.00002 | 1.6 | near nothing |
| start-up, 1 us ramp: ramp end to within 1 % (us) | 0.66 | 1.21 | 1.18 | ≤ 5 |
| start-up, 100 us ramp (us) | 0 | 0 | 0 | ≤ 5 |

Runs: `build/sim/vref_tt`, `build/sim/vref_ss_cold`, `build/sim/vref_ff_hot` (one corner at a time). ngspice CPU
about 3 s a corner for the four decks.

## Measures (sulvo/characterise/vref.py)

- Static deck: operating point from the zero state, `.dc` line sweep at 10 mV steps, `.ac` vdd → vref (ratio to
  the cell's own vdd node). Tolerances reltol 1e-6, vntol 1 nV: at the default 1e-3 the sweep's points scattered
  by ~0.4 mV and one point at ss_cold read −2.4e7 V.
- Noise deck: `.noise` with the default solver (KLU breaks it), then the output impedance from a test current at
  vref. The kit's 2 kohm/sq poly body is a behavioural resistor (its value is an expression of its own
  voltage) and has no noise in ngspice, so the filter resistor's thermal noise is added in power: its noise
  current 4kT/R through the measured output impedance, R read at 1 Hz. The core's resistors are 325 ohm/sq poly,
  whose model does carry thermal noise. The noise figure is an estimate from the kit's device noise models.
- Start-up decks: vdd from 0 to the corner's vdd in 1 us and in 100 us through 1 ohm, `uic` with every node at
  0 V, 250 us past the ramp; the time from the ramp's end to vref within 1 % of the operating point, to the end
  of the run; a run that ends more than 0.1 % from the operating point fails.
- Device bypass is off in these decks: with the project's `bypass=1` the MOS filter capacitor kept its last
  evaluation while vref crept at ~0.3 mV/us, and the start-up runs ended 44 mV low.
- A deck rerun by hand needs the run folder's `.spiceinit` (`ngbehavior=hsa`): without it the kit's sizes are
  read in metres and the noise came out 50 times lower.
