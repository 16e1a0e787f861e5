# Loop model: benches `model` and `spur`

The sampled loop of `model/loop.py` (the logic bit-true: bang-bang and aid filters, modulator, DTC map, band
search, sequencer, LMS, lock detector) closed around blocks measured at the bench's own corner. Every figure
below is from the model, run on the block simulations of the run named beside it. Files: `model/plant.py`
(block tables), `model/sampled.py` (the run: hop, slips, reference offsets), `model/linear.py` (z-domain form),
`model/spectrum.py` (spurs), `sulvo/benches/model.py`, `sulvo/benches/spur.py`; tests `tests/test_model_*.py`.

## Equations (one reference cycle k, T_R = 20 ns)

| quantity | model |
|---|---|
| DCO period | T(c, f) = T₀(c) + f·K_T(c); T₀ and K_T interpolated over c between measured codes |
| divider edge | t_div,k+1 = t_div,k + p_k periods, the period switching from T(codes_k−1) to T(codes_k) at t_ref,k + t_upd (`loop.advance`) |
| feedback edge | t_fb,k = t_div,k + t_rt + t_DTC0 + d_DTC(dc, df), codes of the update before the last (DTC latch) |
| error | e_k = t_fb,k − t_ref,k; PFD pairing: e_pfd = e − m·T_R, m steps when e_pfd passes ±T_R (a slip keeps the sign) |
| detectors | early = fold(e_pfd) < e₀ (BBPD zero); dz_out = \|e_pfd − e_c\| > τ_dz; dz_sign = e_pfd < e_c |
| logic | `loop.Logic.step(early, dz_out, dz_sign)` |
| hop figure | f_k = 1/T(codes_k) from t_ref,k + t_upd; trailing 1 µs (50-cycle) mean; settled once every later mean is within 100 ppm of 850 MHz and stays so for the run's last 20 µs |
| linear form | L(z) = K_BPD·(β + (α/256)·z/(z−1))·N·K_T·(a·z + 1 − a)/(z(z−1)); H = L/(1+L); K_BPD = √(2/π)/σ_e·exp(−μ²/2σ²); a = share of the divider cycle after the update |
| spur | x_k = t_div,k − n_k·T_DCO (n_k DCO edges counted); φ = 2π f_out x; 4-term Blackman-Harris window; sideband (dBc) = 10·log₁₀(E_lobe / (M·Σw²)); at f_R/2 both sidebands fold on one line: E/(4M·Σw²) |

Cases. Hop: locked at 600 MHz (N = 12) from the codes the table gives, 500 cycles, then the word written to
N = 17 and 3000 cycles (60 µs). Cold start: reset with the sequencer (band search, integer-N acquisition, fraction
and LMS), the DTC gain preset at 0.7, 1.0 and 1.3 of the measured, 5000 cycles; the figure is the worst time from
reset release to the lock flag, which must hold to the run's end. Linear check: 812.5 MHz, seeded white jitter on
the reference edges of 4 proportional steps RMS (a stimulus, not a noise estimate), 2¹⁸ cycles after 2000.
Spurs: each channel from the preset codes with LMS on, 4000 cycles, then 2¹⁴ recorded; the worst line among the
first 64 harmonics of the fractional offset, folded into (0, f_R/2]; the gain error at N = 16.25 from the LMS
gain's mean over the record against T_DCO over the measured tap (the taps' straight-line fit).

## Parameters and where they come from (all re-measured in each run; nothing is read from another bench)

| parameter | simulation (function called) | model bench | spur bench |
|---|---|---|---|
| T₀(c) at fine 0 | `dco.frequencies`: ladder 0, 1, 3, … 511, then both sides of every 16-code carry (32 over a span wider than 200 codes) from 24 codes past 850 MHz to 24 past 600 MHz | yes | no: each channel's period at fine 128 (`spur.ChannelDco`); in lock the DCO runs at the channel's period whatever its band |
| K_T(c) | `dco.frequencies` at fine 255: codes 0, 511 and three of the dense range | yes | one band: `dco.FINE_BAND` (100 / 34 / 193) at fine 0 and 255 (`spur.fine_gain`) |
| DTC t₀, taps, fine | `dtc.delays`: taps 0, 4, … 28, 31; fine 16, 32, 64, 127; (16, 64) | yes | every tap; fine binary weights, their carries, every 8th; 4 mixed codes |
| t_rt | `divider.simulate` + `check_retime`: ckv rise → ckdiv_rt rise, 850 MHz clock through inverters, DTC as load | yes | not used (a common delay) |
| e₀, e_c, τ_dz | `detector.window` | yes | yes |
| registers | `loop.design()` of the loop bench from K_T at the 812.5 MHz band, the tap, the fine LSB and τ_dz | yes | yes |
| LMS steps | μ_g = 6, μ_r = 0 (ratio uncalibrated), as the logic's cold-start case; `design()` sets none | cold start | yes |
| t_upd | 10.2 ns, the logic's update time (model default) | | |

Codes between two measured codes are interpolated: a carry between them is not seen. The ladder and the dense
codes straddle every carry of bit 4 and above over the hop; bits 0–3 are taken as even steps there. Outside the
dense range (the ends, the band search's first trials) the table is the ladder's.

## Figures

Runs: `signoff sim signoff/sulvo.toml model --corner C --out build/sim/model-C`, one corner at a time, on the
schematic blocks of this branch (the DCO, DTC and divider as they stood on 19 December); wall minutes on a
machine loaded by other benches (load average 11–16 on 8 cores). Model figures on each corner's simulations.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| **hop_settle_us** (row ≤ 30) | **12.08** | **6.58** | no value: the run failed (below) |
| **cold_start_us**, worst of gain presets 0.7 / 1.0 / 1.3 (row ≤ 100) | **11.49** (11.49 / 11.45 / 11.11) | **11.43** (11.39 / 11.09 / 11.43) | — |
| DTC gain after cold start, last cycle | −0.58 / +0.58 / +0.15 % | −1.01 / 0.00 / −0.65 % | — |
| aid actions, PFD slips in the hop | 172, 76 | 77, 39 | — |
| coarse 600 → 850 MHz (final) | 244 → 119 (118) | 96 → 30 (31) | — |
| coarse step over the hop, min / max | 0.18 / 1.62 % | 0.40 / 1.55 % | — |
| linear vs sampled bandwidth (stimulus 4 steps RMS) | 2.40 vs 2.51 MHz, −4.4 % | 2.33 vs 2.54 MHz, −8.0 % | — |
| DCO fmax / fmin; codes measured | 1514.9 / 381.7 MHz; 32 | 1064.2 / 227.4 MHz; 23 | — |
| K_T at 812.5 / 850 MHz (band) | 74.1 / 72.7 fs (130 / 119) | 103.9 / 102.3 fs (36 / 30) | — |
| DTC t₀, tap, fine LSB, INL (9 taps, 4 fine codes) | 0.816 ns, 113.0 ps, 1.274 ps, 5.8 ps | 1.204 ns, 187.2 ps, 2.223 ps, 14.9 ps | — |
| retime clock-to-q | 69.6 ps | 84.4 ps | — |
| BBPD zero, DZD centre, τ_dz | −0.73, 8.39, 388.7 ps | −4.83, 18.16, 480.6 ps | — |
| registers: β_acq, α_acq, λ | 17, 272, 388.7 ps | 12, 192, 480.6 ps | — |
| bench wall time | 13 min | 13.5 min | failed after 44 min: the dense DCO run (33 codes, 851 ns) passed ngspice's 40-minute limit |

The tt hop is `doc/hop.png` (generated by `doc/plot_hop.py` from that run's `hop.txt`): the aid ramps the
coarse code one step every three cycles, overshoots to code 106 (885 MHz) while it unwinds the phase that the
ramp left after 76 PFD slips, and the fine path takes over at code 118.

The linear form is checked, not tuned: in trials on the tt tables with the same stimulus the gap was −10, −13,
−5 and −7 % at 2, 4, 8 and 16 proportional steps RMS with 2¹⁶ cycles, and −4 % with 2¹⁸; the bench uses 4 steps
and 2¹⁸ cycles, tolerance 20 %.

Spur bench at tt (`signoff sim signoff/sulvo.toml spur --corner tt --out build/sim/spur-tt`, no mismatch
sample; 25 min wall on the loaded machine; the DCO's dense codes still in one run, as for tt and ss_cold above),
noiseless model, LMS on (μ_g = 6):

| channel (N − 16) | 1/64 | 4/64 | 8/64 | 16/64 | 32/64 | tap boundary 0.09183 |
|---|---|---|---|---|---|---|
| worst spur (dBc) | −40.9 | **−38.5** | −53.6 | −43.5 | −92.1 | −44.6 |
| its offset (MHz) | 0.781 | 3.125 | 12.5 | 12.5 | 25 | 0.507 |
| RMS detector error (ps) | 5.3 | 5.6 | 5.0 | 4.4 | 3.4 | 5.1 |

`worst_dbc` = −38.5 dBc (row ≤ −35; stretch −40 not met); `dtc_gain_error_pct` = 0.31 % at N = 16.25 (row ≤ 1 %;
preset 0.0004 %). DTC from every tap and 27 fine codes: tap 113.0 ps, LSB 1.274 ps, fine range 1.43 taps, INL
6.3 ps, mixed codes off the separable sum by 1.5 ps. The same runs with a DTC that is exactly the measured tap
and LSB give −37.3 dBc (`linear_dtc_worst_dbc`): in the noiseless model the bang-bang limit cycle locks to the
modulator's pattern and sets the spur, not the DTC's nonlinearity. A noisy run (with the noise estimates, not
built) is needed before these figures say what the silicon would show. The spur bench was not run at ss_cold
or ff_hot.

The same `signoff sim` also ran the five mismatch samples of the `_mismatch` rows, all beside the nominal run
(twelve ngspice processes at once). Sample 2 ran to the end: DTC INL 16.2 ps, worst spur **−19.9 dBc** at k = 1
(k4 −31.0, k8 −37.0, k16 −48.1, tap −32.4), linear-DTC floor −28.8 dBc, gain error **2.31 %**: both mismatch rows
missed. Samples 1, 3, 4 and 5 gave no value: their DCO decks failed in ngspice (`dco_ladder` or `dco_dense`:
"out of range for ^" and a transient abort), a DCO deck under mismatch, cause not looked into.

## Failures met

| symptom | cause | fix |
|---|---|---|
| A bank model fitted to the ladder (weights a bit, period a quadratic, then a cubic of their sum: 7.1 and 1.7 ps residue at the measured codes, tt) put 812.5 MHz at coarse 170 where the DCO bench and the loop bench find 130; it read code 128 as 1033 MHz. | The bank is not additive: bits 0–6 add 535 ps from code 0 but 405 ps on top of bits 7 and 8; bit 7 adds 491 ps on top of bits 0–6 (the 127 → 128 carry steps the frequency up). No function of the summed weights holds that. | No additivity assumed: measured codes on both sides of every 16-code carry over the hop, interpolation between them. |
| Hop with the PFD paired edge by edge: the error grew to hundreds of ns and the aid could not unwind it. | `loop.simulate` pairs feedback edge k with reference edge k. A PFD skips an edge once the error passes a period and keeps its sign. | `sampled.run` models the slip (77 slips in the tt hop); without a slip it gives `loop.simulate`'s edges exactly (tested). |
| ff_hot model run: no figures; `dco_dense: ngspice had not finished after 40 minutes`. | At ff_hot 600 MHz sits at coarse 471 and 850 MHz at 249 (ladder: 839 MHz at 255, 570 at 511): 270 codes with the margins, 33 codes at every 16-code carry, 851 ns of ring in one deck, where tt's 173 codes took 494 ns. | Committed after the run, not yet run at any corner: every 32-code carry over a span wider than 200 codes (ff_hot: 17 codes, 534 ns) and the dense codes split over two runs side by side. tt and ss_cold (spans 173 and 114) keep their codes; their figures above are from the single dense run. |
| Spur mismatch samples 1, 3, 4, 5: no value; ngspice "Error: … out of range for ^" (and one "doAnalyses: TRAN") in the DCO decks. | Not looked into: the same decks run at every nominal corner. | Open. |
| Linear form 16 % below the sampled run's bandwidth (tt, 2¹⁶ cycles); 6–13 % over seeds. | Welch estimate of the peaked closed-loop transfer from too short a record. | 2¹⁸ cycles: 4 % in a trial on the tt tables. |
| N = 16.5 channel: no bin for its spur. | Its spur sits at f_R/2, where the sampled record folds both sidebands onto one line. | The Nyquist line handled apart, with a known-answer test. |

## Not built or not run here

- `loop_bandwidth` and `jitter`: need the noise estimates (ISF, `.noise`, detector noise); the model bench prints no
  `bandwidth_mhz` or `jitter_rms_ps`. Its `check_bw_*` figures come from a seeded white jitter stimulus on the
  reference, sized from the loop's own proportional step: a test of the linear form, not a noise estimate.
- The spur figures are from a noiseless model: the bang-bang limit cycle is the only dither.
