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
| loop | DTC at the model bench's 14 codes, the detector window (`detector.dead_zone`), fine gain at the band (`spur.fine_gain`); registers of `loop.design()` at tracking gains, LMS on as the spur bench runs it | 4000 cycles, then 2¹⁸ recorded, seed 1; the run fails if it leaves tracking or the window |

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
- The slow tail after a kick (~5 % of the shift over tens of ns, through the banks' bias nodes).
- The DTC's inner stages and its fine-loaded fb and fa nodes; the StrongARM's own decision noise.
- The reference source's own phase noise.
