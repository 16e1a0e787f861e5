# Noise: the model bench's noise part and `model/noise.py`

Random jitter and phase noise here are estimates: simulated sensitivities and device noise (schematic, at the
bench's corner) fed to the sampled loop model. The model bench (`sulvo/benches/model.py`, in CI at every corner)
runs the noise decks beside its own and prints `jitter_rms_ps` and `bandwidth_mhz` with the figures below; the
other noise figures are named `est_…`. Files: `sulvo/noise.py` (decks, measurements, the noisy run's
figures), `model/noise.py` (the noisy run), `doc/plot_noise.py` (doc/phase_noise.png); tests
`tests/test_bench_noise.py`, `tests/test_model_noise.py`. By hand: `make noise CORNER=tt` (the model bench at one
corner), `make noise-trial CORNER=tt` (other tracking gains on that run's record, model only), `make noise-plot`.

## Method

| part | deck | measurement |
|---|---|---|
| DCO impulse sensitivity | the DCO bench's deck (supply ramp, code drivers, MMD and DCC loads) at `dco.FINE_BAND` (100 / 34 / 193), fine 128, 6 ps step (T/200); three runs side by side: 20 trapezoid current pulses of 10 ps from `dco.START` (65 ns, once the bank's drains have recovered from power-up), alternately into n3 and n1, each as soon as 3.85 ns after the last allows at its phase (in periods of the ring's expected frequency, `RING_MHZ`), a node's phases on the golden sequence (10 a node); 4 fC in one run, 8 fC in the other, the baseline run with the same sources at 0; the three start 8 ns before the first kick from one run from power-up at the same code and step (`isf_warm`, every node's voltage as `.ic`) | per kick: mean of (kicked − baseline) n3 rising edges over the two edges 1.2 ns after the kick, less the two before it; phase from the last edge before it. h(φ) = shift / charge (s/C) from the 4 fC run. Linearity: the 8 fC run's sensitivity against the 4 fC run's, kick by kick (least squares, within 15 %; kicks more than 3 % of a cycle apart fail) |
| ring stage noise | each ring device (stage 3 → n3, stage 1 → n1, lines read from `circuits/dco.spice`) alone, gate and drain held at the baseline run's voltages at 16 phases of its last period before the first kick; `.noise` of the drain current, 1 kHz–100 GHz | per device and phase: white floor and flicker coefficient, S = S_w + K/f (non-negative fit) |
| phase noise | — | L(f) = f0² Σ w·⟨h² S_w⟩ / (2f²) + f0² Σ w·⟨h √K⟩² / (2f³), sums over nodes and devices, ⟨⟩ the cycle mean; n3 counts twice (n2 has n3's stage and load); scaled from the kicked ring's frequency to 812.5 MHz |
| detector noise | refbuf from 50 Ω and its pad with 1 ns edges, loaded by the BBPD's and DZD's clock inputs and the logic pin; the DTC's output inverter (sizes from `circuits/dtc.spice`) from a bench inverter of the fb stage's sizes, into the BBPD and DZD feedback inputs; one transient a bench (the DTC stage and the BBPD front end share theirs) | per stage: the input held at the point that puts the output at mid-supply (DC sweeps at 2 mV, then 0.1 mV), integrated `.noise` at the output from 1 kHz, over the output's slope in the transient; stages add in power |
| loop | the model bench's own DTC table (14 codes), detector window, retime lag and K_T at its 812.5 MHz band (`dco_model.kt`); a DCO of that fine gain about 812.5 MHz (`spur.ChannelDco`); the shipped registers (the register reset, every LMS on) but a preset start in tracking, as that DCO is one band | 4000 cycles, then 2¹⁸ recorded, seed 1; the run fails if it leaves tracking or the window |

LMS in the noisy run: the shipped state's, the gain LMS (μ_g = 7, lms_hp = 3; 2 in the runs before the leak of the
stages in use) and the stage weights' (μ_w = 2, one update in eight the leak's: the stages in use together toward
their 2^k taps' sum, one out of use toward its own; before it each toward its own). The model bench's 14-code table holds none of the taps between its
codes, which the weights cannot represent: that part of the DTC's residual stays in the error at the detector
(ss_cold below). Before the shipped state the noisy run kept the weights off (μ_w = 0) while the spur bench ran
them at μ_w = 5 (design notes, one shipped state).

The noisy run (`model/noise.py`): the DCO's white FM as independent per-cycle timing steps of variance D·T_R
(D = L·f²/f0²), its flicker FM from a seeded FFT-shaped 1/f fractional-frequency sequence; both added to each
divider edge and carried on. Refbuf noise moves the reference edges (and the logic's clock with them); DTC and
BBPD noise move the feedback edge as the detectors see it. Output phase: divider edge minus the DCO edges counted
times T_DCO, less its fitted line; spectrum by Welch (2¹⁵ segments, 1.5 kHz bins); jitter its integral from
10 kHz to 25 MHz. Bandwidth: H = 1 − (DCO steps → output increments), by cross-spectrum (the DCO's noise is the
run's dominant input; the reference noise's own cross-spectrum has too little coherence); −3 dB from |H| averaged
in 1/20-decade bands. Linear form: `linear.closed_loop` with K_BPD from the run's error at the detector; its jitter
by source through H and 1 − H, the bang-bang quantization as (π/2 − 1)·σ_e² of white noise at the detector input;
`est_linear_*_share_pct` is each source's share of that estimate's power.

Between the reference samples: the run holds the DCO phase at each divider edge. Its spectrum folds the DCO's
noise above 25 MHz into the band by (πfT)²/sin²(πfT) (1.0 at 1 MHz, 2.5 at 25 MHz), which makes the figure
conservative; the DCO's wander inside a cycle (a Brownian bridge, cycle mean D·T_R/6) lies mostly above 25 MHz
and is printed beside it (`est_dco_between_samples_ps`), not added.

## What moved from the noise bench by hand, and the cost

The noise bench ran alone (`make noise`, ~45 ngspice CPU-min a corner at tt: three kick runs of 628 s, its own DTC
codes 208, detector window 207, fine gain 111, detectors 192, ring .noise 0.7). In the model bench:

| quantity | before (noise bench) | now (model bench) |
|---|---|---|
| DTC table | its own run of the 14 codes | the model bench's `dtc_codes` |
| detector window | its own `detector.dead_zone` | the model bench's `detector` |
| K_T | `spur.fine_gain` at `FINE_BAND` (fine 0 and 255) | the model bench's DCO table at its 812.5 MHz band (fine-255 runs) |
| retime lag | 0 | the model bench's `retime` |
| kicks | three runs (0, 4, 8 fC), 40 kicks every 5 ns plus a golden share, from 75 ns, 1.5 ns recovery | two runs (0, and 4 fC with 8 fC pairs), 20 kicks ~4.6 ns apart from 40 ns, 1.2 ns recovery |
| detectors | three benches, each with its own transient | two (the DTC stage and the BBPD share the feedback bench's transient) |

Before the first kick: from the supply ramp the ring's period is within 0.13 % (tt) and 0.2 % (ss_cold, ff_hot) of its value
at 65 ns by 12 ns (the model bench's dense runs of 1497f5f, first code), and the baseline run takes the rest of the
settling out of the shifts. With the kicks from 20 ns the first pair on each node read 0.81-1.11 where the later
pairs read 0.99-1.04 (two tt runs), and the kicks were moved to 40 ns; from 40 ns single pairs still read
0.85-1.18 (below), so the spread is the pairs' own (their phase offset on a steep sensitivity), not the settling before
the first kick, and 20 ns would likely do (not rerun). The
pair method (replaced since: last section) needed no third run: pairs of kicks at one phase in the kicked run compared 8 fC against 4 fC.
Kicks of the two sizes at different phases cannot: a leave-one-out comparison against the neighbours'
interpolation read 0.92 and 1.34 on one linear tt run. A fixed spacing of 3.618 periods put a node's kicks on a
0.236-cycle rotation, which left a third of the cycle unkicked (one tt run: −100.5 dBc at 1 MHz against −102.4 with
that run's and another's samples together); each kick now waits for its own phase on the golden sequence. The
time step stays at T/200.

## Results at tt (estimates: the loop model on the schematic's simulated noise)

Views: every block schematic but the DTC, whose code table comes from its drawn layout's extraction (C only), as
`signoff sim` simulates it; the detector decks' DTC output inverter is a copy of the schematic's. Runs: the model
bench, `signoff sim signoff/sulvo.toml model --corner tt --out build/sim/model-tt` after `make layout cosim`, on
3be2c25 (20 kicks, as committed) and on 78e85dc (24 kicks, a pair every fourth kick on a node); beside them the
noise bench by hand on 3c389eb (its loop figures rerun on b8a9d22 with the same LMS setting). ss_cold and ff_hot
were not run with the noise part.

| figure | model bench, 3be2c25 | model bench, 78e85dc | noise bench by hand |
|---|---|---|---|
| ring at the band (MHz), fine 128 | 812.9 | 812.9 | 813.0 |
| kicks; phases a node | 20; 8 | 24; 9 | 40; 20 |
| ISF peak n3 / n1 (fs/fC) | 193 / 308 | 202 / 308 | 219 / 393 |
| 8 fC against 4 fC, n3 / n1 (pairs a node) | 0.986 / 0.918 (2) | 0.999 / 0.998 (3) | 0.999 / 0.997 (20 phases, a third run) |
| edge scatter in the windows (fs) | 4.0 | 3.8 | 1.1 / 2.3 |
| `est_dco_l_1mhz_dbc` / at 100 kHz | −103.2 / −73.5 | −103.8 / −74.2 | −103.2 / −73.6 |
| flicker (1/f³) corner (MHz) | 10.7 | 9.2 | 9.5 |
| DCO timing step a reference cycle (fs rms) | 353 | 353 | 371 |
| refbuf / DTC output stage / BBPD front end (fs rms) | 331 / 85 / 245 | 331 / 85 / 245 | 331 / 85 / 245 |
| K_T (fs), β_trk, α_trk, N·β_trk·K_T (ps) | 69.1, 4, 72, 4.49 | 69.1, 4, 72, 4.49 | 68.7, 4, 72, 4.46 |
| error at the detector (ps rms), K_BPD (1/ps) | 10.11, 0.076 | 10.11, 0.076 | 10.09, 0.076 |
| **`jitter_rms_ps`** (row ≤ 12, stretch 10; tt only) | **3.99** | 4.00 | 3.98 |
| linear estimate: total / DCO / detectors / quantization (ps) | 4.24 / 1.23 / 0.22 / 4.05 | 4.22 / 1.16 / 0.22 / 4.05 | 4.21 / 1.23 / 0.22 / 4.02 |
| shares of the linear estimate's power: DCO / detectors / quantization (%) | 8.4 / 0.3 / 91.3 | 7.6 / 0.3 / 92.1 | — |
| **`bandwidth_mhz`** (row 1–5) | **7.22** | 7.04 | 6.77 |
| linear form's bandwidth (MHz) | 5.41 | 5.41 | 5.36 |
| DCO wander between samples, not added (ps) | 0.14 | 0.14 | 0.15 |
| noise part's ngspice CPU (s): kicks 2 × / detectors / ring .noise | 313, 308 / 133 / 0.7 | 356, 354 / 141 / 0.7 | 3 × 628 / 192 / 0.7, and DTC 208, window 207, fine gain 111 |
| noise part's CPU total (min); the model bench's own decks (min) | 12.6; 30.6 | 14.2; 31.0 | 42.8 (alone) |
| model bench wall (min), three decks at once | 15.8 | 16.5 | 16.5 (alone) |

The model bench's own figures are those of the CI run of 1497f5f at tt (hop 9.64 µs, cold start 10.93 µs, the
linear check −5.4 %). CPU here ran at 0.91 of that run's for the same decks (1838 against 2028 s): at its speed
the noise part would cost ~13.8 CPU-min. With 20 kicks a node has two pairs, at phases where n1's sensitivity is
steep: a pair's second kick comes 3.4 ps late in phase (the kicks between move the ring), and single pairs read
0.85-1.18 in both runs, so the check holds a gross error (a factor of 2, a swapped sign), not a few percent.

The bandwidth misses the row's 5 MHz by 1.4× (sampled run) and 1.1× (linear form); the tracking step of `design()`
(β_acq / 4: 4.49 ps) is above the plan's 3 ps. The sampled run's bandwidth comes from a cross-spectrum of
coherence 0.13-0.14 and moves by ~0.2 MHz between the two runs on near-equal DCO noise. The quantization of the
bang-bang detector holds ~91 % of the linear jitter estimate; the DCO's own noise, flicker up to ~10 MHz, is
suppressed inside the loop's bandwidth. The run's spectrum has the N = 16.25 line at 12.5 MHz (the DTC's residue
error with the weights at their presets); the linear form has no DTC error, which is why the two bandwidths differ.

Tracking-gain trial (`make noise-trial CORNER=tt`, the model part on the record of the 3be2c25 run; α_trk = β_trk·16,
the logic's own is β_trk·18; a study, not the logic's settings):

| β_trk, α_trk | step (ps) | error (ps rms) | jitter (ps) | bandwidth (MHz), linear |
|---|---|---|---|---|
| 1, 16 | 1.12 | 8.21 | 4.04 | 1.50, 1.49 |
| 2, 32 | 2.25 | 8.97 | 3.04 | 2.98, 2.60 |
| 3, 48 | 3.37 | 9.59 | 3.35 | 4.59, 3.86 |
| 4, 72 (design()) | 4.49 | 10.11 | 3.99 | 7.22, 5.41 |

The figures of a trial move with the run: on the 78e85dc record β_trk = 2 and 3 read 3.27 and 5.26 MHz, on a first
run's record (kicks on a 0.236-cycle rotation, 2.7 dB more DCO noise) 2.39 and 4.14 MHz.


## Not counted
- The coarse and fine banks' switch and bias-resistor noise, and the DCO's output buffer; kicks into n2.
- The DTC's inner stages and its fine-loaded fb and fa nodes; the StrongARM's own decision noise.
- The reference source's own phase noise.
- The held stage's DC transfer follows the sweep's history: a 10 mV coarse step found the BBPD front end's
  crossing at 0.861 V instead of 0.878 V at tt and 19 % more noise (292 against 245 fs). The 2 mV step is kept as
  before; the switching point is not checked in the `.noise` run's own operating point.

## Linearity from pairs in one run, replaced

With the 8 fC kicks as pairs inside the 4 fC run (each pair at one phase, two pairs a node), the model bench at
ss_cold stopped: n3's pairs read 1.40 (development run of the merged head, two-LSB tracking gains). Kick runs
alone on that run's header and cells, pairs moved later (a node's kicks 3 and 9, first kick at 65 ns): ss_cold
1.16 / 0.66 and tt 1.04 / 1.12 (n3 / n1), single pairs from 0.63 to 1.36, where the separate 8 fC run of the
noise bench by hand had read 0.996-1.002 at every corner. A pair's two kicks are several periods apart, and the
sensitivity at one nominal phase is not the same from one kick to the next within a few percent of a cycle where it
is steep. The check is again a whole run at 8 fC, kick by kick (+1 kick run, ~5 CPU-min a corner).
The pairing is gone from the code: the kick plan has no partners and noise.npz no `isf_*_partner` arrays.

## In CI

Clean-clone CI run of eb60ab3 (the model bench with this part at every corner; kicks from 65 ns, 8 fC in a run of
their own; tracking step nearest 2 ps: β_trk 2 / 1 / 2): jitter 3.51 / 2.99 / 3.30 ps (linear 3.44 / 2.49 / 3.01:
quantization 2.63 / 1.77 / 2.37, DCO 2.22 / 1.76 / 1.85, detectors 0.17 / 0.07 / 0.12), bandwidth 2.62 / 2.81 /
2.21 MHz (linear form 2.63 at ff_hot), DCO L(1 MHz) −101.5 / −103.9 / −103.5 dBc/Hz, linearity (8 fC over 4 fC)
0.989 / 0.998 at tt (n3 / n1). doc/phase_noise.png is from its tt run.

With the DTC map's two stages (development runs, `signoff sim model`): at tt the same tracking step read 7.16 MHz (the detector's error 5.4 ps rms against 8.8 ps, so a larger bang-bang gain); the model part rerun on that record at one fine LSB read 2.89 MHz and 3.06 ps, and the step nearest 1 ps (one LSB at every corner) is the design's now: ss_cold 2.64 MHz and 3.48 ps (merged tree), ff_hot 1.32 MHz and 4.27 ps (head).


## The detector error's random share (shipped state)

The linear form counted the whole error at the detector as the bang-bang detector's white quantization noise. Part
of it is the DTC's deterministic residual: each modulator phase (the residue of the code the error is judged on)
has its own mean, a line at the residue's frequencies, which is the spur bench's. `noise.error_parts` splits the
error's variance into the phases' means about the whole mean (deterministic) and the spread within the phases
(random: the limit cycle dithered by the noise); the linear form takes the quantization noise from the random part
alone and the detector's gain per phase (`linear.detector_gain_mixture`). Figures `est_error_deterministic_ps`,
`est_error_random_ps`, `est_error_random_share_pct` (share of the power).

| corner, run | error (ps rms) | deterministic / random (ps) | random share | jitter (ps) | bandwidth (MHz), linear | linear jitter: DCO / quantization / detectors (ps) |
|---|---|---|---|---|---|---|
| tt, shipped (model bench on 09db5f5, `build/sim/model-tt-shipped`; the split from its record rerun on 41d9367) | 3.40 | 1.11 / 3.21 | 89 % | **2.86** | **2.65**, 2.67 | 2.22 / 0.96 / 0.16 |
| ss_cold, shipped (model bench on 41d9367, `build/sim/model-ss_cold-shipped`) | 9.75 | 8.44 / 4.89 | 25 % | 3.13 | 1.68, 1.59 | 2.51 / 1.18 / 0.11 |
| ff_hot, shipped (model bench on 41d9367, `build/sim/model-ff_hot-shipped`) | 3.66 | 2.60 / 2.58 | 50 % | 2.40 | 2.12, 2.03 | 2.17 / 0.69 / 0.11 |
| tt, weights off at one LSB (μ_w 0, the reset before; same record, ΔΣ logic) | 5.19 | 3.97 / 3.34 | 41 % | 3.15 | 2.26 | — |

At ss_cold three quarters of the error's power is the DTC's residual on the 14-code table (taps between 0, 4, 8 …
interpolated, which no set of stage weights represents); the spur bench's table of every tap is the one the weights
calibrate. A model trial on the ss_cold record with the spur run's table of every tap (`build/sim/spur-ss_cold`)
read 3.59 ps of error (2.18 deterministic, 2.86 random: 63 % random), jitter 2.49 ps, 3.03 MHz; at tt 3.87 ps (91 %
random), 2.92 ps, 2.66 MHz. The noise part rerun on the records of the runs of 1efee37 (the same decks) gave the
same ss_cold and ff_hot figures as the shipped runs.
