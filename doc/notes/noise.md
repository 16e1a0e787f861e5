# Noise: bench `noise` and `model/noise.py`

Random jitter and phase noise here are estimates: simulated sensitivities and device noise (schematic, at the
bench's corner) fed to the sampled loop model. Files: `sulvo/benches/noise.py` (decks and measurements),
`model/noise.py` (the noisy run), `doc/plot_noise.py` (doc/phase_noise.png); tests `tests/test_bench_noise.py`,
`tests/test_model_noise.py`. By hand: `make noise CORNER=tt` (mk/noise.mk), then `make noise-plot`.

## Method

| part | deck | measurement |
|---|---|---|
| DCO impulse sensitivity | the DCO bench's deck (supply ramp, code drivers, MMD and DCC loads) at the 812.5 MHz band, fine 128, 6 ps step (T/200); 40 trapezoid current pulses of 10 ps, every 5 ns plus a golden share of a period, alternately into n3 and n1; three runs side by side: 0, 4 and 8 fC (the 0 fC run keeps the sources, so the time steps match) | per kick: mean of (kicked − unkicked) n3 rising edges over the two edges 1.5 ns after the kick, less the two before it; phase from the last edge before it. h(φ) = shift / charge (s/C). Linearity: the 8 fC sensitivity against the 4 fC one (within 15 %) |
| ring stage noise | each ring device (stage 3 → n3, stage 1 → n1, lines read from `circuits/dco.spice`) alone, gate and drain held at the unkicked run's voltages at 16 phases of one period; `.noise` of the drain current (a 0 V source and a unit CCVS), 1 kHz–100 GHz | per device and phase: white floor and flicker coefficient, S = S_w + K/f (non-negative fit) |
| phase noise | — | L(f) = f0² Σ w·⟨h² S_w⟩ / (2f²) + f0² Σ w·⟨h √K⟩² / (2f³), sums over nodes and devices, ⟨⟩ the cycle mean; n3 counts twice (n2 has n3's stage and load) |
| detector noise | refbuf from 50 Ω and its pad with 1 ns edges, loaded by the BBPD's and DZD's clock inputs and the logic pin; the DTC's output inverter (sizes from `circuits/dtc.spice`) from a bench inverter of the fb stage's sizes, into the BBPD and DZD feedback inputs | per stage: the input held at the point that puts the output at mid-supply (two DC sweeps), integrated `.noise` at the output from 1 kHz, over the output's slope in the transient; stages add in power |
| loop | DTC at the model bench's 14 codes, the detector window (`detector.dead_zone`), fine gain at the band (`spur.fine_gain`); registers of `loop.design()` at tracking gains, the gain LMS as the model bench runs it (μ_g = 6, stage weights' LMS off) | 4000 cycles, then 2¹⁸ recorded, seed 1; the run fails if it leaves tracking or the window |

The noisy run (`model/noise.py`): the DCO's white FM as independent per-cycle timing steps of variance D·T_R
(D = L·f²/f0²), its flicker FM from a seeded FFT-shaped 1/f fractional-frequency sequence; both added to each
divider edge and carried on. Refbuf noise moves the reference edges (and the logic's clock with them); DTC and
BBPD noise move the feedback edge as the detectors see it. Output phase: divider edge minus the DCO edges counted
times T_DCO, less its fitted line; spectrum by Welch (2¹⁵ segments, 1.5 kHz bins); jitter its integral from
10 kHz to 25 MHz. Bandwidth: H = 1 − (DCO steps → output increments), by cross-spectrum (the DCO's noise is the
run's dominant input; the reference noise's own cross-spectrum has too little coherence); −3 dB from |H| averaged
in 1/20-decade bands. Linear form: `linear.closed_loop` with K_BPD from the run's error at the detector; its jitter
by source through H and 1 − H, the bang-bang quantization as (π/2 − 1)·σ_e² of white noise at the detector input.

Between the reference samples: the run holds the DCO phase at each divider edge. Its spectrum folds the DCO's
noise above 25 MHz into the band by (πfT)²/sin²(πfT) (1.0 at 1 MHz, 2.5 at 25 MHz), which makes the figure
conservative; the DCO's wander inside a cycle (a Brownian bridge, cycle mean D·T_R/6) lies mostly above 25 MHz
and is printed beside it (`dco_between_samples_ps`), not added.

## Not counted
- The coarse and fine banks' switch and bias-resistor noise, and the DCO's output buffer; kicks into n2.
- The DTC's inner stages and its fine-loaded fb and fa nodes; the StrongARM's own decision noise.
- The reference source's own phase noise.

## Results (estimates: the loop model on the schematic's simulated noise)

Views: every block schematic but the DTC, whose code table comes from its drawn layout's extraction (C only), as
`signoff sim` simulates it; the detector decks' DTC output inverter is a copy of the schematic's.

Runs: the simulations by `make noise CORNER=C` (`signoff sim build/noise.toml noise --corner C --out
build/sim/noise-C`): tt on commit 3c389eb, ss_cold on dde6744, ff_hot on c40db4f (the same decks; the commits
between changed the CPU sum, the trial and comments). The loop figures below are the model part rerun on each run's
record (`python3 -m sulvo.benches.noise --measured build/sim/noise-C/spec/noise/C/measured.pkl`) with the gain LMS
as the model bench runs it (μ_g = 6, stage weights' LMS off): with the spur bench's stage-weight LMS (μ_w = 4) on
this 14-code DTC table the ff_hot run reached cal_error and left the window (cycle ~21000), and the bench failed
there. Those first figures, tt / ss_cold: jitter 3.86 / 5.04 ps, bandwidth 11.5 / 10.8 MHz (linear 12.4 / 10.7).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ring at the band (MHz), fine 128 | 813.0 | 803.9 | 808.5 |
| ISF peak n3 / n1 (fs/fC) | 219 / 393 | 303 / 436 | 235 / 467 |
| 8 fC against 4 fC sensitivity, n3 / n1 | 0.999 / 0.997 | 1.000 / 0.996 | 1.002 / 0.999 |
| edge scatter in the windows, 4 / 8 fC (fs) | 1.1 / 2.3 | 3.4 / 3.6 | 0.6 / 0.8 |
| `dco_l_1mhz_dbc` / at 100 kHz | −103.2 / −73.6 | −104.3 / −74.7 | −102.6 / −73.8 |
| flicker (1/f³) corner (MHz) | 9.5 | 8.1 | 2.8 |
| DCO timing step a reference cycle (fs rms) | 371 | 352 | 663 |
| refbuf / DTC output stage / BBPD front end (fs rms) | 331 / 85 / 245 | 144 / 111 / 39 | 251 / 72 / 165 |
| K_T (fs), β_trk, α_trk, N·β_trk·K_T (ps) | 68.7, 4, 72, 4.46 | 88.4, 3, 56, 4.31 | 61.4, 5, 80, 4.99 |
| error at the detector (ps rms), K_BPD (1/ps) | 10.09, 0.076 | 7.52, 0.105 | 9.54, 0.082 |
| **`jitter_rms_ps`** (row ≤ 12, stretch 10; tt only) | **3.98** | 4.02 | 4.45 |
| linear estimate: total / DCO / detectors / quantization (ps) | 4.21 / 1.23 / 0.22 / 4.02 | 3.73 / 0.93 / 0.12 / 3.61 | 4.41 / 1.31 / 0.18 / 4.20 |
| **`bandwidth_mhz`** (row 1–5) | **6.77** | **7.38** | **6.09** |
| linear form's bandwidth (MHz) | 5.36 (−21 %) | 7.86 (+6 %) | 6.85 (+13 %) |
| DCO wander between samples, not added (ps) | 0.15 | 0.14 | 0.27 |
| ngspice CPU (s): kicks 3 × / DTC codes / window / fine gain / detectors / ring .noise | 628 / 208 / 207 / 111 / 192 / 0.7 | 611 / 241 / 212 / 111 / 284 / 0.6 | 700–704 / 206 / 226 / 127 / 110 with the ring .noise |
| ngspice CPU total (min), bench wall (min) | 42.8, 16.5 | 44.7, 18.7 | 46.3, 18.4 (blocks) |

With the stage weights at their 2^k presets the DTC's stage errors stay in the error at the detector (7.5–10 ps
rms): it lowers K_BPD and the bandwidth (6.1–7.4 MHz) against the first figures, and the quantization term holds
most of the linear jitter estimate. The bandwidth misses the row's 5 MHz by 1.2–1.5×; the tracking step of
`design()` (β_acq / 4: 4.3–5.0 ps) is above the plan's 3 ps. The DCO's own noise, flicker up to 3–9 MHz, is
suppressed inside the loop's bandwidth (1.2 ps of the linear estimate at tt). The run's spectrum has the N = 16.25
line at 12.5 MHz (the DTC's residue error); the linear form has no DTC error, which is why the two differ.

Trial on the tt and ss_cold records before the LMS change (stage weights' LMS on, μ_w = 4), other tracking gains
(`--trial`, α_trk = β_trk·16; not the logic's settings):

| corner | β_trk, α_trk | step (ps) | error (ps rms) | jitter (ps) | bandwidth (MHz), linear |
|---|---|---|---|---|---|
| tt | 1, 16 | 1.12 | 2.95 | 2.55 | 4.00, 4.50 |
| tt | 2, 32 | 2.23 | 3.02 | 2.53 | 10.98, 10.09 |
| tt | 3, 48 | 3.35 | 3.72 | 3.15 | 11.34, 11.68 |
| tt | 4, 72 (design()) | 4.46 | 4.49 | 3.86 | 11.54, 12.44 |
| ss_cold | 1, 16 | 1.44 | 3.79 | 2.95 | 4.87, 4.58 |
| ss_cold | 2, 32 | 2.87 | 4.49 | 3.81 | 10.45, 8.91 |
| ss_cold | 3, 48 (design()'s β) | 4.31 | 5.45 | 4.97 | 10.96, 10.72 |

Only β_trk = 1 brings the bandwidth inside the row at tt and ss_cold, at the edge of it (4.0 and 4.9 MHz); the
error at the detector then stays at ~3-4 ps, the DTC's residue error and the LMS's dither more than the limit
cycle. At ss_cold the run's jitter is 47 % over the linear estimate (5.04 against 3.43 ps): the linear form has no
DTC residue error, which the DTC's coarse INL at ss_cold raises (model note).
