# Duty-cycle corrector, post-divider, output buffer

```
ckv ─► skewed inverter ─ n1 ─► inv ─► out ─┬──────► postdiv ─► outbuf ─► clk_out (200 fF)
           ▲ vctl                          │          ▲ s1 s0               │
           │                              TG ◄─ on at /2 /4 /8              │ sense
           │   Rz 2k                       │   (NOR s0 s1, inverter)        │
           ├──/\/\──┬── C_int 1.8 pF       └─/\/\─ 20 k ─┐                  │
           │        ┴                                    │         20 k     │
           │                                filt 0.3 pF ◄┴─/\/\─────────────┘
        5T OTA (lvt pair 8/3, lvt pfet load 4/4) ◄── filt
           ▲ vref = vdd/2 (2 × 52 k high-po, 1.41 × 225 um)
```

- **dcc** (22 MOSFETs; ports `in sense s0 s1 out`). The skewed inverter is a weak base inverter plus a
  pull-up branch weighted by an lvt pfet (gate vctl) and a pull-down branch weighted by an nfet (gate vctl),
  into a 20 fF MIM. From n1 to clk_out there are five inversions, so higher vctl raises the duty at clk_out.
  The OTA integrates vref − filt onto C_int. Rz adds a zero at about 45 MHz, which keeps the loop stable at
  ss_cold, where the skew gain is 3–8 times that at tt. Offset budget, 1σ from the kit's mismatch
  coefficients: input pair 1.6 mV, load 0.5 mV, divider 0.7 mV, in all about 1.8 mV (5.4 mV 3σ, 0.3 % duty).
  At /2, /4, /8 the toggle flops make clk_out 50 % whatever the corrector does, which would leave the loop
  open. There a TG at `out` (gates from a NOR of s0 s1 and an inverter) adds a second 20 k from `out` into
  filt, so filt averages clk_out (fixed) and `out` and the loop stays closed through `out` at half gain. The
  clk_out resistor has no switch in it, so the /1 loop is as before (see the symptom list for why).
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
| tt | 40 % | 50.19 | 41.57 | 111 | 1.037 | 0.20 |
| tt | 60 % | 50.31 | 62.83 | 89 | 0.741 | 0.19 |
| ss_cold | 40 % | 50.27 | 37.95 | 81 | 0.901 | 0.16 |
| ss_cold | 60 % | 50.37 | 77.60 | 106 | 0.691 | 0.16 |
| ff_hot | 40 % | 49.80 | 42.55 | 191 | 1.224 | 0.23 |
| ff_hot | 60 % | 50.30 | 62.80 | 134 | 0.656 | 0.23 |

These are with the ratio select in (ports `in sense s0 s1 out`, s1 s0 = 00); before it, duty_pct was
50.18 / 50.30, 50.29 / 50.38 and 49.75 / 50.34 % and settle_ns 114 / 91, 82 / 110 and 191 / 137 at the three
corners. One run of the bench at tt takes 54 s with both input duties at once (`-j 2`).

With the select, mismatch at tt (10 samples at each input duty, seeds 1–10): duty_pct 50.09–50.43 % at 40 %
input and 50.20–50.52 % at 60 % (σ 0.12 %), settle_ns 81–120; ss_cold and ff_hot not rerun with mismatch.
Before the select, at tt: duty_pct 49.99–50.38 % at 40 % input and 50.11–50.51 % at 60 %, with σ 0.12 %
(≈ 2.1 mV at the OTA input, 6.4 mV 3σ), settle_ns 77–127, hold-run vctl drift 3.1 mV or less; at ss_cold
(10 samples) 50.08–50.50 % and 50.19–50.59 % (σ 0.13 %), settle_ns 79–133; at ff_hot (3 samples, seeds 1–3)
49.77–49.79 % and 50.35–50.36 %, settle_ns up to 196.

settle_ns is the last time that the 10-period mean duty lies more than 0.5 % from its final value. The
duty measured at the driver output is 38.4–40.0 % and 58.5–60.0 %.

`postdiv` (s1 s0 stepped 00, 01, 10, 11, 00 in 190 ns; 15 ns allowed after each change; a period counts as
right within 0.1 input period):

| corner | ratio_errors | ratios_checked | periods | glitches (< 0.4 T) | clk_out rise / fall 10–90 % | postdiv mW /1, /8 | outbuf mW |
|---|---|---|---|---|---|---|---|
| tt | 0 | 4 | 45 | 0 | 74 / 68 ps | 0.25, 0.13 | 1.06 |
| ss_cold | 0 | 4 | 47 | 0 | 90 / 72 ps | 0.22, 0.12 | 0.95 |
| ff_hot | 0 | 4 | 45 | 0 | 71 / 69 ps | 0.30, 0.16 | 1.23 |

## At post-divider ratios 2, 4, 8

**Without the select** (ports `in sense out`), plain decks, dcc → postdiv at /2 → outbuf → 200 fF, sense =
clk_out, 3 µs from the preset at tt, 20 ps step (6.5 min a run):

| input | vctl, 5 ns means at 0.3 / 1.0 / 2.0 / 2.95 µs | dcc_out duty at 0.3 / 1.0 / 2.95 µs | clk_out duty |
|---|---|---|---|
| 40 % | 0.873 / 0.835 / 0.795 / 0.775 V | 36.8 / 33.1 / 27.9 % | 50.2 % |
| 60 % | 0.873 / 0.844 / 0.785 / 0.761 V | 57.8 / 55.4 / 49.5 % | 50.2–50.3 % |

vctl falls by 44–58 mV/µs over 0.5–1.5 µs and slows toward the point where the OTA's gain (~150) meets the
error it sees: only clk_out's 50.2 % (+3.6 mV) without mismatch, so it ends near 0.75 V; a 6 mV (3σ) offset
would take it to a rail. At 40 % input it moves away from its /1 value (1.04 V): a return to /1 would start
near 30 % duty (open-loop table).

**Choice.** With the loop closed through `out` at /N, the post-divider's input stays near 50 % for any dwell
and from any start. Holding vctl was rejected: held at the preset, the post-divider gets the raw duty (38–78 %);
frozen at its last /1 value, it droops by junction leakage over a long dwell (nothing bounds how long /N
lasts) and ends at a rail as the open loop does. The price of the closed loop: vctl sits where `out`, not
clk_out, is 50 %, 32–184 mV from its /1 value, so a return starts at 52–58 % and settles as a /1 start does.

**Bench `dcc_ratios`** (chain of the `dcc` bench; s1 s0 from PWL through inverters; for each of /2, /4, /8
and 40 %, 60 % input: 1.2 µs at the ratio from the preset, then /1 for 300 ns; 20 ps step). Figures, each
per case (suffix `_div2_in40` ...) and the worst over the six:

| figure | definition |
|---|---|
| `vctl_excursion_mv` | worst \|8 ns mean of vctl − its 8 ns mean at 600 ns\| from 600 ns to the switch |
| `vctl_step_mv` | \|vctl's last 8 ns mean at /N − its last 8 ns mean at /1\| |
| `dcc_out_duty_min_pct`, `_max_pct` | extremes of 8-period means of the duty at dcc_out (post-divider input), 300 ns to the switch |
| `clk_out_duty_div_pct` | clk_out duty at /N, 300 ns to the switch (reported; worst = farthest from 50) |
| `ratio`, `ratio_errors`, `ratio_periods` | mean clk_out period in input periods; periods off N·T by > 0.1 T, and periods checked |
| `duty_return_first_pct` | clk_out duty over 10 periods from 10 ns after the switch (reported) |
| `duty_return_pct` | clk_out duty over the last 50 ns of the 300 ns at /1 (worst = farthest from 50) |

8 ns windows are a whole number of periods at every ratio: at /8, filt ripples at 125 MHz through the
clk_out resistor, and 5 ns means of vctl read that ripple as up to 11 mV of drift.

| corner | vctl_excursion_mv | vctl_step_mv | dcc_out duty | clk_out at /N | ratio_errors / periods | duty_return_first | duty_return_pct | run time |
|---|---|---|---|---|---|---|---|---|
| tt | 4.7 | 37–106 | 49.13–51.39 % | 50.16–50.35 % | 0 / 1570 | 52.1–55.2 % | 50.20–50.31 % | 558 s |
| ss_cold | 0.004 | 32–55 | 48.35–50.42 % | 50.76–52.89 % | 0 / 1570 | 53.7–57.6 % | 50.27–50.37 % | 467 s |
| ff_hot | 53 | 58–184 | 46.94–51.99 % | 50.01–50.19 % | 0 / 1570 | 52.2–53.3 % | 50.14–50.28 % | 471 s |

`ratio` is 2.0000–2.0001, 4.0000–4.0001 and 8.0000–8.0001 in every case. clk_out at /2 is 52.9 % at ss_cold:
2.9 % of 2 ns is a 58 ps difference between the /2 path's rise and fall delays (inferred, not measured
apart); it lies past the point the corrector senses at /N, so it stays. At 60 % input
vctl is settled to < 1.4 mV by 600 ns at every corner. The 40 % cases need vctl 1.12–1.43 V at /N, where the
skew gain is lowest, and the loop runs at half gain there: at ff_hot it settles with τ ≈ 330 ns and is
still moving at 1.2 µs (1.347 → 1.360 V from 880 ns to 1.12 µs at /8), so its 53 mV is settling, not drift (4 µs run below).

tt per case (1.2 µs):

| case | vctl at /N (V) | excursion mV | step mV | dcc_out duty % | clk_out at /N % | return first / final % |
|---|---|---|---|---|---|---|
| /2, 40 % | 1.143 | 1.3 | 106 | 50.51–51.23 | 50.26 | 55.19 / 50.20 |
| /2, 60 % | 0.787 | 0.004 | 46 | 51.34–51.39 | 50.21 | 53.35 / 50.31 |
| /4, 40 % | 1.136 | 1.8 | 99 | 50.13–50.93 | 50.35 | 54.72 / 50.20 |
| /4, 60 % | 0.783 | 0.010 | 42 | 51.02–51.10 | 50.30 | 52.79 / 50.31 |
| /8, 40 % | 1.124 | 4.7 | 88 | 49.13–50.48 | 50.21 | 54.04 / 50.20 |
| /8, 60 % | 0.778 | 0.18 | 37 | 50.63–50.98 | 50.16 | 52.12 / 50.31 |

The same bench with 10 µs at the ratio (`SIGNOFF_DIV_RUN_US=10`, tt, 4329 s): vctl_excursion_mv 1.33 / 0.004
(/2), 1.82 / 0.010 (/4), 4.84 / 0.18 (/8) at 40 / 60 % input, against 1.32, 1.80, 4.71 at 1.2 µs; at /2, 40 %,
the 1 µs means of vctl are 1.1429 V at 1 µs and 1.1430 V from 2 to 9 µs. dcc_out 49.13–51.39 %, ratio_errors
0 of 16970 periods, duty_return_pct 50.20–50.31 %, vctl_step_mv 37–106: the figures of the 1.2 µs run to
within 0.1 mV and 0.05 %. So the bench keeps 1.2 µs (10 µs would take 72 min a corner). The slowest case,
ff_hot, /8, 40 % input, with 4 µs at the ratio (one run): vctl's 400 ns means reach 1.3637 V at 1.2 µs,
1.3692 V at 2.4 µs and 1.3694 V at 3.6 µs; dcc_out 46.95–49.81 %, duty_return_pct 50.15 %.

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
- At /2 (and /4, /8) vctl drifted 44–58 mV/µs and dcc_out reached 28 % at 40 % input / the toggle flops make
  clk_out 50 % whatever the corrector does, so the loop was open and the OTA integrated its own error / s0 s1
  into the corrector; at /N a TG at out adds a 20 kohm path from out into filt, closing the loop through out.
- First select deck would not run ("could not find a valid modelname" on a TG pfet) / pfet_01v8_lvt has no
  bin below l = 0.35 um / l = 0.35 (that TG was later dropped).
- With a TG mux on the filter side of the sense resistor, /1 duty rose to 50.9 % (mismatch runs 50.7–51.3 %)
  / the TG carried the ±45 µA ripple current at mid-rail, where its Ron changes with the node voltage, and
  the product averages to a 12 mV drop / clk_out's resistor goes straight to filt with no switch; only the
  out path is switched, at out, where the TG is fully on in each phase; /1 duty back to 50.19 / 50.31 %.
- /N settling from the preset had a ~130 ns tail at half gain; a 10 kohm out resistor (2/3 weight) did not
  shorten it and moved dcc_out 1 % further from 50 % / half gain, and the skew gain falls at the higher vctl
  that /N needs (the two not separated) / 20 kohm kept; vctl's reference for the excursion taken at 600 ns.
- vctl excursion of 11 mV at /8 at tt / 5 ns means of vctl read the 125 MHz ripple that clk_out puts on filt
  at /8 / 8 ns means, a whole number of periods at every ratio; dcc_out duty on 8-period means likewise.
