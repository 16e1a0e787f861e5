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
Spurs: each channel from the preset gains of `design()` (for 812.5 MHz) with LMS on (μ_g = 6, lms_hp = 2, μ_w = 4), the DCO at
the channel's period at fine 128 (`spur.ChannelDco`), 4000 cycles, then 2¹⁴ recorded; the run fails if the loop
leaves the window, the aid acts or LMS hits a clamp during the record. The worst line among the first 64 harmonics
of the fractional offset, folded into (0, f_R/2]; the gain error at N = 16.25 from the LMS gain's mean over the
record against T_DCO over the measured tap (the taps' straight-line fit).

## Parameters and where they come from (all re-measured in each run; nothing is read from another bench)

| parameter | simulation (function called) | model bench | spur bench |
|---|---|---|---|
| T₀(c) at fine 0 | `dco.frequencies`: ladder 0, 1, 3, … 511, then both sides of every 16-code carry (32 over a span wider than 200 codes) from 24 codes past 850 MHz to 24 past 600 MHz | yes | no: each channel's period at fine 128 (`spur.ChannelDco`); in lock the DCO runs at the channel's period whatever its band |
| K_T(c) | `dco.frequencies` at fine 255: codes 0, 511 and three of the dense range | yes | one band: `dco.FINE_BAND` (100 / 34 / 193) at fine 0 and 255 (`spur.fine_gain`) |
| DTC t₀, taps, fine | `dtc.delays`: taps 0, 4, … 28, 31; fine 16, 32, 64, 127; (16, 64) | yes | every tap the loop reaches (one DCO period over the tap estimated from the fine deck's codes (31, 127) and (0, 127), and 3 more) and the stages' 2^k; fine binary weights, their carries, every 8th; 4 mixed codes; a code above the reach fails the run |
| t_rt | `divider.simulate` + `check_retime`: ckv rise → ckdiv_rt rise, 850 MHz clock through inverters, DTC as load | yes | not simulated: a common delay; the model bench's 70 / 84 ps at tt / ss_cold moved no worst spur by over 0.1 dB in trials on the spur runs' tables |
| e₀, e_c, τ_dz | `detector.dead_zone` (coarse pass, then the BBPD's bracket and the window's edges in the fine pass) | yes | yes (its fine pass kept: below) |
| registers | `loop.design()` of the loop bench from K_T at the 812.5 MHz band, the tap, the fine LSB and τ_dz | yes | yes |
| LMS steps | μ_g = 6, lms_hp = 2 (gain LMS on the high-passed residue), μ_w = 0, as the logic's cold-start case; `design()` sets none | cold start | yes: μ_g 2–7 and μ_r 3 tried on the measured tables (below), none better |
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

### Run cost

The three kick runs start 8 ns before the first kick from one run of their own (`isf_warm`: power-up at the kicked
code, their 6 ps step, every node's voltage written at its end and given as `.ic`, steady supply): the same kicks and
absolute times, the ring's edges within 0.04 ps of the runs from power-up over 82 edges. Run at tt (`signoff sim
signoff/sulvo.toml model --corner tt -j 1`, one after the other, three ngspice at a time, load 6–9): kick runs
370 / 362 / 386 → about 250 CPU-s each plus 120 s for their warm start, the bench about −11 %; ISF peaks and
linearity within 0.2 %, L(1 MHz) −101.501 → −101.496 dBc/Hz, jitter 3.061 → 3.060 ps, bandwidth 2.893 → 2.887
MHz (estimates), the DCO, DTC, detector, hop, cold-start and linear-check figures as before.

Tried and left out:
- Every DCO deck of the bench from one warm start at code (0, 0) at 65.5 ns, in runs that only turn bits on (no
  30–60 ns drain waits): the bench 2836 → 1818 CPU-s at tt, but the table moved −125 … +230 ppm (dense codes) and
  with it the hop 11.58 → 14.02 µs, the cold start 12.91 → 12.49 µs and the linear check's gap +3.5 → −30.2 %
  (past its 20 %). Neither history gives the settled period: the old decks' periods still fall 10–50 ppm over the
  last 5 ns of a 30 or 60 ns wait (the bank drains recovering), and the model part replayed on the table of the CI
  run of 28b2bd3 with 20 ppm RMS of seeded noise on the periods reads hop 11.28–15.54 µs and a linear-check gap of
  −46 … −11 %. So the hop figure holds about ±2 µs and the linear check's +3.5 % in CI is not robust to the table's
  own accuracy; the DCO's slow settling after a bank bit turns off sets both.
- Each kick on the first of its node's remaining phases (11 % less kick CPU): L(1 MHz) −102.87 dBc/Hz, jitter
  2.63 ps: the ten phases a node do not hold the estimate against the kicks' order.

### Spur bench

Runs on the schematic blocks of this branch, noiseless model, LMS on (μ_g = 6, μ_r = 0), one bench run at a time
(two ngspice each, machine at load 6–9): `signoff sim signoff/sulvo.toml spur --corner ss_cold --samples 0 -j 1
--out build/sim/spur-ss_cold`, the same at ff_hot (`build/sim/spur-ff_hot`), and `--corner tt --samples 5 -j 1
--out build/sim/spur-tt-samples` (the plain tt run and mismatch seeds 1–5). Wall 4.3 (tt), 4.8 (ss_cold),
4.1 (ff_hot) min; block runs 3.6–4.4 min a sample; 24.6 min for the six tt runs. A plain tt run alone
(`--samples 0 --out build/sim/spur-tt`) gave the same figures in 3.5 min (load 4).

| figure | tt | ss_cold | ff_hot | tt s1 | tt s2 | tt s3 | tt s4 | tt s5 |
|---|---|---|---|---|---|---|---|---|
| 1/64: spur (dBc) | −40.9 | −26.5 | −44.5 | −19.6 | −20.4 | −26.6 | −30.0 | −19.5 |
| 4/64: spur (dBc) | −43.1 | −41.6 | −41.4 | −33.6 | −29.0 | −36.8 | −30.2 | −29.1 |
| 8/64: spur (dBc) | −41.9 | −44.1 | −44.7 | −39.6 | −36.8 | −43.7 | −36.0 | −36.9 |
| 16/64: spur (dBc) | −51.0 | −42.2 | −61.9 | −61.4 | −61.4 | −61.5 | −43.5 | −61.3 |
| 32/64: spur (dBc) | −117.5 | −119.5 | −114.2 | −132.3 | −120.7 | −116.3 | −116.7 | −116.5 |
| tap boundary: spur (dBc) | −43.5 | −35.9 | −44.0 | −37.2 | −33.0 | −38.6 | −33.5 | −34.3 |
| **worst_dbc** (row ≤ −35) | **−40.9** | **−26.5** | **−41.4** | **−19.6** | **−20.4** | **−26.6** | **−30.0** | **−19.5** |
| linear_dtc_worst_dbc | −32.2 | −37.8 | −32.1 | −33.0 | −30.8 | −32.8 | −30.7 | −29.2 |
| **dtc_gain_error_pct** at 16.25 (row ≤ 1) | **0.17** | **0.12** | **0.10** | **3.23** | **1.86** | **1.02** | **3.21** | **2.14** |
| LMS gain at 1/64 against its own period (%) | +0.84 | +3.06 | +0.14 | −6.38 | −7.68 | +2.95 | −0.69 | −8.88 |
| DTC tap (ps) | 113.0 | 187.0 | 75.6 | 113.7 | 112.9 | 114.6 | 111.6 | 112.5 |
| DTC INL (ps) | 6.3 | 16.4 | 4.7 | 28.8 | 16.2 | 14.2 | 33.7 | 27.4 |
| stage 0 − 1 taps (ps) | +2.5 | +6.1 | +0.3 | +12.0 | −5.9 | −1.7 | +9.7 | −2.7 |
| stage 1 − 2 taps (ps) | −0.8 | +5.0 | −3.5 | +16.7 | +2.5 | −5.9 | −5.8 | +10.9 |
| stage 2 − 4 taps (ps) | −0.5 | +4.3 | −2.4 | −27.9 | −11.8 | +9.2 | −2.6 | −16.9 |
| stage 3 − 8 taps (ps) | −0.8 | −4.1 | +0.8 | +1.1 | +1.7 | +6.6 | +28.7 | +17.1 |
| stage 4 − 16 taps (ps) | −0.0 | −0.7 | +0.2 | +3.0 | +1.9 | −5.1 | −14.0 | −5.6 |
| K_T at the band (fs) | 68.6 | 88.4 | 61.5 | 68.5 | 68.7 | 68.4 | 68.7 | 68.6 |
| block runs (min) | 4.16 | 4.74 | 4.04 | 4.38 | 4.21 | 3.95 | 3.82 | 3.61 |
| model (s) | 3.5 | 3.8 | 3.4 | 3.5 | 3.1 | 3.5 | 4.6 | 3.8 |

Met: `fractional_spur` at tt and ff_hot (stretch −40 too), `dtc_gain_error` at every corner. Missed:
`fractional_spur` at ss_cold, both `_mismatch` rows in every sample. The fine-gain deck ran in every sample.

What makes the spur: development runs of `spur.channel_spurs` (script not committed) on each run's measured DTC
table (its `blocks.npz`), channel 1/64 started from its own tap-fit gain, LMS on or the gain held at that fit; then
the taps, or the fine codes, put on their fit line (model, dBc):

| table | LMS on (its gain) | gain held | taps on a line, LMS on | fine on a line, LMS on |
|---|---|---|---|---|
| tt | −33.9 (+1.7 %) | −39.6 | −47.6 | −34.6 |
| ss_cold | −26.9 (+2.8 %) | −37.2 | −36.2 | −26.1 |
| tt s1 | −19.7 (−6.2 %) | −30.5 | −43.8 | −19.8 |
| tt s2 | −20.5 (−7.6 %) | −34.1 | −36.3 | −20.6 |
| tt s3 | −26.7 (+3.0 %) | −36.3 | −34.9 | −20.8 |
| tt s4 | −28.1 (−0.1 %) | −28.1 | −40.8 | −31.0 |
| tt s5 | −19.2 (−9.0 %) | −28.0 | −37.4 | −19.2 |

Under mismatch each binary stage of the line misses 2^k taps by up to 29 ps (at tt without mismatch ≤ 2.5 ps), and
the miss does not grow with the stage's length (spread 6–13 ps at each stage). With the taps on their line the 1/64
spur falls to −35 … −48 dBc; with the fine codes on theirs it does not improve (s3 6 dB worse). The stage steps act
twice: directly (gain held at the fit: −28 to −36 dBc), and through the sign-sign gain LMS, which at a slow fraction
settles up to 9 % off the fit (s4: 0.1 %); the likely reason, not tested apart: the loop tracks the residue's slow
error, so the gain shows in the detector only at the residue's wrap, once in 64 cycles, and the steps' own error
outweighs it. At ss_cold without mismatch the same comes from a 13 ps coarse INL (7 → 8 is 19.5 ps short of a tap);
its 16 ps fine INL does not set it. None of it is a loop setting: μ_g from 2 to 7 leaves the 1/64 gain (against the
812.5 MHz preset) at −3.1 … −6.5 % (s1), −6.3 … −8.3 % (s5), +3.9 … +5.1 % (ss_cold), the spur within 1.2, 0.9 and
5.2 dB and never better than −29.4 dBc; μ_r = 3 (ratio LMS on) gives worst spurs of −35.0 (tt), −24.3 (ss_cold),
−41.4 (ff_hot) and −19.4 … −30.0 dBc (s1–s5), and lets the ratio drift where the tap remainders stay on one side of ½
(s4: 87.7 → 107.5 fine LSBs a tap; tt at 16/64: 90.3 → 94.6 over 16 000 cycles and still moving); the gain's mean at
16/64 holds within 0.03 % from cycle 1000 to 16 000 at tt, so longer settling changes nothing. The rows stay failing
on the DTC circuit's stage mismatch ([DTC note](dtc.md)).

Noiseless figures scatter: the bang-bang limit cycle locks to the modulator's pattern, and a few ps anywhere move a
channel 5–10 dB (tt's worst read −32.9 dBc with the coarse pass's BBPD zero, 18 ps off the fine pass's; tt's 1/64
read −33.9 dBc started from its own gain instead of 812.5 MHz's). A margin under 10 dB here is none; a run with
the loop's noise (not built) is needed.

Cost, tt (no sample): the bench as it was, with the DCO's ladder, dense codes and fine 255 (`build/sim/spur-base-tt`,
−38.8 dBc, 0.25 %): 7.1 min wall at load 9, ngspice 13.2 CPU-min, of which the DCO 5.9 (ladder 1.5, dense 1.0 and
1.6, fine 255 1.75), the DTC 5.2 (taps 3.1, fine 2.1), the detector 2.1; the model 4 s for 12 channel runs. Now:
DTC taps 3.4, fine 2.4, detector 2.0 (coarse 0.7, fine 1.3), DCO fine gain 0.65 min; the model 3–5 s (the linear-
DTC runs half of it, kept). The two DTC decks set the wall.

### Block runs' CPU (profile of the clean-clone CI run of 1cae8ad, December 22)

CPU-s of each deck summed over the run's corners and samples (model and dco: 3 runs each; spur: 8), load ~20:

| bench | decks, CPU-s |
|---|---|
| model (3605 s) | dco_dense_lo + _hi 820, kick runs (base, 4 fC, 8 fC) 1007, dco_ladder 313, dco_fine255 292, dtc_codes 258, isf_warm 204, detector 326, noise part's detector decks ~250, retime 90 |
| spur (3165 s) | dtc_fine 1091, dtc_taps 736, detector 875, dco_kt 333, dtc_reach 130 |
| dco (1443 s) | dco_bands 926, dco_fine 432, dco_start_slowest 85 |
| dtc (1512 s) | step_slow 598, step_fast 518, dtc_codes 396 |

The same characterisation at one corner in several benches (tt, CPU-s): the DCO's bands in dco (469), model (522,
and the kick runs at one band), spur (the fine gain at one band, 45), loop (scan and near, 105) and power (49); the
DTC's codes in dtc (138), model (83), spur (256) and loop (112); the detector window in model (111), spur (114) and
loop (95). No bench reads another's: each cut below comes from the bench's own decks.

What was cut, and what it moved (runs of this tree against a copy of bf9058d, whose runs gave the CI run's
figures exactly; CPU from the decks' logs; the machine's load moves a deck's CPU by 10-25 %, so the cut is timed
on the same deck of both runs side by side):
- spur, the DTC decks (fine codes, taps, reach): ckref rises over the line's falling edge, 10.3 ns after each
  ckdiv_rt rise (`dtc.REF_OVER_FALL`), and falls as before with the code change, so the detector loads' short
  steps fall among the falling edge's: 12 % fewer time points, 12-14 % less CPU (side by side: tt dtc_fine
  91.3 → 78.1 CPU-s, sample 1 dtc_taps 65.4 → 57.7), delays within 0.3 ps, the spread the step control gives any
  change of the step sequence (DTC note). Both detector inputs are then high at ckref's rise, as in lock. The
  DTC decks are ~60 % of the bench: the bench ~8 % less.

Spur bench at tt (`build/sim/spur-tt-bf9058d`, load 13-19; `build/sim/spur-tt-b`, load 4-7) and at mismatch
sample 1 (the bench run outside signoff on the CI run's sample-1 header and cells with signoff's `.spiceinit`:
`build/sim/spur-s1-bf9058d`, load 11-13; `build/sim/spur-s1-b`, load 4-6), ngspice CPU-s as logged (the unchanged
fine-gain and window decks read 4-27 % less in the later runs: load):

| deck | tt before | tt after | s1 before | s1 after |
|---|---|---|---|---|
| dtc_fine / dtc_taps / dtc_reach | 112.1 / 81.7 / 11.3 | 103.7 / 66.3 / 13.6 | 120.0 / 85.8 / 9.6 | 93.1 / 60.5 / 8.4 |
| detector coarse + fine, dco_kt (unchanged) | 99.9, 41.5 | 98.5, 30.2 | 102.1, 45.2 | 98.4, 36.2 |
| bench | 346.5 | 312.3 | 362.7 | 296.6 |

| figure | tt before | tt after | s1 before | s1 after | row |
|---|---|---|---|---|---|
| worst_dbc | −49.99 | −49.21 | −53.13 | −51.50 | ≤ −35 (stretch ≤ −40): met |
| dtc_gain_error_pct | 0.0074 | 0.0130 | 0.0048 | 0.0316 | ≤ 1: met |
| measured_weights_worst_dbc | −47.12 | −49.90 | −51.86 | −51.61 | |
| linear_dtc_worst_dbc | −61.44 | −59.69 | −60.74 | −59.91 | |
| binary_weights_no_lms_worst_dbc | −31.78 | −31.68 | −33.92 | −33.92 | |
| dtc_tap_ps / dtc_lsb_ps | 107.502 / 1.5414 | 107.504 / 1.5409 | 108.340 / 1.5581 | 108.334 / 1.5576 | |
| dtc_inl_ps / dtc_separable_error_ps | 17.51 / 1.26 | 17.50 / 0.93 | 15.91 / 1.61 | 16.11 / 1.25 | |
| tau_dz_ps, kt_fs (window and fine gain bit for bit) | 386.40, 68.81 | equal | 380.47, 68.71 | equal | |

The channels below the worst moved more (tt: k4 −62.0 → −60.5 dBc, k32 −90.4 → −96.4; sample 1: k16 −92.4 →
−89.5, k32 −82.3 → −95.8, tap −54.2 → −51.5): the noiseless loop's figures scatter with sub-ps changes of the
tables, as before. At ss_cold and ff_hot (`build/sim/spur-ss_cold-b`, `build/sim/spur-ff_hot-b`, load 5-8, against
the CI run of 1cae8ad, the same decks as bf9058d's): worst_dbc −48.17 → −47.69 and −47.44 → −45.52 dBc,
dtc_gain_error_pct 0.088 → 0.091 and 0.027 → 0.030, the window and fine gain bit for bit; ngspice 314 and 265
CPU-s. Not run: samples 2-5 (sample 4 read −45.86 dBc in the CI run, the closest to the row) and the
`dtc_fine_bits` fault (its gain error read 1.86 % against the row's 1 %).

Tried and left out:
- The model's DCO table from one warm start at 0/0 in runs that turn off no slowly recovering bit (the trial
  above again): its 31 codes alone at tt, on the CI run's header and cells, read −52 … +231 ppm against the CI
  run's periods for 186 CPU-s against the CI run's 523 (ladder, dense, fine-255), but the linear check, at
  −18.25 % against its ±20 % at ss_cold in the CI run, does not bear a table change (the trial above: −30 % at
  tt); the model bench was not run on it.
  The model's DCO, DTC, retime and window decks stay as they are, so the hop, cold start and check see the same
  numbers.
- The window's coarse pass to 600 ps (12 of its 63 comparisons): at tt the coarse deck −11 %, the BBPD zero
  −0.05 ps, but at ss_cold the drivers' skew is 146 ps (97 at tt, 88 at ff_hot) and the upper edge lies between
  source offsets 600 and 625 ps (CI run), so 600 ps leaves it no comparison beyond; a reach that holds every
  corner (700 ps) saves 4 of 63.
- The DCO bench's band codes in such runs: 29 % less CPU on its band decks but the carry steps move (DCO note).
- The DTC bench's code deck with ckref over the falling edge: 3 % less CPU (83.5 → 80.8 CPU-s side by side), its
  figures within 0.01 ps: not worth a change of the DTC's own characterisation.
- The noise part's warm start (`isf_warm`) at 12 ps instead of the kick runs' 6 (`build/sim/model-tt-b`, tt, load
  8-10, against `build/sim/model-tt-bf9058d` at 15-20): 47.5 → 21.5 CPU-s, every figure before the noise part
  equal, but the 8 ns lead does not re-settle a ring started at the coarser step: ISF peak n3 −1.8 %, L(1 MHz)
  −101.50 → −101.74 dBc/Hz, jitter 2.898 → 2.816 ps, bandwidth 2.692 → 2.651 MHz, the ISF scatter −13 % (the warm
  start at the runs' own step had moved them 0.2 % from runs from power-up). ~26 CPU-s a corner do not pay for it.

With these left out, the model bench's decks are those of bf9058d (the DTC deck's comment aside), and so are its
figures: the model bench is not cut. Its `decks()` writes every deck it runs (`python3 -m sulvo.decks model CORNER
OUT`): the dense and fine-255 codes located on periods linear in the code (the ladder's at run time), the
detector's fine pass at `detector.WINDOW_NOMINAL`, the kick runs without the warm start's `.ic` lines, the ring's
bias points and the held detector inputs at mid-supply, each such deck saying so in a comment line.

### Block runs' CPU, second round (against the clean-clone CI run of e848b44)

Target of the round: the model bench at 35 CPU-min or less (53.8 in that run) and the spur bench at 30 or less
(44.2), every figure kept. Not met: model about −6 %, spur about −4 % (below). What the model bench's hop, cold
start and linear check read (the DCO table, the DTC codes, the window, the retime lag: about 60 % of its CPU) stays
as it was, deck for deck: `model_linear_check` reads −19.58 % at ss_cold against its ±20 %, and 20 ppm RMS of
noise on the table moves it by tens of percent (Run cost, above), so no change of those decks' results is safe
until the check holds to its table's own accuracy. Cuts are where the figures the rows read stay bit for bit:

- The noise part's linearity run (`isf_kick_8fc`) repeats the first ten of the twenty kicks (five a node, the first
  five of each node's phases) and ends 4 ns after them: 54 % of its length. The phase noise, jitter and bandwidth
  come from the baseline and 4 fC runs, which are unchanged.
- The noise part's coarse hold sweeps (the held input of each detector stage, 2 mV steps from 0 V) end at 0.65 of
  vdd instead of vdd: every stage switched at 0.44–0.51 of vdd in the CI run, and a DC sweep steps on from its last
  point, so the points up to 0.65 are the whole sweep's (byte for byte at ss_cold's BBPD stage, the same crossing:
  0.820438 V), 35 % fewer; that deck side by side with the whole sweep 42.8 → 32.2 CPU-s (−25 %, load ~7). A stage
  that switched above 0.65 would give no crossing and fail the run.
- The spur bench takes the tap reach from its fine deck's codes (31, 127) and (0, 127) and no longer runs the
  two-code reach deck (`dtc_reach`, 10–18 CPU-s a run): in the CI run of e848b44 the fine deck's codes gave the
  same reach as the reach deck at every corner and sample (one DCO period over 7.58 to 16.39 taps, far from a
  whole number). The taps now wait for the fine codes: the bench's longest chain is the fine and tap decks one
  after the other (~200 CPU-s at tt) instead of side by side.

Runs (`SULVO_MODEL_JOBS=2 signoff sim signoff/sulvo.toml model --corner C --out build/sim/model-C-cut`, tt and
ss_cold, load 5–8; `SULVO_SPUR_JOBS=2 signoff sim … spur --corner tt --out build/sim/spur-tt-cut`, which ran tt
and its five mismatch samples side by side, load 7–14), figures
against the CI run of e848b44 (the same decks otherwise; detector decks written by one function since, the same
text):

| bench, corner | figures equal | figures moved (CI → this) |
|---|---|---|
| model, tt | 84 of 89 | est_isf_n3_double_ratio 0.98851 → 0.99468, est_isf_n1_double_ratio 0.99787 → 0.99880, est_isf_n3_pair_apart_pct 0.180 → 0.175, est_isf_n1_pair_apart_pct 0.207 → 0.156 (fewer pairs), noise_model_cpu_s 8.7 → 9.4 |
| model, ss_cold | 86 of 89 | est_isf_n3_double_ratio 0.99830 → 0.99943, est_isf_n1_double_ratio 1.00003 → 0.99666, noise_model_cpu_s |
| spur, tt and tt samples 1–5 | 60 of 62 in each of the six runs | the wall-time figures only (block_runs_min, model_min); with the taps after the fine codes and twelve ngspice at once here (the tt run brings its five samples), block_runs_min 6.4–6.6 min against the CI run's 4.2–6.3 for the samples (16.3 for its tt run) |

Equal among them: `hop_settle_us` 12.26 / 10, `cold_start_us` 12.57 / 15.57, `check_bw_error_pct` −9.57 /
−19.58, `jitter_rms_ps` 2.796 / 3.208, `bandwidth_mhz` 2.745 / 1.586 (tt / ss_cold); the spur's worst_dbc −49.21
(tt), −50.83 … −45.02 (samples), dtc_gain_error_pct 0.0103 (tt), 0.0026 … 0.0346 (samples). Not run: the model at
ff_hot, the spur at ss_cold and ff_hot (their decks are the CI run's but for the reach deck, and their reach was
read off that run's fine decks above).

The changed deck side by side with the CI run's (each deck run by hand with sign-off's `.spiceinit`, the two at
once, load given), ngspice CPU-s:

| deck | before | after | load |
|---|---|---|---|
| model tt `isf_kick_8fc` | 76.0 | 40.7 | 4–9 |
| model ss_cold coarse hold sweeps (ckfb, fbb, ckref, xbuf.ckb; in the runs `model-ss_cold-cut` and `-cut2`) | 19.8 + 42.6 + 31.4 + 26.6 = 120.4 | 12.5 + 33.8 + 18.9 + 24.0 = 89.2 | 5–9 |
| in the tt and ss_cold runs: the 8 fC run against its 4 fC sibling | 1.00 (CI run: 105.6 / 113.1, 93.6 / 98.1) | 0.55, 0.56 (36.6 / 67.1, 33.0 / 59.0) | |

At the CI run's load that is about 50 CPU-s a corner for the linearity run (47 % of 105.6 at tt) and 5–30 for the
hold sweeps (26 % of 35 at tt, of 123 at ss_cold), about 3.3 CPU-min of the model's 53.8 over three corners (−6 %);
the reach deck 1.7 CPU-min of the spur's 44.2 over eight runs (−4 %). The model's own run of the hold sweeps at
ss_cold is in `build/sim/model-ss_cold-cut2` (figures as `-cut`, 86 of 89 equal to the CI run's).

Tried or measured and left:
- The noise part's coarse hold sweeps with KLU instead of Sparse (they run no `.noise`): the ss_cold BBPD sweep
  ran slower with KLU (stopped once it had run twice as long as Sparse's whole sweep).
- `.save` of the three read vectors in a DCO deck (the tt ladder): the same output byte for byte, 50.2 → 49.3
  CPU-s side by side: within the machine's scatter.
- The divider's whole MMD as the DCO decks' load costs 23 % of a kick deck's CPU (the tt baseline kick deck over
  20 ns: 15.3 against 11.8 CPU-s without the MMD); a load of its first cell alone would change the ring's load
  (ISF, periods), and the MMD is the DCO's next stage: not changed.
- Fewer kicks in the baseline and 4 fC runs and a coarser warm start: tried before (Run cost), each moved the ISF.

Beside them the divider bench's stepped and retime-into-DTC decks now start from its pre-run's last point (divider
note): about −4.7 CPU-min (−24 %) over its three corners at the CI run's load.

### Spur floor of the noiseless loop (`make model-spur-floor`)

`sulvo/studies/spur_floor.py` on the block tables of the clean-clone CI run of 4919906 (its spur runs' `blocks.npz` at tt,
ss_cold, ff_hot and tt samples 1–5, its model runs' at the three corners; schematic blocks), through the spur and
model benches' own functions (`spur.channel_record`, `model.hop`, `model.cold_start`, `model.linear_check`).
Model figures, noiseless unless a row says otherwise. The tables below are its first run (commit c2a586b, 8 min):
sign-sign gain LMS as built, no stage-weight LMS. The high-passed LMS is now the logic's (below); the second run,
on that build, is the committed [spur_floor.txt](spur_floor.txt). Rerun on main of 2026-12-23 on the records of the
clean-clone CI run of 23f4a72 (output kept out of the repository, not committed): its linear-DTC rows read −58.0 dBc
or lower, but every measured-table row reads "lost" at k1, at every table and `lms_hp`, where the spur bench on the
same records reads −45.0 to −50.8 dBc. The study is stale against today's logic there (not examined); the committed
file is the earlier build's.

**What sets it.** Linear DTC (the bench's `linear_dtc_worst_dbc`), worst channel of each table:

| table | worst channel | LMS gain there: mean, span | same, gain held at T_DCO/tap | limit cycle: period, amplitude | same, high-passed LMS (n = 2): spur, gain mean |
|---|---|---|---|---|---|
| tt | 1/64: −32.3 dBc at 0.78 MHz | −1.87 %, 1.70 % | −65.8 dBc | 4.6 cycles, 10.7 ps | −50.7 dBc, +0.06 % |
| ss_cold | 1/64: −37.8 | +0.89 %, 3.98 % | −43.0 | 5.8, 7.4 ps | −61.4, +0.04 % |
| ff_hot | 1/64: −35.7 | −1.38 %, 1.04 % | −56.5 | 4.6, 6.5 ps | −49.5, +0.09 % |
| tt s1 | 1/64: −29.9 | +2.51 %, 1.71 % | −75.5 | 2.0, 14.2 ps | −52.9, +0.16 % |
| tt s2 | 4/64: −32.5 at 3.125 MHz | −1.70 %, 0.71 % | −51.0 | 5.3, 10.6 ps | −60.2, +0.03 % |
| tt s3 | 1/64: −32.9 | −1.75 %, 1.72 % | −67.7 | 7.1, 10.2 ps | −53.6, −0.06 % |
| tt s4 | 1/64: −30.7 | −2.27 %, 1.68 % | −71.9 | 6.0, 13.1 ps | −57.2, −0.03 % |
| tt s5 | 1/64: −32.1 | +1.94 %, 2.67 % | −59.5 | 4.9, 10.0 ps | −49.2, −0.03 % |

The floor is the fractional fundamental of a DTC gain error, and the error is the sign-sign gain LMS's. At a slow
fraction the loop tracks the residue's ramp, so a gain error shows only as a step at each wrap; the integral path's
recovery from that step then flips decisions in step with q ≥ ½ against the gain error's own sign, and the LMS
settles 0.9–2.5 % off. Held at T_DCO/tap the same channels read −43 … −76 dBc; what is left then (−42 … −52 dBc,
mostly 8/64 and 16/64 at 12.5 MHz) is the period-4 limit cycle on the modulator's pattern. Not the floor: the DTC
map's rounding (0.2–0.64 ps RMS, open-loop tones ≤ −53.9 dBc), the BBPD zero (set to 0 ps: within 0.2 dB at five
tables, 1.4–10 dB better at samples 1–3, the noiseless scatter), hysteresis (0 in the benches), the tracking steps
as designed (β_trk 3–5: 4.3–5.0 ps, α_trk 56–80: 0.31 ps a cycle per cycle at the feedback edge).

**Levers** (worst of the six channels at each table; hop and cold start are the model bench's on its tables; gain
settled: worst of the presets 0.7 / 1.0 / 1.3 to within 1 % of T_DCO/tap for the rest of the 100 µs run):

| lever | linear DTC: tt, ss_cold, ff_hot; samples (worst) | measured DTC (worst of 8) | hop µs tt / ss / ff | gain settled µs |
|---|---|---|---|---|
| as built | −32.3, −37.8, −35.7; −29.9 … −32.9 (**−29.9**) | −19.5 | 9.48 / 6.48 / 13.46 | 99.3 / never (ends 1.2 % off) / 17.3 |
| DTC rounding dither (LFSR) | −33.6, −43.2, −37.1; −32.0 … −38.1 (−32.0) | −19.4 | same | 99.0 / never / 71.6 |
| **sign-data gain LMS on the high-passed residue, n = 2** | −50.7, −60.2, −49.5; −49.2 … −57.2 (**−49.2**) | −27.0 | same | 25.1 / 20.7 / 33.5 |
| the same, n = 1 / n = 3 | (−49.6) / (−49.5) | −27.4 / −26.7 | same | n = 1 never at ss_cold |
| n = 2 with the rounding dither | (−48.3) | −27.1 | same | 25.1 / 79.2 / 33.5 |
| α_trk / 2 | −42.1, −42.2, −40.9; −40.2 … −42.7 (−40.2) | −20.8 | 9.54 / 6.36 / 13.10 | 16.8 / 99.9 / 17.7 |
| n = 2 with α_trk / 2 | (−42.8) | −28.2 | 9.54 / 6.36 / 13.10 | 25.1 / 20.8 / 33.0 |
| β_trk × 2 | (−33.8) | −18.7 | 9.48 / 6.60 / 13.46 | 100.0 / 100.0 / 18.4 |
| μ_g = 3 | (−34.5) | −19.0 | not run (the cold start sets μ_g = 6) | — |

Cold start (lock flag) is 11.03 / 11.91 / 11.85 µs in every row (11.01 at tt with α_trk / 2). The stimulus check
(`linear_check` at tt, LMS off) gives 2.55 MHz sampled as built, 2.54 with α_trk / 2, 2.26 with β_trk × 2; the LMS
levers leave α, β and K_T, so the loop gains' products (β_trk·N·K_T = 4.3–5.0 ps a cycle, α_trk/256 ≈ β_trk/16) and
the ~2.4 MHz the architecture aims at stay as they are. With α_trk / 2 the linear form reads 2.14 MHz, 16 % under
the sampled run (4.7 % as built).

- The high-passed LMS meets −40 dBc at every table with 9 dB to spare and costs no jitter (no dither; its gain steps
  are at most the sign-sign step, x·2^(μ−1)/256 with |x| < 256; its gain spans 0.9–1.3 % over a record, the
  sign-sign one 0.7–4.0 %). Against the measured DTC it lifts tt −32.9 → −40.8,
  ss_cold −26.3 → −38.8, ff_hot −41.4 → −40.3, samples −19.5 … −29.7 → −27.0 … −36.2: the mismatch rows stay on the
  DTC's stage errors. The regressor is q − LP(q), LP of pole 1 − 2⁻ⁿ: it keeps the part of the residue that the
  loop (≈ 2.4 MHz, a time constant of about 3 cycles; n = 2 is a 3.5-cycle low-pass) cannot track; n = 1–3
  all give −49.2 … −49.6 dBc.
- α_trk / 2 works the same way (less integral recovery after each wrap), with no RTL change: −40.2 dBc, no margin;
  it halves the integral path's slew (frequency drift tracking not checked) and does not add to the LMS change.
- The rounding dither moves only the 0.2–0.64 ps rounding (RMS LSB/√12 → LSB/√6, `tests/test_model_spur_floor.py`):
  no lever on a floor set by the gain.
- Modulator dither is not one here: a first-order modulator's residue can move only by whole periods with the
  divider taking them back, and the DTC spans 1.90 periods at ff_hot at 812.5 MHz (31 × 75.6 ps) and 1.75 at tt at
  500 MHz; a dither of the phase itself reaches the detector as timing noise of its own size, which the sweep below
  already covers.

**Sensitivity**, a hypothetical input and not a noise estimate: white timing noise on every reference edge at the
detector (seed 1), linear DTC, worst of the eight tables (dBc):

| noise RMS | 0 (noiseless) | 0.3 ps | 1 ps | 3 ps |
|---|---|---|---|---|
| as built | −29.9 | −29.2 | −33.3 | −34.7 |
| high-passed gain LMS, n = 2 | −49.2 | −48.8 | −58.9 | −53.5 |

As built the floor stays above −35 dBc with up to 3 ps RMS of detector noise: it is the LMS's bias, not a
property of the noiseless model. The spur bench itself stays noiseless.

**RTL**: built as proposed (rtl/lms.sv, register `lms_hp` 1C[9:8], reset 2; doc/notes/rtl.md, Gain LMS); its
bit-true model is `logic_blocks.Lms`. The dither experiment is gone from the model: it was no lever.

**Second run, on that build** (lms_hp = 2 and the stage weights' LMS at μ_w = 4 as the spur bench runs them;
[spur_floor.txt](spur_floor.txt), 6.3 min, same tables). Worst of the eight tables:

| lever | linear DTC | measured DTC | cold-start gain settled µs tt / ss / ff |
|---|---|---|---|
| as built, lms_hp = 2 | −41.5 (tt s4 k1) | −32.0 (tt s1 k1) | 25.1 / 20.7 / 33.5 |
| sign-sign, lms_hp = 0 | −37.8 (tt k1) | −27.2 (ss_cold k1) | 99.3 / never / 17.3 |
| lms_hp = 1 | −41.4 | lost lock at k8 (samples 1, 2, 5) | 24.1 / 99.8 / 98.7 |
| lms_hp = 3 | −45.9 | −32.8 | 26.1 / 21.2 / 34.9 |
| α_trk / 2 | −50.2 | −36.6 (ss_cold tap) | 25.1 / 20.8 / 33.0 |
| β_trk × 2 | −40.8 | −33.9 | 26.3 / 21.2 / 34.1 |
| μ_g = 3 | −37.1 | −31.1 | not run |

With the weights' LMS the linear-DTC floor sits 7 dB above the first run's −49.2 (the weights dither with the
gain; at k1 the sign-sign gain spans 4.0–9.1 % over a record with them, the high-passed one 2.1–4.0 %), still
6.5 dB under −35 dBc. Hop and cold start (the model bench's, weights' LMS off; lock flag) are unchanged by every
LMS lever (9.48 / 6.48 / 13.46 µs and 11.03 /
11.91 / 11.85 µs). With 0.3–3 ps RMS of white timing noise at the detector the floor reads −40.2 … −41.9 dBc
(sign-sign −38.6 … −42.2). At N = 16.25 on the measured tables (section 4) the codes at the run's end miss
q·T_DCO by at most 2.4–6.9 ps with lms_hp = 2 (3.0–26.3 ps sign-sign), while g against T_DCO/tap reads −0.39 …
+17.8 %: with the weights learned, g and the weights share the line's scale.

### Shipped state: what sets the worst spur, and the leak of the stages in use

Spur runs of this branch before the change (`signoff sim signoff/sulvo.toml spur --corner ff_hot --samples 0
--out build/sim/spur-ff_hot`, the same at ss_cold, and `--corner tt --samples 5 -j 1 --out
build/sim/spur-tt-samples`; schematic blocks, the DTC extracted; each bench's pool of decks held at two for these
runs, which moves no figure); their figures equal those of the clean-clone CI run of 9a6af65 to 0.1 dB. Then the
bench's model part (`spur.channel_spurs` over the bench's channels, the rows' 32 768 + 16 384 cycles) rerun from
Python on each run's `blocks.npz` with the changed logic: model figures on those simulated tables (dBc). The
bench rerun on the change at ff_hot (`signoff sim … spur --corner ff_hot --samples 0 -j 1 --out
build/sim/spur-ff_hot-leak`, 4.0 ngspice CPU-min) reads every ff_hot figure of the table below to 0.1 dB:

| table | 1/64 | 4/64 | 8/64 | 16/64 | 32/64 | tap | worst | DTC gain error (16.25) |
|---|---|---|---|---|---|---|---|---|
| tt, shipped leak | −43.5 | −57.9 | −54.9 | −70.3 | −97.5 | −50.2 | **−43.5** | 0.073 % |
| tt, leak of the stages in use | −50.8 | −62.0 | −69.7 | −78.5 | −90.4 | −50.0 | **−50.0** | 0.007 % |
| ss_cold, shipped leak | −41.8 | −48.7 | −56.6 | −60.5 | −78.3 | −49.2 | **−41.8** | 0.100 % |
| ss_cold, leak of the stages in use | −48.2 | −52.5 | −56.7 | −58.9 | −99.0 | −49.3 | **−48.2** | 0.088 % |
| ff_hot, shipped leak | −40.6 | −54.7 | −70.2 | −86.0 | −78.5 | −49.1 | **−40.6** | 0.003 % |
| ff_hot, leak of the stages in use | −47.4 | −56.5 | −74.0 | −70.4 | −81.0 | −48.9 | **−47.4** | 0.027 % |
| tt s1, shipped leak | −44.8 | −58.8 | −61.4 | −67.2 | −90.0 | −53.8 | **−44.8** | 0.001 % |
| tt s1, leak of the stages in use | −53.1 | −63.3 | −70.3 | −92.4 | −82.3 | −54.2 | **−53.1** | 0.005 % |
| tt s2, shipped leak | −43.4 | −58.0 | −63.5 | −70.3 | −85.8 | −47.2 | **−43.4** | 0.023 % |
| tt s2, leak of the stages in use | −51.7 | −64.9 | −65.2 | −77.9 | −88.2 | −48.4 | **−48.4** | 0.015 % |
| tt s3, shipped leak | −43.0 | −55.0 | −57.1 | −67.4 | −91.7 | −54.0 | **−43.0** | 0.412 % |
| tt s3, leak of the stages in use | −50.4 | −64.3 | −68.0 | −75.0 | −82.2 | −57.7 | **−50.4** | 0.035 % |
| tt s4, shipped leak | −37.6 | −56.8 | −54.7 | −67.4 | −83.0 | −49.4 | **−37.6** | 0.018 % |
| tt s4, leak of the stages in use | −45.9 | −64.8 | −61.8 | −82.3 | −90.5 | −50.1 | **−45.9** | 0.006 % |
| tt s5, shipped leak | −41.8 | −57.0 | −55.6 | −69.9 | −89.6 | −51.3 | **−41.8** | 0.029 % |
| tt s5, leak of the stages in use | −49.9 | −62.9 | −65.4 | −79.9 | −94.1 | −55.9 | **−49.9** | 0.009 % |

Beside them, with the leak of the stages in use: the weights measured (the bench's `measured_weights_worst_dbc`)
−47.1 / −48.3 / −46.7 and −51.9, −47.6, −51.7, −44.9, −49.5; the weights' LMS off
(`binary_weights_no_lms_worst_dbc`, the gain LMS at lms_hp 3) −31.8 / −42.7 / −35.5 and −33.9, −38.4, −36.0, −30.6,
−32.5; the linear DTC −61.4 / −58.8 / −58.3 (as shipped −63.5 / −61.6 / −59.3).

What set the worst line (ff_hot's 1/64, −40.6 dBc; runs that remove one candidate each): the stage weights' leak
(off: −56.9), not the fine code's first-order ΔΣ (no ΔΣ −41.3, second-order −40.6, dithered −40.5), nor the
divider's modulator and the loop's limit cycle (gain and weights held at the table's fit, LMS off: −59.0), nor the
DTC's residue inside a stage (the coarse line is additive within 0.5 ps; taps on their line −64.5). The leak
stepped every weight toward 2^k taps once in eight updates; at 1/64 stage 3 turns twice in 64 cycles, its pull by
the error is the weakest of the five, and it settled 12.7 ps short of its measured length (8 taps + 13.7 ps). In
sample 4 the fine bank's bow (4.4 ps at a 1.54 ps LSB) adds a second cause that the gain LMS's low-pass at 2^−3
takes out (with the fine codes on their line −47.6 at lms_hp 2, −57.9 at 3). The leak now steps the stages in
use (bit on in a judged code over the last 256 cycles) together toward their references' sum, which pins the
scale they share with the gain (B3 of the design review), each stage out of use toward its own reference, and one
leak step in four (one update in 32) every stage toward its own, which holds the stages in use apart on a table
that no weights represent (the noise part's 14 codes; design notes: the trials that led there, and why a weaker
leak, a leak of all five together, a leak of the turned stages and the sum alone were not taken). The tap
boundary's line (now the worst at tt and in sample 2) comes from the gain LMS's step (ff_hot: −49.5 with the
weights held at the fit, −55.2 with the gain held).

Over 400 000 cycles (noiseless, the same functions): ss_cold at 16.25 holds the gain register at +2.1 … +2.3 %
of T_DCO/tap (+2.1 % as shipped; the turned-stage leak tried before it drifted to +18 … +33 %). The model
bench at ff_hot with the change (its model part rerun on the run's record `build/sim/model-ff_hot`): jitter
2.32 ps, bandwidth 2.25 MHz, hop 19.9 µs, cold start 14.17 µs, linear check −1.6 % (as shipped 2.35 ps,
2.20 MHz, 19.9, 14.17 µs, +3.8 %); the calibration's long runs there below.

## Against the transistor loop (`model_agreement`, loop bench)

`sulvo/agreement.py`, called once at the end of the loop bench (`model_agreement`). The model runs from the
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
| t_rt, DTC scale | settling run: least-squares fit of (ckfb − the first ckv rise after ckdiv) against the model's DTC code delay on that edge: the intercept gives t_rt, the slope scales the table above code (0, 0) (`dtc_scale`; the loop decks' integration makes the DTC 1–3 % long) | 106.7 ps (before the scale); scale 1.010 / 1.005 / 1.026 at tt / ss_cold / ff_hot (clean-clone CI run's waves) |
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

### At the tracking gains (tt, `tracking_*`, loop bench's tracking run)

The loop bench's tracking chain (`tracking_run`, beside `whole_run` in its own thread and run sub-folder
`tracking/`): the stand-in fitted at tt settles as at the corners (`lock_on_standin`, 80 cycles, the same
settings), its settled coarse, mean fine and phase become the presets, the fine code is trimmed twice on
transistor open-loop runs (the second step by the fine gain the first met), and 34 reference cycles run on every
transistor from that phase at the shipped tracking gains (0.75 LSB proportional through the fine code's ΔΣ,
α 12; `gear_cycles` 0 and the one acquisition step after the held edges at α 12, β 1; no phase step; aid on).
The first two cycles are the held edges; 32 are judged. The model starts from those presets and the run's first
error (`agreement.compare_tracking`), its blocks measured on the run and its last open-loop run (`tt_blocks`,
the gear from the registers, the DCO at the presets from the mean of the settled open-loop periods). Residual:
RMS about the mean, and the mean, over the judged cycles. `SULVO_LOOP_TRACKING_ONLY=1` skips `whole_run` (development
runs only: the tracking chain alone, ~22 CPU-minutes with the presets).

Development run `build/sim/track-tt2` (`signoff sim signoff/sulvo.toml loop --corner tt`, the bench as at f3eb079;
DTC extracted, the rest schematic):

| figure | transistor | model (bench run: one open-loop period) | model (mean period, offline on the same waves) |
|---|---|---|---|
| presets | coarse 101, fine 50 (stand-in's lock at fine 60; trims −12, +2: −646.6 → +168.9 → +60.8 ppm open loop) | same | same |
| residual RMS | 2.94 ps | 12.46 ps | 3.19 ps |
| residual mean | −21.87 ps | −45.96 ps | −24.52 ps |
| difference (model − transistor) | — | +9.52 ps RMS, −24.09 ps mean | +0.25 ps RMS, −2.65 ps mean |
| DCO at presets | — | 1230.568 ps (period offset +0.532 ps) | 1230.644 ps (+0.607 ps) |
| start phase, edge 0 | — | 912.7 ps | 911.5 ps |
| update delay, retime lag, BBPD zero, DTC scale | — | 10.626 ns, 112.6 ps, −16.88 ps, 1.0086 | the same |
| aid actions, outside the window, count errors | 0, 0 of 32, 0 of 34 | 0 | 0 |

The transistor run holds −22 ps from its first judged edge, one edge in four 4–8 ps later than the other three
(the DTC at one residue code), the fine code dithering 50–52. With one open-loop period the model's DCO ran 62 ppm
fast and drifted 1.3 ps a cycle to −62 ps; the open-loop periods scatter by about ±0.1 ps a DCO period past
145 ns, and the tracking integral (12/256 LSB a cycle) takes ~20 cycles to absorb 1 LSB. With the mean period the
model follows the transistor within 8.0 ps on every judged edge (the residual RMS 0.25 ps apart, the mean 2.65 ps). ngspice CPU of the tracking chain: 17.97 min of the run's
36.44 (stand-in open-loop 0.58, stand-in settling 6.09, three transistor open-loop runs 1.74 / 1.82 / 1.91, the
tracking run 5.82 min for 34 cycles at 10.0 ms a point); wall 19.4 min against the settling chain's 15.8.
The next bench run, `build/sim/loop-tt` on the merged main (the mean period in the bench), read the same: transistor
2.94 ps RMS about −21.87 ps, model 3.19 ps about −24.52 ps, +0.25 ps apart; the tracking chain 19.4 ngspice
CPU-minutes of the bench's 37.6.
Costs of the BBPD zero (±11.2 ps, ff_hot), the window's hysteresis (±27.4 ps, ss_cold) and the DTC's LSB and INL
(ss_cold, INL shaped from the DTC note, not a measured table): `make model-detector-costs` (`sulvo/studies/detector_costs.py`,
under a minute, on the committed parameter sets `tests/cases/logic_CORNER.json`; result committed as
`doc/notes/detector_costs.txt`). The zero and the hysteresis cost no row; the INL does: at k = 1 the gain LMS settles
~3 % off and the spur reaches −25.7 dBc (−26.7 with 1 ps RMS seeded reference dither), open in review row L10.
Rerun on main of 2026-12-23 (four minutes; the committed file was last written before the shipped state, at μ_g 6,
μ_w 4): its start now puts ±1.5 τ_dz on the first edge the logic reads, `MAP_EDGES` held edges in, as the loop bench
places its reference (with the map's second stage it had put +0.7 and −2.3 τ_dz there). The +1.5 τ_dz starts lock
with 2 aid actions at every zero and hysteresis case. The −1.5 τ_dz starts read unlocked: the integral winds during
the four edges the aid's jump takes to reach the feedback, the phase crosses to +1.1 τ_dz at cycle 16, the aid acts
a second time on the kick's cycle, and that excursion falls inside the judged last 64 of the run's 80 cycles; without
the kick the same start holds inside the window from cycle 19. The loop bench runs only the positive start. The spur
channels read −53.5 dBc or lower with the shipped LMS settings; the ss_cold set's cold start column (1.6–1.7 µs, 2 aid actions;
the study's registers are designed at the target's codes) is far from the model bench's at ss_cold (15.57 µs in the
CI run of 23f4a72): not examined further.

## Failures met

| symptom | cause | fix |
|---|---|---|
| A bank model fitted to the ladder (weights a bit, period a quadratic, then a cubic of their sum: 7.1 and 1.7 ps residue at the measured codes, tt) put 812.5 MHz at coarse 170 where the DCO bench and the loop bench find 130; it read code 128 as 1033 MHz. | The bank is not additive: bits 0–6 add 535 ps from code 0 but 405 ps on top of bits 7 and 8; bit 7 adds 491 ps on top of bits 0–6 (the 127 → 128 carry steps the frequency up). No function of the summed weights holds that. | No additivity assumed: measured codes on both sides of every 16-code carry over the hop, interpolation between them. |
| Hop with the PFD paired edge by edge: the error grew to hundreds of ns and the aid could not unwind it. | `loop.simulate` pairs feedback edge k with reference edge k. A PFD skips an edge once the error passes a period and keeps its sign. | `sampled.run` models the slip (77 slips in the tt hop); without a slip it gives `loop.simulate`'s edges exactly (tested). |
| ff_hot model run: no figures; `dco_dense: ngspice had not finished after 40 minutes`. | At ff_hot 600 MHz sits at coarse 471 and 850 MHz at 249 (ladder: 839 MHz at 255, 570 at 511): 270 codes with the margins, 33 codes at every 16-code carry, 851 ns of ring in one deck, where tt's 173 codes took 494 ns. | Committed after the run, not yet run at any corner: every 32-code carry over a span wider than 200 codes (ff_hot: 17 codes, 534 ns) and the dense codes split over two runs side by side. tt and ss_cold (spans 173 and 114) keep their codes; their figures above are from the single dense run. |
| ss_cold hop (clean-clone CI run, reproduced in this branch's first run): no settling time; over the last 20 µs the 1 µs mean swung −307 to +557 ppm; the aid ended at coarse 28 against 27 for 850 MHz. | The hop ran with the d_cosim wrapper's enables: the fine bank's carry off. At ss_cold coarse 28 at fine 0 runs at 849.89 MHz, 134 ppm slow (850 MHz needs fine −1.8 there, or 101 at coarse 27). The fine code sat clamped at 0 (95 % of the cycles after the hop); the phase drifted 2.7 ps a cycle and left the ±481 ps window every ~190 cycles; the aid stepped to 27, where fine 0 is 0.75 % fast, and back to 28 five cycles later. The lock flag held through it, 134 ppm off (quiet cycles only). Not the limit cycle, the aid's hold-off or the moving mean: no path moved the code off the rail. | The bench's hop and cold start run with `carry_enable` = 1, as the register block resets it: ss_cold 6.48 µs, coarse 27 at fine 105; tt and ff_hot unchanged on the same blocks. |
| A time step of T/57 at each dense DCO run's fastest code (18 and 24 ps at tt, against 12 ps) cut those runs' CPU by a third but moved the hop: `hop_settle_us` 8.50 → 9.64 µs, `kt_812_fs` 69.17 → 66.56 (tt). | The step reads a ring's period long: the dense codes came 250–620 ppm (0.4–0.9 ps) slow against the ladder and fine-255 runs at 12 ps, so K_T from a dense code at fine 0 and the fine-255 run at 12 ps lost 0.67 ps of its fine range, and each carry between a ladder code and a dense code gained 10–20 % of its step. With the fine-255 codes moved into the dense runs K_T was −0.9 % and the hop 9.70 µs. | Every DCO deck keeps 12 ps (bench as before; figures above unchanged). |
| Spur mismatch samples 1, 3, 4, 5: no value; ngspice "Error: … out of range for ^" (and one "doAnalyses: TRAN") in the DCO decks. | Not looked into: the same decks run at every nominal corner. | Open. |
| Spur mismatch samples 1, 3, 4, 5: no value; ngspice "Error: … out of range for ^" (and one "doAnalyses: TRAN") in the DCO decks. | Not reproduced: the ladder deck of the DCO of that run (commit 97834b9, `.ic` start) and of today's (supply-ramp start) both ran under seeds 1 and 3 at tt (by hand, sign-off `.spiceinit`, the header with `MC_MM_SWITCH=1`), and the one-band fine-gain deck ran in all five samples. In those decks the only kit expression with a power of a node voltage is the xhigh_po body resistor's voltage coefficient, `sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2)`, evaluated at every Newton iteration; it overflows once a trial voltage runs away (the DCC note's ss_cold case: 2.3e+166 in the same expression, in gmin stepping). The mismatch terms themselves (MOSFET `delvto`, MIM `carea`, poly-R `rbody`/`rhead`) are constants fixed at parse time: a sample only changes Newton's path. | The spur bench no longer runs the DCO's ladder or dense codes: the DCO enters through K_T at one band (fine 0 and 255), and each channel's period is exact in lock. |
| With the aid checked over the whole run, N = 16.5 failed: the aid acted at cycle 1. | The first update's residue (half a period, 615 ps) reaches the DTC one edge after the modulus (the code latch's pipeline): −615 ps for two cycles, past τ_dz. | The aid is checked over the recorded cycles; the channel DCO has no band step, so a start-up action is a phase jump only. |
| With the detector's dead zone alone (coarse pass, BBPD zero 18 ps off the fine pass's) tt's worst spur read −32.9 dBc against −40.9. | The noiseless limit cycle: a few ps anywhere move a channel 5–10 dB. | The full window (fine pass) stays, 0.9 min more. |
| Mismatch at tt: worst spur −19.6 to −26.6 dBc, gain error up to 3.2 %; ss_cold −26.5 dBc at 1/64. | The DTC's binary stages miss 2^k taps (up to 29 ps under mismatch; at ss_cold a 13 ps coarse INL); the steps add their error directly and pull the sign-sign gain LMS 3–8 % off at slow fractions (figures below). | Open, the DTC circuit: no LMS step, ratio LMS or settling length fixes it (trials below). |
| Linear form 16 % below the sampled run's bandwidth (tt, 2¹⁶ cycles); 6–13 % over seeds. | Welch estimate of the peaked closed-loop transfer from too short a record. | 2¹⁸ cycles: 4 % in a trial on the tt tables. |
| N = 16.5 channel: no bin for its spur. | Its spur sits at f_R/2, where the sampled record folds both sidebands onto one line. | The Nyquist line handled apart, with a known-answer test. |
| Model against the tt loop: the model DCO ran 1.0 ps a period faster than the loop's (810 ppm; 16 ps of phase a reference cycle against a 20 ps proportional step). | The grid is measured in the DCO bench deck (codes stepped, its own load); the loop's DCO at the same codes, in the open-loop run, runs slower. | The grid is moved by the period the open-loop run measures at the presets (+1.00 ps at tt). |
| Model against the tt loop: the aid acted one cycle early in the model (edge 8 at −392.7 ps, outside the bench's window −380.3…397.1 ps; the loop flagged edge 9 only); the aid step's RMS difference 24 %. | The detectors see another ckfb edge in the loop: there it rises in 74 ps (10–90 %, the deck at its T/50 = 24.6 ps step cap), against 31 ps in the detector bench and 34 ps in the DTC bench (finer steps), and the detectors' offsets move with it; that the step causes it is not checked by a finer-step loop run. The loop's BBPD decisions flip at −12.2 ps (its 60-odd decisions split with none on the wrong side), the bench's at −0.7 ps. | The BBPD zero is read from the settling run's decisions and the window is moved by the same 11.5 ps (both detectors take the same ckfb; the aid's timing bears it out): aid step 1.4 %. Open for the loop bench: its detectors run 11.5 ps off their bench. |
| The loop bench's BBPD zero came from the detector's coarse pass: −18.7 ps at tt against −0.7 ps with the fine fill. | `dead_zone` filled only the window's edges. | `dead_zone` fills the BBPD's bracket too (the detector bench's `bbpd_fill`). |
| Bang-bang step 16.5 % (RMS) after those fixes. | Before the kick the two limit cycles are a decision apart (edge 16: −13.9 ps early in the loop, −3.4 ps late in the model), so the kick starts from codes 38 LSB apart; off the preset the model's period runs 0.1–0.4 ps long (the fine bits toggle every two cycles and their drains recover, which a static table does not hold); the DTC between measured taps is off by up to 6 ps. | Left as is: within the row. |

## DTC calibration over a long run (shipped state, `make model-calibration`)

`sulvo/studies/calibration.py` on a model bench run's blocks: a cold start from reset in the shipped state (band search,
every LMS on, presets from the run's measurements), 10^6 cycles noiseless; then the noise part's noisy loop (preset
start in tracking, its DCO one band) held 10^6 cycles. The DTC's realised gain (the code's delay per residue against
the DCO period, a fit over 500 cycles, as the spur bench's `dtc_gain`) is read at 1500 cycles and every 10^4
after; the gain register beside it (with the weights learned it no longer holds the DTC's scale alone). Target:
≤ 0.5 % at 1500 cycles and after. Model view; runs of this branch's head (d189757 and later, the logic of 09db5f5).

| corner, DTC table | cold start: realised at 1500 / worst after (%) | register at 1500 / drift (%) | noisy hold: realised at 1500 / worst after (%) | register drift (%) | target |
|---|---|---|---|---|---|
| tt, the spur bench's table (every tap; `build/sim/spur-tt`) | −0.003 / 0.080 | +0.47 / 0.84 | +0.153 / 0.277 | 0.58 | met |
| tt, the model bench's 14 codes (`build/sim/model-tt-shipped`) | −0.011 / 0.083 | −2.09 / 0.71 | −0.026 / 0.088 | 0.41 | met |
| ss_cold, 14 codes (model bench run of 1efee37; same decks) | +0.098 / 0.215 | −2.40 / 0.97 | +1.366 / 1.683 | 1.75 | not met (noisy hold) |
| ff_hot, 14 codes (same) | −1.696 / 1.515 | −2.00 / 1.17 | −0.161 / 0.265 | 0.48 | not met (cold start) |

With the spur bench's tables at the other corners (`build/sim/spur-ss_cold`, `build/sim/spur-ff_hot`, the model
bench runs `build/sim/model-c-shipped`):

| corner, DTC table | cold start: realised at 1500 / worst after (%) | register at 1500 / drift (%) | noisy hold: realised at 1500 / worst after (%) | register drift (%) | target |
|---|---|---|---|---|---|
| ss_cold, every tap | −0.014 / 0.083 | +1.05 / 0.62 | +0.134 / 0.194 | 0.74 | met |
| ff_hot, every tap | +0.010 / 0.070 | −1.76 / 0.86 | −0.026 / 0.066 | 0.43 | met |

With the leak of the stages in use and lms_hp 3 (the model bench run `build/sim/model-ff_hot` and the spur run
`build/sim/spur-ff_hot` of this branch; `make model-calibration CORNER=ff_hot [CAL_SPUR=…]`; tt and ss_cold not
rerun):

| corner, DTC table | cold start: realised at 1500 / worst after (%) | register at 1500 / drift (%) | noisy hold: realised at 1500 / worst after (%) | register drift (%) | target |
|---|---|---|---|---|---|
| ff_hot, every tap | +0.031 / 0.028 | −0.75 / 0.46 | +0.005 / 0.083 | 0.28 | met |
| ff_hot, 14 codes | −1.085 / 1.225 | −1.72 / 0.46 | −0.095 / 0.158 | 1.34 | not met (cold start; the table, as before) |

Before the weights' leak (one update in eight toward 2^k taps) the noisy ff_hot run on its 14-code table drifted:
the gain register −76 % in 266 000 cycles, the weights w2 and w3 with it (design notes). On the 14-code tables the
taps between the measured ones are interpolated, which no set of stage weights represents: the misses at ss_cold
and ff_hot are of that table (at ss_cold three quarters of the detector error's power is that residual, noise
note), and the spur bench's tables of every tap are the ones to judge the calibration on.

## Not built or not run here

- `loop_bandwidth` and `jitter`: need the noise estimates (ISF, `.noise`, detector noise); the model bench prints no
  `bandwidth_mhz` or `jitter_rms_ps`. Its `check_bw_*` figures come from a seeded white jitter stimulus on the
  reference, sized from the loop's own proportional step: a test of the linear form, not a noise estimate.
- The spur figures are from a noiseless model: the bang-bang limit cycle is the only dither.
- `model_agreement` at ss_cold and ff_hot: the ten-cycle transistor run is not built. `agreement.compare_kick`
  takes its presets (`Settings` with the kick), its saved per-cycle error (error[0] at model edge `first_index`;
  0 when edge 0 is saved, as a run in lock decides its first branch on it), the kick's index into that error and
  the count of last cycles that give each run's settled phase; `preset_blocks` builds its blocks.
- The spur figures are from a noiseless model: the bang-bang limit cycle is the only dither, and its figures
  scatter 5–10 dB with a few ps of any parameter (above).
- The spur and model benches run the gain LMS at the register's reset, lms_hp = 3 (2 before the leak of the stages
  in use; sign-data on the high-passed residue); the runs above that name the sign-sign LMS or μ_r predate it (lms_hp = 0 is that LMS).
