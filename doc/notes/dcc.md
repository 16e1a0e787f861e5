# Duty-cycle corrector, post-divider, output buffer

```
ckv ─► skewed inverter ─ n1 ─► inv ─► out ─► postdiv ─► outbuf ─► clk_out (200 fF)
           ▲ vctl                                                    │
           │   Rz 2k                                                 │ sense
           ├──/\/\──┬── C_int 1.8 pF         20 k / 0.3 pF           │
           │        ┴                    filt ◄──/\/\──┬─────────────┘
        5T OTA (lvt pair 8/3, lvt pfet load 4/4)  ◄────┘
           ▲ vref = vdd/2 (2 × 52 k high-po, 1.41 × 225 um)
```

- **dcc** (14 MOSFETs). The skewed inverter is a weak base inverter plus a pull-up branch weighted by an lvt
  pfet (gate vctl) and a pull-down branch weighted by an nfet (gate vctl), into a 20 fF MIM. From n1 to
  clk_out there are five inversions, so higher vctl raises the duty at clk_out. The OTA integrates
  vref − filt onto C_int. Rz adds a zero at about 45 MHz, which keeps the loop stable at ss_cold, where the
  skew gain is 3–8 times that at tt. Offset budget, 1σ from the kit's mismatch coefficients: input pair
  1.6 mV, load 0.5 mV, divider 0.7 mV, in all about 1.8 mV (5.4 mV 3σ, 0.3 % duty).
- **postdiv** (79). Three TSPC toggle flops in ripple (x, q2, q4, q8) and a two-level TG mux tree. The select
  bits enter through clocked inverters. These are latches, open only while x, q2, q4 and q8 are all low: the
  count state 000 with in high, once every 8 input periods. A change can therefore cut no pulse, and the next
  edge of every source is a rise. A weak keeper holds each latch, and static inverters drive the TG gates.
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

These are runs of 14 ns from plain ngspice decks, made before the ripple MIM on vctl was added; the
devices are the same. The loop settles at vctl 0.65–1.24 V. Past the ends, the output sticks on the side
that the loop drives back, so the loop still recovers. At 500 MHz the same ±100 ps of range is only ±5 %
of duty; the bench runs at 1000 MHz only.

## Bench figures (schematic)

`dcc`: 300 ns from the preset (vctl = filt = vdd/2). `duty_raw_pct` comes from a second run of 30 ns, in which
the corrector's sense input is held at vdd/2 so that vctl stays at its preset (its 5 ns means drift by 1.6 mV
or less without mismatch). The duty is averaged over 10–30 ns.

| corner | input | duty_pct (no mismatch) | duty_raw_pct | settle_ns | vctl (V) | dcc mW |
|---|---|---|---|---|---|---|
| tt | 40 % | 50.18 | 41.50 | 114 | 1.039 | 0.19 |
| tt | 60 % | 50.30 | 62.74 | 91 | 0.738 | 0.19 |
| ss_cold | 40 % | 50.29 | 38.04 | 82 | 0.901 | 0.16 |
| ss_cold | 60 % | 50.38 | 77.27 | 110 | 0.686 | 0.16 |
| ff_hot | 40 % | 49.75 | 42.50 | 191 | 1.231 | 0.22 |
| ff_hot | 60 % | 50.34 | 62.75 | 137 | 0.652 | 0.22 |

With mismatch at tt (10 samples at each input duty, seeds 1–10), duty_pct runs 49.99–50.38 % at 40 % input
and 50.11–50.51 % at 60 %, with σ 0.12 % (≈ 2.1 mV at the OTA input, 6.4 mV 3σ). settle_ns is 77–127, and
the hold-run vctl drift 3.1 mV or less. At ss_cold with 10 samples: 50.08–50.50 % at 40 % input and
50.19–50.59 % at 60 % (σ 0.13 %), settle_ns 79–133. At ff_hot only 3 samples (seeds 1–3) were run: 49.77–49.79 %
at 40 % and 50.35–50.36 % at 60 %, settle_ns up to 196. One run of the bench (both transients) takes 76 s at tt.

settle_ns is the last time that the 10-period mean duty lies more than 0.5 % from its final value. The
duty measured at the driver output is 38.4–40.0 % and 58.5–60.0 %.

`postdiv` (s1 s0 stepped 00, 01, 10, 11, 00 in 190 ns; 15 ns allowed after each change; a period counts as
right within 0.1 input period):

| corner | ratio_errors | ratios_checked | periods | glitches (< 0.4 T) | clk_out rise / fall 10–90 % | postdiv mW /1, /8 | outbuf mW |
|---|---|---|---|---|---|---|---|
| tt | 0 | 4 | 45 | 0 | 74 / 68 ps | 0.25, 0.13 | 1.06 |
| ss_cold | 0 | 4 | 47 | 0 | 90 / 72 ps | 0.22, 0.12 | 0.95 |
| ff_hot | 0 | 4 | 45 | 0 | 71 / 69 ps | 0.30, 0.16 | 1.23 |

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
