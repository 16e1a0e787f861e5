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
| detectors | early = fold(e_pfd) < e₀ (BBPD zero); dz_out = \|e_pfd − e_c\| > τ_dz, or > τ_dz + h after an inside decision (hysteresis h, 0 in the benches); dz_sign = e_pfd < e_c |
| logic | `loop.Logic.step(early, dz_out, dz_sign)` |
| hop figure | f_k = 1/T(codes_k) from t_ref,k + t_upd; trailing 1 µs (50-cycle) mean; settled once every later mean is within 100 ppm of 850 MHz and stays so for the run's last 20 µs |
| linear form | L(z) = K_BPD·(β + (α/256)·z/(z−1))·N·K_T·(a·z + 1 − a)/(z(z−1)); H = L/(1+L); K_BPD = √(2/π)/σ_e·exp(−μ²/2σ²); a = share of the divider cycle after the update |
| spur | x_k = t_div,k − n_k·T_DCO (n_k DCO edges counted); φ = 2π f_out x; 4-term Blackman-Harris window; sideband (dBc) = 10·log₁₀(E_lobe / (M·Σw²)); at f_R/2 both sidebands fold on one line: E/(4M·Σw²) |

Cases. Hop: locked at 600 MHz (N = 12) from the codes the table gives, 500 cycles, then the word written to
N = 17 and 3000 cycles (60 µs). The hop and the cold start run with the fine bank's carry on, as the register
block resets it (the rest of the d_cosim wrapper's settings otherwise). Cold start: reset with the sequencer (band search, integer-N acquisition, fraction
and LMS), the DTC gain preset at 0.7, 1.0 and 1.3 of the measured, 5000 cycles; the figure is the worst time from
reset release to the lock flag, which must hold to the run's end. Linear check: 812.5 MHz, seeded white jitter on
the reference edges of 4 proportional steps RMS (a stimulus, not a noise estimate), 2¹⁸ cycles after 2000.
Spurs: each channel from the preset codes with LMS on, 4000 cycles, then 2¹⁴ recorded; the worst line among the
first 64 harmonics of the fractional offset, folded into (0, f_R/2]; the gain error at N = 16.25 from the LMS
gain's mean over the record against T_DCO over the measured tap (the taps' straight-line fit).

## Parameters and where they come from (all re-measured in each run; nothing is read from another bench)

| parameter | simulation (function called) | model bench | spur bench |
|---|---|---|---|
| T₀(c) at fine 0 | `dco.frequencies`: ladder 0, 1, 3, … 511, then both sides of every 16-code carry (32 over a span wider than 200 codes) from 24 codes past 850 MHz to 24 past 600 MHz | yes | ladder, then 800–825 MHz |
| K_T(c) | `dco.frequencies` at fine 255: codes 0, 511 and three of the dense range | yes | yes |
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

Hop and cold start with the fine bank's carry on (`signoff sim signoff/sulvo.toml model --corner C --out
build/sim/model-C` on this branch's design of 19 December; 5.3 / 7.3 / 7.5 min wall at ss_cold / tt / ff_hot with
two ngspice at a time; model figures on each run's block simulations):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| **hop_settle_us** (row ≤ 30) | **8.96** | **6.48** | **13.20** |
| coarse 600 → 850 MHz (final), fine at the end | 186 → 90 (90), 130 | 83 → 27 (27), 105 | 332 → 175 (174), 176 |
| aid actions, PFD slips in the hop | 112, 56 | 71, 32 | 195, 92 |
| **cold_start_us**, worst of gain presets 0.7 / 1.0 / 1.3 | **11.03** (10.91 / 10.83 / 11.03) | **11.91** (11.91 / 10.83 / 11.13) | **11.51** (11.15 / 11.21 / 11.51) |
| DTC gain after cold start, last cycle | −0.00 / −0.14 / −0.14 % | −0.29 / −1.19 / −1.36 % | −0.18 / −0.19 / −0.01 % |

The same blocks rerun offline with the carry off give the same hop and cold starts at tt and ff_hot (the
carry never acts there) and the failure below at ss_cold. The clean-clone CI run gave 8.50 and 11.14 µs at tt and ff_hot: the
difference from these runs lies in the block simulations, not looked into. At ss_cold the cold start's fine code
now ends at 104–110 (4–10 with the carry off); its last-cycle gain error is one sample of a sign-sign LMS walking
in 32-LSB steps (0.24 % each).

The first table's tt hop is `doc/hop.png` (generated by `doc/plot_hop.py` from that run's `hop.txt`): the aid ramps the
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

## Against the transistor loop (`model_agreement`, loop bench)

`model/agreement.py`, called once at the end of the loop bench (`model_agreement`). The model runs from the
transistor run's presets (registers of `design()`, coarse, fine, DTC code of residue 0) with its edge 1 placed on
the transistor's first measured error (edge 1 of `phase_error.txt`; the start phase of edge 0 is found by
correcting each model run's miss, to 0.001 ps) and the same kick (0.5·τ_dz written at logic cycle 16).

**Error.** Per step, over that step's response window and on the same reference edges: settling-time difference
|k_model − k_tr| / k_tr, and RMS(e_model − e_tr) / |step|; the step's error is the larger, the figure the worse
step. Aid step: edges 1–15 (up to the kick), step = e_tr,1 − e_c, settled from the first cycle after which
|e − e_c| ≤ τ_dz stays (lockfig's `settle1`). Bang-bang step: edge 16 to the run's end, step = the kick in
seconds, settled from the first cycle after which e stays within a quarter of the kick of that run's own
settled phase (mean of its last 32 cycles; lockfig's `settle2`). e_c and τ_dz: the detector bench's window.

| model input | measured by | tt (final run) |
|---|---|---|
| T(c, f) | `pick_codes` grid: five codes at fine 128, fine 0/128/255 at one code (the fine bank's bow as a quadratic); a code off the grid has no period and voids the comparison | codes 98–102 |
| T offset | the open-loop run's last feedback period / 16 at the presets, against the grid's T(preset) | +1.00 ps (1231.25 ps in the loop) |
| DTC | the seven codes of `dtc_gains`, taps and fine interpolated, t_DTC0 = delay of (0, 0) | 816.1 ps |
| t_upd | settling run: median reference edge → first code change | 10.631 ns |
| t_rt | settling run: median of (ckfb − the first ckv rise after ckdiv) − the model's DTC delay on that edge | 106.7 ps |
| e₀ | settling run: the BBPD's decisions (the fine code's step each update) against the errors; the split with the fewest on the wrong side (at most 2) | −10.88 ps, gap 1.2 ps, 1 decision 0.3 ps over (bench −0.73 ps) |
| window | `detector.dead_zone`, moved by e₀(loop) − e₀(bench) | −10.14 ps |

The refbuf delay does not enter: the model's time base is ckref (refbuf's output), which both the detectors and
the logic's clock follow; the update delay is read from ckref.

Development run (loop bench at tt before the hook: `build/signoff/sulvo.sim.loop/spec/loop/tt`, kept as
`build/dev/loop_tt_run1`; schematic; comparison run offline on its files with the detector window of a
`dead_zone` rerun that has the BBPD fill): aid step 1.46 % (settled 200 ns in both), bang-bang step 16.48 %
(RMS; settled 220 ns model, 260 ns transistor: 15.4 %); **16.48 %**.

Final run (`signoff sim signoff/sulvo.toml loop --corner tt`, this branch with the hook; schematic, every
block transistors, logic in `d_cosim`; 25 min wall: presets 3.5, open-loop run 1.2, settling run 14.6, machine
load 6.5–7; run folder `build/signoff/sulvo.sim.loop/spec/loop/tt`): aid step **1.99 %** (RMS; settled 200 ns in
both, 2 aid actions in both), bang-bang step **16.28 %** (RMS; settled 220 ns model, 260 ns transistor: 15.4 %);
`model_error_pct` = **16.28 %** (row ≤ 20 %). Only tt is compared.
Costs of the BBPD zero (±11.2 ps, ff_hot), the window's hysteresis (±27.4 ps, ss_cold) and the DTC's LSB and INL
(ss_cold, INL shaped from the DTC note, not a measured table): `make model-detector-costs` (`model/detector_costs.py`,
under a minute, on the committed parameter sets `tests/cases/logic_CORNER.json`; result committed as
`doc/notes/detector_costs.txt`). The zero and the hysteresis cost no row; the INL does: at k = 1 the gain LMS settles
~3 % off and the spur reaches −25.7 dBc (−26.7 with 1 ps RMS seeded reference dither), open in review row L10.

## Failures met

| symptom | cause | fix |
|---|---|---|
| A bank model fitted to the ladder (weights a bit, period a quadratic, then a cubic of their sum: 7.1 and 1.7 ps residue at the measured codes, tt) put 812.5 MHz at coarse 170 where the DCO bench and the loop bench find 130; it read code 128 as 1033 MHz. | The bank is not additive: bits 0–6 add 535 ps from code 0 but 405 ps on top of bits 7 and 8; bit 7 adds 491 ps on top of bits 0–6 (the 127 → 128 carry steps the frequency up). No function of the summed weights holds that. | No additivity assumed: measured codes on both sides of every 16-code carry over the hop, interpolation between them. |
| Hop with the PFD paired edge by edge: the error grew to hundreds of ns and the aid could not unwind it. | `loop.simulate` pairs feedback edge k with reference edge k. A PFD skips an edge once the error passes a period and keeps its sign. | `sampled.run` models the slip (77 slips in the tt hop); without a slip it gives `loop.simulate`'s edges exactly (tested). |
| ff_hot model run: no figures; `dco_dense: ngspice had not finished after 40 minutes`. | At ff_hot 600 MHz sits at coarse 471 and 850 MHz at 249 (ladder: 839 MHz at 255, 570 at 511): 270 codes with the margins, 33 codes at every 16-code carry, 851 ns of ring in one deck, where tt's 173 codes took 494 ns. | Committed after the run, not yet run at any corner: every 32-code carry over a span wider than 200 codes (ff_hot: 17 codes, 534 ns) and the dense codes split over two runs side by side. tt and ss_cold (spans 173 and 114) keep their codes; their figures above are from the single dense run. |
| ss_cold hop (clean-clone CI run, reproduced in this branch's first run): no settling time; over the last 20 µs the 1 µs mean swung −307 to +557 ppm; the aid ended at coarse 28 against 27 for 850 MHz. | The hop ran with the d_cosim wrapper's enables: the fine bank's carry off. At ss_cold coarse 28 at fine 0 runs at 849.89 MHz, 134 ppm slow (850 MHz needs fine −1.8 there, or 101 at coarse 27). The fine code sat clamped at 0 (95 % of the cycles after the hop); the phase drifted 2.7 ps a cycle and left the ±481 ps window every ~190 cycles; the aid stepped to 27, where fine 0 is 0.75 % fast, and back to 28 five cycles later. The lock flag held through it, 134 ppm off (quiet cycles only). Not the limit cycle, the aid's hold-off or the moving mean: no path moved the code off the rail. | The bench's hop and cold start run with `carry_enable` = 1, as the register block resets it: ss_cold 6.48 µs, coarse 27 at fine 105; tt and ff_hot unchanged on the same blocks. |
| A time step of T/57 at each dense DCO run's fastest code (18 and 24 ps at tt, against 12 ps) cut those runs' CPU by a third but moved the hop: `hop_settle_us` 8.50 → 9.64 µs, `kt_812_fs` 69.17 → 66.56 (tt). | The step reads a ring's period long: the dense codes came 250–620 ppm (0.4–0.9 ps) slow against the ladder and fine-255 runs at 12 ps, so K_T from a dense code at fine 0 and the fine-255 run at 12 ps lost 0.67 ps of its fine range, and each carry between a ladder code and a dense code gained 10–20 % of its step. With the fine-255 codes moved into the dense runs K_T was −0.9 % and the hop 9.70 µs. | Every DCO deck keeps 12 ps (bench as before; figures above unchanged). |
| Spur mismatch samples 1, 3, 4, 5: no value; ngspice "Error: … out of range for ^" (and one "doAnalyses: TRAN") in the DCO decks. | Not looked into: the same decks run at every nominal corner. | Open. |
| Linear form 16 % below the sampled run's bandwidth (tt, 2¹⁶ cycles); 6–13 % over seeds. | Welch estimate of the peaked closed-loop transfer from too short a record. | 2¹⁸ cycles: 4 % in a trial on the tt tables. |
| N = 16.5 channel: no bin for its spur. | Its spur sits at f_R/2, where the sampled record folds both sidebands onto one line. | The Nyquist line handled apart, with a known-answer test. |
| Model against the tt loop: the model DCO ran 1.0 ps a period faster than the loop's (810 ppm; 16 ps of phase a reference cycle against a 20 ps proportional step). | The grid is measured in the DCO bench deck (codes stepped, its own load); the loop's DCO at the same codes, in the open-loop run, runs slower. | The grid is moved by the period the open-loop run measures at the presets (+1.00 ps at tt). |
| Model against the tt loop: the aid acted one cycle early in the model (edge 8 at −392.7 ps, outside the bench's window −380.3…397.1 ps; the loop flagged edge 9 only); the aid step's RMS difference 24 %. | The detectors see another ckfb edge in the loop: there it rises in 74 ps (10–90 %, the deck at its T/50 = 24.6 ps step cap), against 31 ps in the detector bench and 34 ps in the DTC bench (finer steps), and the detectors' offsets move with it; that the step causes it is not checked by a finer-step loop run. The loop's BBPD decisions flip at −12.2 ps (its 60-odd decisions split with none on the wrong side), the bench's at −0.7 ps. | The BBPD zero is read from the settling run's decisions and the window is moved by the same 11.5 ps (both detectors take the same ckfb; the aid's timing bears it out): aid step 1.4 %. Open for the loop bench: its detectors run 11.5 ps off their bench. |
| The loop bench's BBPD zero came from the detector's coarse pass: −18.7 ps at tt against −0.7 ps with the fine fill. | `dead_zone` filled only the window's edges. | `dead_zone` fills the BBPD's bracket too (the detector bench's `bbpd_fill`). |
| Bang-bang step 16.5 % (RMS) after those fixes. | Before the kick the two limit cycles are a decision apart (edge 16: −13.9 ps early in the loop, −3.4 ps late in the model), so the kick starts from codes 38 LSB apart; off the preset the model's period runs 0.1–0.4 ps long (the fine bits toggle every two cycles and their drains recover, which a static table does not hold); the DTC between measured taps is off by up to 6 ps. | Left as is: within the row. |

## Not built or not run here

- `loop_bandwidth` and `jitter`: need the noise estimates (ISF, `.noise`, detector noise); the model bench prints no
  `bandwidth_mhz` or `jitter_rms_ps`. Its `check_bw_*` figures come from a seeded white jitter stimulus on the
  reference, sized from the loop's own proportional step: a test of the linear form, not a noise estimate.
- The spur figures are from a noiseless model: the bang-bang limit cycle is the only dither.
- `model_agreement` at ss_cold and ff_hot: the ten-cycle transistor run is not built. `agreement.compare_kick`
  takes its presets (`Settings` with the kick), its saved per-cycle error (error[0] at model edge `first_index`;
  0 when edge 0 is saved, as a run in lock decides its first branch on it), the kick's index into that error and
  the count of last cycles that give each run's settled phase; `preset_blocks` builds its blocks.
