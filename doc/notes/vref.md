# Reference (vref)

A 1.20 V bandgap for the regulators' error amplifiers: `circuits/vref.spice`, `.subckt vref vref vdd vss`.

```
vdd ─┬──────────┬──────────┬────────────┬───────────────┐
   xm1 (3)    xm2 (3)    xm3 (3)    xmbias, xcb     xml ─ xmo    lvt pfet mirror units 48/6, gates pg
   xc1        xc2        xc3        cascodes, gates pc    │
    na ──┐     nb ──┐    vcore ─┬─ 16 x lvt pfet (16 Mohm) ─┬─ vref ── 10 pF MIM; load 50 fF + 2 gates
    │    │     R1 4.4k  │  R2 36k └─── xmbp (bypass, gate tb) ──┘
   Q1    │     Q2 (8)   │  Q3
         └─ xma ─ xmb ──┘  lvt nfet pair, 4 uA tail, output on pg
start-up: vcore low -> kick (weak xmw / xms) -> xmk pulls pg down
timer: ~10 nA copy of the core current charges tb (1.25 pF); the bypass opens 45 to 265 us after the core is up
```

- **Core.** Current-mode PTAT: I = VT ln 8 / R1 (~12 uA a branch at tt) in three cascoded branches; na = VBE(Q1),
  nb = VBE(Q2, 8 units) + I R1, vcore = VBE(Q3) + I R2. R1 and R2 are the same 325 ohm/sq poly at one width,
  so their ratio holds. The kit's standard pfet needs ~1.3 V of Vsg at 4 uA, so the mirrors, the amplifier's
  load and the switches are low-Vt devices. Mirror units of W/L 8 keep Vov near 0.2 V at ff_hot, so mirror and
  cascode fit the 0.51 V between vcore and vdd at 1.71 V; the cascodes hold the three mirror drains alike, which
  is what makes the line figure (the uncascoded mirror moved vref 2.4 mV over the supply range at ff_hot).
  Units of 48 × 6 um, the pair 80 × 2 um, the pair's load 32 × 8 um and 2.85 um wide resistors are sized for
  matching (below).
- **Amplifier.** One stage: a low-Vt nfet pair in weak inversion (its Vgs, 0.32 to 0.48 V, leaves 0.2 to 0.36 V
  for the tail under VBE at every corner) into a pfet mirror, its output straight onto pg. pg's gate load is the
  dominant pole (~20 pF of mirror gates); 0.2 pF from pg to vdd keeps the mirrors' Vsg under supply ripple. A
  50 mV supply step in 10 ns moves vcore by 6.5 to 7 mV at the edge, back within 1 mV in 115 to 136 ns, without
  ringing, at ss_cold, tt and ff_hot (hand-run decks, not part of the bench).
- **Start-up.** With vcore at 0 a weak long pfet pulls `kick` up and xmk pulls pg down; once vcore is up xms holds
  kick at vss and the weak pfet sits at Vsg = vdd − 1.2 V, below its threshold (0.00002 to 1.6 nA running).
  The zero state is no DC solution: the static deck's operating point starts from it (a .nodeset of the core at
  0 and pg at vdd) and ends at the running point, and both start-up runs begin with every node at 0 V.
- **Filter.** Sixteen 0.42 × 20 um lvt pfets in series, gates at vss, in deep triode at Vsg = vcore (16.1 to
  18.6 Mohm over the corners, ~200 um²), into 10 pF of MIM (8 × 25 × 25 um, 5000 um², over the core): a pole at
  715 to 1040 Hz against the core's noise. The capacitors on vref and tb are MIM, not MOS gates, so that a deck
  with the project's device bypass on (the regulator's) still settles: there a MOS gate's charge is frozen while
  the node creeps at ~0.3 mV/us (vref stalled 44 mV low); with MIM both start-up runs end within 0.05 mV of the
  operating point with bypass on, at all three corners (hand-run). The kit's 2 kohm/sq poly would need
  ~1500 um² for the same resistance and its model has no thermal noise in ngspice (below); the pfet chain's channel noise is modelled, so `.noise` of any
  deck that holds the reference (the regulator's) counts it. While the timer node tb is low an lvt pfet shorts
  the chain, and the core charges the capacitor through R2 (τ ≈ 0.4 us). ~10 nA from the mirror charge tb, and
  the bypass opens (tb past vcore − 0.5 V) 45 to 265 us after vcore is up: in the 100 us ramp at 105 us at
  ff_hot, 190 us at tt, 309 us at ss_cold, after the ramp's end in each (the core regulates from ~1.5 V). vref
  moved < 0.5 mV from vcore after the bypass opened in every start-up run. Timer and bypass draw nothing once tb is at vdd. An nfet holds tb at 0 while `kick` is
  high (core down), and an lvt pfet with its gate at vdd lets tb follow a supply dip down to ~vdd + 0.5 V.
- **Area (devices, estimated).** Filter chain ~200 um², ten pnp ~1000 um² with their rings, mirrors (2600 um²),
  cascodes, pair and load ~1900 um², R1 + R2 ~1100 um², start-up and timer ~100 um²: about 0.007 mm² before
  wiring, with 5600 um² of MIM (filter and timer capacitors) over it, so about 90 × 90 um. 54 devices.
- **Mismatch (estimate, hand-run).** Ten samples at tt (the kit's mismatch models on, seeds 1 to 10, 1 us
  start-up decks): vref 1.1977 V mean, σ 7.7 mV (0.64 %), start-up 1.23 to 1.77 us. It was 12.2 mV with the first
  sizes (mirror units 32 × 4, pair 40 × 2, load 16 × 4, resistors 1.41 um). At the present sizes, with each device
  type's mismatch switched off in turn: the low-Vt pfets (10.9 mV·um; mirrors and the pair's load) 5.8 mV, the
  low-Vt nfet pair 5.4 mV, the resistors 2.9 mV, the pnp none. The bench runs no mismatch; a trim or a larger
  core would be the next lever.
- **Not covered.** Temperature only at the three corners (and the tt sweep below). Supply dips (hand-run decks
  from the 1 us start-up, vdd down for 5 us with 1 us edges at 450 us): to 1.3 V and 1.0 V vref stays within 1 % at tt and
  ss_cold and is back in 4.2 us at ff_hot (1.0 V); to 0.5 V it is back in 9.4 us at tt and 1.2 us at ff_hot, but
  at ss_cold it drops 2.3 % and the timer, not reset (tb 0.92 V), leaves it to the filter's 220 us. A reset of the
  timer by a supply-dip detector would fix it; not done.

## Figures (schematic, `make vref CORNER=c`)

Each corner's own process, temperature, supply and res/cap; supply through 1 ohm; load 50 fF of MIM and two
4 × 1 um pfet gates. The reference has no registers.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| vref (V) | 1.2001 | 1.2022 | 1.1913 | 1.20 ± 2.5 % |
| line, vdd 1.71 to 1.89 V (mV) | 0.14 | 0.11 | 0.40 | ≤ 2 |
| rejection at 100 kHz / 1 MHz / 10 MHz (dB) | −89 / −78 / −78 | −92 / −79 / −79 | −88 / −78 / −76 | ≤ −40 |
| noise 10 kHz to 25 MHz (uV rms, estimate from the kit's noise models) | 6.3 | 4.7 | 8.3 | ≤ 25 |
| filter resistance (Mohm) / pole (Hz) | 16.5 / 900 | 18.6 / 716 | 16.1 / 1040 | |
| power at the corner's vdd (mW) | 0.095 | 0.063 | 0.146 | ≤ 0.25 at 1.89 V, ff_hot |
| start-up circuit running (nA) | 0.013 | 0.00002 | 1.6 | near nothing |
| start-up, 1 us ramp: ramp end to within 1 % (us) | 1.76 | 1.15 | 0.75 | ≤ 5 |
| start-up, 100 us ramp (us) | 0 | 0 | 0 | ≤ 5 |
| run | `build/sim/vref-tt` | `build/sim/vref-ss_cold` | `build/sim/vref-ff_hot` | |

One corner at a time; ngspice CPU 3.3 to 5.1 s a corner for the four decks. Over temperature at the tt process
(hand-run `.dc temp`, 1.80 V): 1.2020 V at −30 °C, 1.2001 V at 27 °C, 1.1899 V at 125 °C, 12.1 mV over −40 to
125 °C (61 ppm/K box): the 1.20 V asked for sits a little under the zero-slope point at 27 °C.

## Measures (sulvo/characterise/vref.py)

- Static deck: operating point from the zero state, `.dc` line sweep at 10 mV steps, `.ac` vdd → vref (ratio to
  the cell's own vdd node). Tolerances reltol 1e-6, vntol 1 nV: at the default 1e-3 the sweep's points scattered
  by ~0.4 mV and one point at ss_cold read −2.4e7 V.
- Noise deck: `.noise` with the default solver (KLU breaks it), then the output impedance from a test current at
  vref (zero during `.noise`): the filter's resistance (at 1 Hz) and pole. The kit's 2 kohm/sq poly body is a
  behavioural resistor (its value an expression of its own voltage) and has no noise in ngspice: the reference
  holds none, and its core resistors are 325 ohm/sq poly, whose model carries thermal noise.
- Start-up decks: vdd from 0 to the corner's vdd in 1 us and in 100 us through 1 ohm, `uic` with every node at
  0 V, 500 us past the ramp (past the bypass's opening at every corner); the time from the ramp's end to vref
  within 1 % of the operating point, to the end of the run; a run that ends more than 0.1 % from the operating
  point fails.
- Device bypass is off in these decks (with MOS filter capacitors and `bypass=1`, the start-up runs ended 44 mV
  low; the capacitors are now MIM, above).
- A deck rerun by hand needs the run folder's `.spiceinit` (`ngbehavior=hsa`): without it the kit's sizes are
  read in metres and the noise came out 50 times lower.
- For the regulator's bench: `load_lines()` (the reference's own load), `static()`, `noise()` and `startup()` run
  at the bench's corner.

## Open
- A second DC solution: the regulator's bench found operating points started from scratch (vdd 1.70–1.90 V)
  landing with vref near vdd (vcore 1.73 V, pg 0.57 V; regulator note, "Problems met"); the start-up runs from
  both ramps reach the running point at every corner, so it is not reached from power-up here, but whether a
  supply glitch can put the core there was not simulated. The timer node tb has no DC path, so an operating
  point alone does not fix it either: decks that hold the reference start from a transient's last point.
- Mismatch: σ 7.7 mV over ten samples at tt (hand-run), no trim.
- After a 5 µs dip of vdd to 0.5 V at ss_cold, vref stays ~2 % low for the filter's ~220 µs (no supply-dip reset
  of the bypass timer).
- From a stiff 1 µs vdd ramp (no source impedance) the core went to that second state at tt (vref 2.15 V, the
  regulator's output 0 V), in a development pre-run of the two cells on a branch that wires the regulator into the
  benches; through 0.1 Ω (the regulator bench's start-up) it starts at every corner. A start-up that holds from any
  ramp, and a row that judges it over ramps and source impedances, are still to be built.
