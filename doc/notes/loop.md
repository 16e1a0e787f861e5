# Closed-loop bench (`loop`): notes

The bench and its chains are described in its opening lines (`sulvo/benches/loop.py`) and in the design notes
(Closed-loop bench; The loop at its tracking gains on transistors). This note keeps its costs and the runs that set
them.

## tt's transistor runs without the output path; the tracking chain from the settling chain's open-loop run

**Output path as its load.** The corrector, post-divider and output buffer only load the DCO's buffered ckv, and no
loop figure reads them. tt's transistor runs (settling and tracking chains) now run `sulvo_loop`:
`circuits/sulvo_analog.spice` without those three blocks and their two wire loads, with a MIM on ckv in their place.
The MIM is the corrector's input capacitance measured in the whole top: on a tt open-loop run at the presets
(101/51, 168 ns, the CI run's deck with a 0 V sense source at the corrector's input) its input drew 16.75 fC on each
ckv rise and 16.82 fC on each fall over 79 periods, 9.3 fF at 1.8 V; the MIM, 2 × 2 µm, is 9.2 fF at tt (11.2 fF at
the high cap corner, 7.5 fF at the low). Three versions of that deck (development folder `build/dev/load`):

| ckv's load | accepted / rejected points | Newton iterations | divider periods at 79–139 ns, ppm | feedback edge at 150 ns |
|---|---|---|---|---|
| whole top | 7080 / 232 | 32 230 | −4, −96, +38, +1 | 150.4761 ns |
| corrector alone (sense on its own output, as the DCO bench loads the ring) | 6951 / 0 | 28 112 | −345, −329, −142, −300 | 150.5107 ns |
| MIM, 9.2 fF | 6951 / 0 | 26 855 | −344, −320, −143, −298 | 150.5120 ns |

The MIM loads ckv as the corrector does (periods within 9 ppm, edges within 1.5 ps). Taking out the post-divider and
buffer moves the DCO by about −280 ppm at the presets: with them every step sat at the T/50 cap but for their edges'
3 % rejected steps, without them all do, and the ring's period integrates about 0.35 ps longer. The ckv load is the
same (the corrector's input charge 2 % apart), so the move is the loop decks' integration (reltol 2e-3, trtol 7,
T/50 cap), not a load (inferred from these runs, not tested apart). The settling run's integral takes it up (3 LSB
lower in lock); the model comparison re-anchors its DCO to the open-loop run's period as before.

**Tracking chain (tt).** Its first trim now comes from the settling chain's open-loop run at the presets (held in
reset the logic puts out the presets alone, which both register sets share), by the gain of the fine bank's half
that holds the preset code (82 fs a code below fine 128 at tt, against K_T's 68.4: the bank bows). The open-loop run
at the stand-in's lock codes (fine 60, 10 LSB off) is gone; an open-loop run at the trimmed codes always follows
(its periods past 145 ns are the ones the tracking comparison reads). Where the stand-in settles at another coarse
code the chain runs its own open-loop run as before. In this run the first trim from the presets' −332.6 ppm (read
from 72 ns) was −5 LSB, for +0.4 ppm by the half bank's gain; the open-loop run at fine 46 read +132.3 ppm from 150
ns (the DCO's drift between the two reads and the gain's error together), and a second trim (+1, fine 47) read +22.9
ppm: two open-loop runs of 7.2 cycles against three.

**Runs.** `signoff sim` at tt on this machine, the same day: before `build/sim/base-tt` (bf9058d, the figures equal
to the clean-clone CI run of 3ddd99b to the last digit; load 3 at its start, 13–25 through its loop runs), after
`build/sim/after-tt` (load 9–16). The stand-in's decks are the same before and after and read the load: the tracking
chain's stand-in settling run took 538.8 s before and 492.1 s after.

| ngspice CPU (min) | before | after | CI run of 3ddd99b |
|---|---|---|---|
| presets (DCO, DTC, detector, DTC table) | 4.6 | 5.3 | 5.2 |
| settling chain: open-loop run + 80-cycle settling run | 2.1 + 21.2 = 23.3 | 1.6 + 12.1 = 13.8 | 1.4 + 17.1 = 18.5 |
| tracking chain: stand-in open-loop + settling, transistor open-loop runs, 34-cycle run | 0.8 + 9.0, 3 runs 9.9, 8.3 = 27.9 | 1.1 + 8.2, 2 runs 3.0, 5.9 = 18.2 | 0.9 + 8.3, 3 runs 7.4, 7.9 = 24.5 |
| bench at tt | 55.8 | 37.3 | 48.2 |

Counts that no load moves: the settling run took 278 204 Newton iterations at 71 434 points against 334 041 at 72
831 + 2 330 rejected (−17 %); the tracking run 132 742 against 159 306. Wall: 23 min after.

Figures that moved (before → after, tt; every other figure the same, the stand-in runs' to the last digit):

| figure | before | after | cause |
|---|---|---|---|
| open_loop_dco_ppm | −48.9 | −332.6 | integration without the output path (above) |
| final_fine | 51 | 48 | the same |
| freq_error_ppm (lock_frequency) | −15.3 | +1.5 | the same |
| residual_ps_rms / _mean | 20.30 / −18.88 | 20.33 / −23.34 | the same |
| start_error_ps, freq_fit_cycles | 1193.7, 54 | 1184.9, 52 | the same |
| settle1_ns, settle2_ns, locked, fa_actions, transistor_cycles | 240, 180, 1, 2, 80 | 240, 180, 1, 2, 80 | — |
| model_error_pct (model_agreement) | 22.2 % | 13.2 % | the same; model_settle2_ns 220 → 180, BBPD zero −16.6 → −15.5 ps |
| tracking_transistor_preset_fine | 50 | 47 | trimmed from the presets, on the new top |
| tracking_residual_ps_rms / _mean | 2.94 / −21.87 | 2.60 / −19.95 | the same |
| tracking_rms_difference_ps / mean | +0.25 / −2.65 | −0.10 / +1.49 | the same |
| tracking_cycles, inside, outside, aid actions, count errors | 32, 32, 0, 0, 0 | 32, 32, 0, 0, 0 | — |
| tracking_transistor_* of the first open-loop run | at the stand-in's codes (101/60) | at the presets, read from the settling chain's run | that run's placement |

Every row at tt passes. model_agreement read 13.2 % at tt (row 20 %; 22.2 % before, missed after three recorded
attempts), and the corners' decks are unchanged (3.5 and 1.1 % in the CI run), so it leaves the pending list. The
figure follows single bang-bang decisions (±1 ps of BBPD zero gave 12.9–33.3 % at tt), and this run is one
reading of it. The cost figures of the open-loop run at the stand-in's codes (`tracking_transistor_prerun_*`) are
gone with the run; every other figure name is printed as before.

**Corners.** Tried on the corners' runs from lock too (development run `build/sim/after-ss_cold`, load 4–9):
stand-in runs the same to the last digit, lock, frequency (+2.28 ppm) and aid rows met, transistor run 240.3 s
against 320.3 in CI (82 629 Newton iterations against 96 086), but model agreement 33.3 % against 3.5 % (row 20 %):
the 18-cycle run's settling after its 0.5 τ_dz step is judged in whole 20 ns cycles, and one cycle moved
(model_settle2_ns 140 → 160, model_error_bb_step_settle_pct 0 → 33.3), with the BBPD zero read off the run at
−37.3 ps against −24.9. A row that passed would fail,
so the corners keep the whole top: their decks are the CI run's (decks() at ss_cold and ff_hot against the CI run of
3ddd99b: only the co-simulation library's path and the last digit of the nominal reference phase differ), their
figures that run's; not rerun.

Their chain: presets, the stand-in's open-loop and 80-cycle settling runs (the rows' lock, frequency and aid), the
transistor open-loop run at the stand-in's lock, one trim and its open-loop run, the 18-cycle transistor run.
Nothing runs twice: the trim needs the transistor DCO's error at the stand-in's codes (ss_cold: −1100 ppm there),
and the reference must be placed at the run's own codes. The open-loop runs hold five feedback edges past 145 ns
where the placement reads three and the model comparison its last period: 5.2 cycles would save about 16 % of those
two runs but leave no spare triple and move the comparison's period; not made.

**Decks for reading.** `python3 -m sulvo.decks loop CORNER OUT` writes the presets' decks in OUT and each loop run
in OUT/NAME/ with its preset.hex (and standin.spice): the logic reads its registers from the run's folder. The decks
that follow an earlier run take a bench run's values at that corner (`NOMINAL`: tt's from after-tt, the corners'
from the CI run of 3ddd99b), said on their first line; the tracking chain's second trim is left out.

Not run: ff_hot; the corners on the kept top (their decks diffed, above); the whole sign-off.

## Nominal deck values
`decks()` writes the decks that follow an earlier run's result on the values in `NOMINAL` (sulvo/benches/loop.py):
tt's from the development run after-tt above (the bench on the loop top without the output path), but the tracking
chain's stand-in values (its reference edge 0 and clearing pulse, its lock phase, the tracking run's edge 0) from
track25-tt below (its stand-in at T/25); ss_cold's and ff_hot's from the clean-clone CI run of 3ddd99b
(doc/notes/ci.md). The decks say on their first line which.

## The stand-in's time step (cost attempt 2 of the round)

The bench cost 83.2 CPU-min in the clean-clone CI run of e848b44, 23 of them in the three stand-in settling runs
(80 cycles each: the rows read the last 64, and `lockfig.figures` needs 72). A stand-in cycle cost 4.9–5.9 s,
46 points a ns at the T/50 cap (the cap sets the points, the DCO's breakpoints add ~6 a ns), 6.8 ms a point.

**Where a stand-in point goes.** Three 168 ns open-loop runs of the ss_cold stand-in at T/25 (development folder
`build/dev`): as the bench has it 27.0 s; with the MMD replaced by a pulse on ckdiv 20.4 s at the same 4 595 points;
with the DTC a 1 kΩ wire as well 4.5 s. The drawn DTC is ~60 % of a stand-in point, the MMD ~23 %, refbuf, retime,
detectors, bridges and logic ~17 %.

**The cap.** The same open-loop run (ss_cold) at four caps, by hand with the run's `.spiceinit`:

| cap | points | CPU (s) | feedback edges against T/50 |
|---|---|---|---|
| T/50 (the bench) | 7 767 | 39.9 | — |
| T/25 | 4 607 | 27.1 | +19.3 ps from edge 4 on, periods within 0.04 ps |
| T/10 | 3 187 | 22.6 | +30.4 ps from edge 4 on, periods within 0.02 ps |
| 500 ps | 3 042 | 23.4 | +15 … +49 ps, scattered |

The held codes give equal periods, but in the loop the DTC's code moves every cycle and its delays move with the
step: the 80-cycle settling run at ss_cold, placed from its own open-loop run at T/25, locked at the same codes
(33/85, two aid actions) with a limit cycle of period 4 (the fraction's: the residue no longer cancelled) of
25.2 ps RMS against 16.4, its settled phase −29.5 ps against −36.1, 278 s against 390.

**The bench at ss_cold** (`signoff sim`, `SULVO_LOOP_JOBS=2`): before `build/sim/base-ss_cold` (78ca758, every figure
equal to the CI run of e848b44 to the last digit, load 1–6), after `build/sim/after-ss_cold` (the stand-in at T/25,
load 6–14). ngspice CPU (s):

| deck | before | after |
|---|---|---|
| dco_scan, dco_near | 68.0, 87.9 | 54.0, 85.9 |
| dtc, dtc_table | 47.4, 50.5 | 43.5, 50.1 |
| detector_coarse, detector_fine | 50.7, 52.7 | 45.9, 48.6 |
| standin_prerun | 39.9 | 26.6 |
| standin_settle | 390.4 | 298.9 |
| transistor_prerun, transistor_trim_prerun | 119.3, 129.9 | 123.7, 124.8 |
| transistor_run | 238.9 | 262.6 |
| bench | 1275.6 (21.3 min) | 1164.6 (19.4 min) |

Figures that moved (every other the same to the last digit): standin_start_error_ps 1352.85 → 1356.44,
standin_freq_error_ppm and freq_error_ppm (lock_frequency) +2.27 → −13.82, standin_residual_ps_rms / _mean
16.35 / −35.46 → 25.13 / −34.75, transistor_start_phase_ps −36.08 → −30.39; the transistor run (the same codes,
33/69, the same preruns but for their placement) transistor_settled_ps −37.21 → −35.61, transistor_step_ps 261.0 →
213.9, slew 8 → 7 cycles, fine_move_lsb −24.75 → −18.43, remaining_pct −0.6 → −10.8 (correct 1), model_bbpd_zero_loop_ps
−24.13 → −33.13, model_one_step_ps_rms 3.29 → 2.69, model_error_bb_step_settle_pct 0 → 16.7 and _rms_pct 3.56 → 19.71,
model_error_pct (model_agreement) 3.56 → 19.71 % (row 20 %). Every row at ss_cold passed, model_agreement by 0.3 points against 16.4: not kept at the
corners (sulvo/benches/loop.py keeps T/50 there). The transistor run follows the stand-in's settled phase, and the
model comparison follows single decisions of that run (the notes of its three attempts), so any change of the
stand-in redraws the corners' model_agreement.

**tt's tracking chain** (`SULVO_LOOP_TRACKING_ONLY=1`, `SULVO_LOOP_JOBS=1`, `build/sim/track25-tt`, the stand-in at
T/25, load 3–14; the CI run's T/50 stand-in settling deck rerun by hand beside its T/25 deck, started within a
minute of it, `build/dev/tt_before`, its waves equal to CI's). ngspice CPU (s):

| deck | CI run of e848b44 | T/50 by hand, beside | track25-tt |
|---|---|---|---|
| tracking_standin_prerun | 40.3 | — | 26.6 |
| tracking_standin_settle | 456.3 | 473.8 | 316.3 |
| tracking_transistor_trim_prerun, trim2 | 96.2, 104.8 | — | 113.8, 110.2 |
| tracking_run | 335.3 | — | 346.0 |
| chain | 1032.9 (17.2 min) | | 912.9 (15.2 min) |

The stand-in locked at the same codes (101/60, two aid actions; limit cycle 23.6 ps RMS against 16.8, freq error
−2.70 against −8.97 ppm); the tracking run started 2.3 ps off (tracking_transistor_start_phase_ps −16.97 → −14.65)
at the same trims (46, then 47, the same open-loop decks but for their placement). Tracking figures (before →
after): residual 2.60 / −19.95 → 3.18 / −18.84 ps, model 2.50 / −18.47 → 3.50 / −20.55 ps,
tracking_rms_difference_ps −0.10 → +0.33 (row ±1: 0.23 ps less margin; +0.25 in an earlier run of the same chain),
tracking_mean_difference_ps +1.49 → −1.71, model BBPD zero −16.43 → −17.33 ps; 32 cycles, 0 outside, 0 aid actions,
0 count errors as before. Kept at tt: −2.9 CPU-min on tt's bench (3.4 % of the loop bench; the tracking chain's runs' wall 19.7 min in
CI, 15.3 here at a lighter load); the settling chain's decks are unchanged.

**Tried and not made.**
- The corners' first transistor open-loop run (only its trim is read when the trim is not zero) at 5.2 cycles: the
  CI run's waves cut at 208 ns give the same placement and ppm at ss_cold and ff_hot, but no spare triple of edges
  (a spread over 8 ps would stop the bench) and a rerun where the trim is zero; 0.4 CPU-min a corner.
- tt's second trim: the first trim's miss (+132 ppm in CI) is the DCO's drift between the presets' read at 72 ns
  and the trimmed read past 145 ns (divider periods 19 700 → 19 690 ps at held codes). Reading the presets past
  145 ns needs a 7.2-cycle open-loop run in the settling chain (+0.6 CPU-min, and the settling comparison must keep
  its 3.2-cycle period), and the trimmed run's own read scatters about ±50 ppm against a half LSB's ~35, so the
  second trim would still run about half the time.
- A shorter stand-in open-loop run, placed from its edges after 35 ns: the placement moves 3.1 ps (the DTC's start
  settles), which redraws the stand-in run as the step does.
- The tracking run from the transistor settling run's lock: it drops the tracking_standin_* figures and puts the
  tracking chain after the settling chain (tt's wall about +8 min).

Not run: ff_hot (its decks unchanged); tt's settling chain (its decks unchanged; the prerun ran in track25-tt);
the whole sign-off.

## The BBPD's zero for each DTC code (tt's comparisons)

The tt comparisons (`agreement.tt_blocks`: the settling run's `model_agreement` and the tracking run's) read the
BBPD's zero off the run's decisions. Since the DCO whose fine range is two coarse steps, the tracking run's decisions
need a zero of its own for one DTC code: the decks save `dtc_coarse` and `dtc_fine` (the code in force 1 ns before
each reference edge is that edge's); `agreement.loop_bbpd_zeros` keeps the pooled zero for every code whose decisions
agree with it and gives a code with a decision on its wrong side the split of its own decisions nearest the pooled
zero (at most 3 ps from it, else a misread); the model's detector takes the same zeros (`Blocks.bbpd_code_zero`).

Development run `build/sim/loop-tt-a3` (tracking run alone, `SULVO_LOOP_TRACKING_ONLY=1`), its tracking run rerun by
hand with the detector's inner nodes and the DTC code saved (`.spiceinit` of the run: the same errors to the printed
digit), the comparison replayed on those waves with the bench's own code (ngspice not run):

| code (dc, df), its delay in DCO periods | ckfb 20–80 % rise, ps | decisions | zero, ps |
|---|---|---|---|
| (0, 0), 0 | 73.5–73.6 | 8 late, −14.0 … −10.8 ps | pooled |
| (2, 65), ~0.25 | 64.1–64.6 | 8 early, −20.3 … −17.8 ps | pooled |
| (5, 57), ~0.5 | 78.7–79.6 | 3 late from −17.78 ps, 5 early up to −18.92 ps | pooled |
| (8, 33), ~0.75 | 77.0–77.4 | 3 late, 5 early | −19.35 (one decision off: late at −19.45, early at −19.43 ps) |

Pooled zero −17.79 ps; 1 decision off (3 against the pooled zero alone); `tracking_rms_difference_ps` −0.40,
`tracking_mean_difference_ps` +0.23, the same as with the pooled zero alone (the model's edges of code (8, 33) never
fell between the two zeros). The bench's whole tt run (`build/sim/loop-tt-a3full`, the settling and tracking chains;
its comparisons replayed the same way): the settling run's decisions all agree with one zero (0 off, no code of its
own), `model_error_pct` 11.84 % as with the pooled zero; the tracking run as above. The saved codes add two columns
to each loop deck's output and move no figure (the saved run's errors equal the bench's).
