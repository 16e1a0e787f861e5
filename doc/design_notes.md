# Design notes

Each design failure met while building Sulvo: symptom, cause, fix. The loop and bench failures are below; each
block's own failures are in its note, with its design and measured figures:
[dco](notes/dco.md), [mmd and retime](notes/mmd.md), [dtc](notes/dtc.md),
[refbuf, bbpd, dzd](notes/detector.md), [dcc, postdiv, outbuf](notes/dcc.md), [logic](notes/rtl.md).

## Loop dynamics (sampled model, `model/loop.py`)

The loop was first closed in the sampled model, bit-true to the RTL pipeline, with the DCO as a period linear in
its codes and the DTC as taps plus fine LSBs; these runs chose the aid and bang-bang settings before any
transistor run.

| symptom | cause | fix |
|---|---|---|
| With the aid stepping coarse by ±1 and jumping λ1·T = τ/2 each cycle outside the window, a 1.5·τ_dz phase step limit-cycled at ±450–1200 ps for 200 cycles (coarse steps 0.4–1 % of f, τ_dz 350 ps). | The aid's jump shows two feedback edges after the decision (pipeline), so the aid acts again on the same error and overshoots; the coarse integral adds a frequency error each cycle. | The aid waits two cycles after each action (`fa_holdoff = 2`). The sweep, committed as `make model-sweep` (model/gain_sweep.py; result in [the logic note](notes/rtl.md)), does not bear out the earlier record that every case passed: of 900 cases (coarse steps 0.2–1 %, τ_dz 250–600 ps, K_T ×0.6–1.6, start errors −3τ…+2.5τ, 812.5 MHz) 894 locked and held within 125 cycles with λ1·T = τ_dz, 872 with τ_dz/2. |
| A 0.5·τ_dz step inside the window took over 400 cycles to settle after a gear shift to tracking gains at 16 quiet cycles. | Tracking gains slew 0.6 ps a cycle. | Acquisition gains hold until the lock flag (64 quiet cycles), tracking gains after. |
| Settings that suited one coarse step failed at another. | β, α were set in LSBs, so their effect scaled with K_T. | The loop bench sets them in time at the feedback edge from the measured K_T: β·N·K_T = 20 ps, α = β/16; λ1·T = τ_dz. |
| The aid hunted ±1 coarse code with a 12-cycle period for over 200 cycles at coarse step 1 % and τ_dz 250 ps (6 of 900 sweep cases fail at λ1·T = τ_dz, 28 at τ_dz/2). | One wrong code moves the phase step·T_R = 200 ps a reference cycle against a ±250 ps window, and the aid sees its action two edges late and acts at most every third cycle: a larger jump (τ_dz rather than the plan's ≤ τ_dz/2) pulls the phase back further per action, which is why λ1·T = τ_dz stands (the plan's R = step·T_R/J < 2 leaves out the latency and the hold-off). | Open: the failures stop where step·T_R ≤ ⅔·τ_dz (sweep at 0.8–1 % and 250–320 ps: 0 fails at ratio ≤ 0.67, 1 of 45 at 0.71, 6 of 45 at 0.80), i.e. coarse step ≤ 0.8 % where τ_dz = 250 ps; for the DCO and detector designs to hold. |
| A cold start and word changes could not be run: the model had no band search, no LMS and no loss of lock, and its detectors paired edges however far apart (a hop unwound tens of ns of lost phase). | The model covered the preset start only. | model/loop.py now carries the whole logic bit-true (sequencer, band search, LMS, lock detector; compared with the RTL over 60 000 random cycles) and a PFD that slips at one reference period. Cold start at 812.5 MHz: locked by cycle ≈ 560, g within 0.3 % from ±30 % presets; hops 10.25 ↔ 19.75 settle within 100 ppm in 6–12 µs with the fine bank's coarse carry (model runs of tests/test_model_cold_start.py and tests/test_model_hop.py; without the carry an integer hop at a 0.6 % step and τ_dz 250 ps hunted between two codes with fine at its rail; limits in [the logic note](notes/rtl.md)). |
| The noiseless loop's own spur floor (spur bench, linear DTC) read −29.9 … −37.8 dBc over tt, ss_cold, ff_hot and five tt samples, worst at 1/64 (4/64 in one sample): no DTC can meet −35 dBc at tt. | The sign-sign gain LMS settles 0.9–2.5 % off T_DCO/tap at slow fractions: the loop tracks the residue's ramp, and its integral path's recovery after each wrap flips decisions in step with q ≥ ½. Held at T_DCO/tap the same channels read −43 … −76 dBc; neither the limit cycle, the DTC map's rounding nor the BBPD zero sets it, and 0.3–3 ps RMS of timing noise at the detector leaves it at −29.2 … −34.7 dBc (model, `make model-spur-floor`, [model note](notes/model.md)). | Sign-data gain LMS on the residue's top 8 bits minus their 2⁻² low-pass: −49.2 dBc worst of the eight tables in the model, hop and cold start unchanged. Now in lms.sv (register lms_hp; spur rows' attempt 3, below). |

## Closed-loop bench

| symptom | cause | fix |
|---|---|---|
| ngspice 45 crashed (segmentation fault) as soon as a divider stand-in ran as a second `d_cosim` instance beside the logic, with Verilator or Icarus (Icarus: "This VVP simulation has already run and can not be reused"). | One ngspice process holds one such co-simulation model. | Fast development runs replace only the DCO (a `d_osc` fitted to the transistor DCO at the corner, `sulvo/benches/standin.py`); the divider stays transistors. |
| The logic's registers came out of reset unknown when reset was released before the first logic clock edge. | Its reset is synchronous and its clock (the inverted reference) has no rising edge before the reference's first falling edge. | The reference starts two cycles before edge 0 and reset covers two logic edges. |
| The whole-loop deck sat in gmin and source stepping ("singular matrix: check node xtop.xdcc.filt") and never started. | The default sparse solver, with a node reached only through a 20 kΩ poly-R and a MIM. | `.option klu` in the loop deck: the operating point converges. |
| The loop ran at 2.1–2.5 s a nanosecond (755 MOSFETs, 118 MIMs; 25 ms an accepted time point on a lightly loaded machine): over an hour for 125 cycles. | Device count; the DCO's edges set ~60 points a nanosecond. | 82 cycles (the rows need 80, and the last 64 judged); reltol 2e-3, vntol 1e-4, abstol 1e-10 (28 % fewer Newton iterations, DCO edges moved ≤ 1.5 ps over 8 cycles against reltol 1e-3); the three preset measurements run in parallel. Still over the 30-minute aim: the DTC's 96-MOSFET latch register and the divider's p register are the largest blocks to cut. |
| A preset at coarse 128 sat next to the 127/128 carry (8 bits toggling, 1.6 % step, 40 ns drain recovery). | The mid-fine solution for 812.5 MHz fell there. | The loop bench picks, among the codes that reach 812.5 MHz with a quarter of the fine range to spare, the one whose neighbours toggle fewest bits. |
| First transistor run (30 cycles, tt): the aid stepped coarse up every third cycle and the feedback fell further behind; 31 of 31 comparisons said "feedback early" while it was 0.9–1.5 ns late. | A start-up feedback edge at 4.8 ns came before the first reference edge, so the dead-zone PFD paired every feedback edge with the next reference edge (a 19 ns "lead"). The bang-bang path had the right sign. | The reference gets one extra pulse 1.3 ns ahead of each start-up feedback edge that precedes its first regular edge (`clearing_pulses`); the second transistor run settled into the window at the second edge and held it for the 30 cycles run. In the product the band search restarts the divider and PFD on the reference (R7). |
| The DCO bench failed at ss_cold in CI with "singular matrix: check node xload2.filt", with its waves written. | ngspice warns so during gmin stepping and then finds the operating point by source stepping; the bench's error filter (`sulvo/spice.py`) took the warning for a failure. | The filter fails on a failed operating point ("operating point could not", "Transient op failed") instead, with a test of both logs. |
| The DCO bench timed out (15 minutes a deck) when CI ran every bench at once. | The machine's 8 cores ran 12 ngspice processes: each ran at about half speed. | Deck and bench time-outs sized for a loaded machine (40–60 minutes a bench, 110 minutes for the loop's settling run). |
| With the post-divider at ÷2 (tt, 3 µs, old corrector), vctl drifted 44–58 mV/µs and the post-divider's input fell to 28 % duty at 40 % in, while clk_out stayed 50.2 %. | The toggle flops make clk_out 50 % whatever the corrector does: its loop was open and the OTA integrated its own error. | The select bits enter the corrector; away from ÷1 its output joins the sense filter through 20 kΩ and a transmission gate at `out`, so the loop closes through the post-divider's input (`dcc_ratios` bench; [dcc note](notes/dcc.md)). |
| At ss_cold (500 MHz high time) the DTC's code latch closed 0.25 ns after the reference's fall, 0.35 ns before the logic's new code arrived; a change just before the close split dc (old) and df (new). | The latch opened when the 16-tap stage's end returned idle, ahead of the mux tree and fine bank, and dynamic latch nodes could hold a half-written bit. | The latch opens when fb, the end of the whole path, returns idle; bypassed long stages are held idle; each latch keeps its state through ~100 kΩ poly-R (`dtc_step` bench: margin 1.30 ns at ss_cold; [dtc note](notes/dtc.md)). |
| In the clean-clone CI run after the divided-ratio sense path was added, 3 of 60 mismatch runs of the `dcc` bench at ss_cold gave no duty (vctl near 0.80 V, clk_out dropping pulses, < 40 periods in the final window); the same bench passed all 60 before. | Sample 1: the corrector's output made runts (1.1–1.57 V) near its preset; the post-divider passed every other one, clk_out ran at half rate near 50 % and the averaging sense read that as lock. Sample 9: ngspice stopped at 90 ps ("Timestep too small") from the `.ic` start. | Three restoring inverters to `out`, an always-on 100 kΩ sense from `out`, split MIMs as the power-up preset, supply-ramp start; the duty figure counts only where clk_out rises once each ckv period: 60 of 60 runs 49.19–51.19 % ([dcc note](notes/dcc.md)). |
| The frequency error read +53.8 ppm on a run with no frequency error whose phase decayed 150 ps over 10 cycles after the second step. | The slope was fitted over the last 64 cycles, which held the second step's recovery. | The fit starts once the second step is back within a quarter of its size and has reached the final phase (the bang-bang slew is over), and needs 32 cycles: with fewer the bench prints no frequency error and fails (`lockfig.figures`, tests of both cases). |
| Feedback at twice the reference rate read locked. | The phase error paired each reference edge with the nearest feedback edge and never counted them. | Each reference edge owns the span half-way to its neighbours and must hold exactly one feedback edge (a missing or extra one fails); the bench counts ckv periods in each divider cycle against the modulus the logic set for it, and locked needs no count error and a mean of 16.25 over the last 64 cycles. |
| A factor 2 in `gain_taps` still read locked. | The uncancelled modulator error then spans 0–615 ps peak to peak over 4 cycles, inside the 2·τ_dz window; `design()` was untested. | Known-gain tests of `design()` (DTC delay = accumulator × T_DCO within 1.5 LSB, β·N·K_T = 20 ps, λ·T = τ_dz, the step τ_dz/2) and a model run: the 2× case locks with a 161 ps RMS residual against 5 ps. No lock row catches it; the residual figure shows it. |
| The loop deck started the DCO with `.ic v(xtop.xdco.n1)=0`; at ff_hot the drawn DCO sat at a non-physical point (n2 = −2.47 V) and never oscillated. | An initial condition on one ring node is not an operating point of the ring. | The supply ramps from 0 over 5 ns and the reference starts 3 ns after it: every node starts from the all-off point (operating point 0.8 s, was 17 s of gmin stepping). The start-up burst can give several feedback edges before the first reference edge, so one reference pulse after the last of them clears the dead-zone PFD (its flops ignore a second edge while set). |
| The settling run cost 29 s a reference cycle (50 min at tt, 81 min in CI). | ngspice cuts trtol to 1 when a deck holds XSPICE devices: 51 time points a ns, 17 % of steps rejected, against the T/50 cap's 41; every device was evaluated at every Newton iteration (79 % of the time is device load). | `set xtrtol=7` (the block benches' value: the step sits at the T/50 cap, 42 points a ns, 2.5 % rejected) and `bypass=1` (26 % less load time an iteration); 80 cycles. Presets: a DCO scan of codes that only add bank bits (85 ns against 240), the neighbours between fine 0 and fine 255 of the middle code, the dead zone's fine pass at its two edges only; 3.2 min, was 10. `loop` bench at tt (`signoff sim`, loop-tt run, machine load 9–20 on 8 cores): settling run 30.3 min, 25.5 ms an accepted point; whole bench 36 min. Shares of the time a point (each block left out of a 60 ns open-loop deck run beside the whole one): DTC 40 %, corrector, post-divider and buffer 14 % (the last two bring every rejected step and 13 % of the Newton iterations), BBPD and DZD 9 %; the DCO sets no extra points. |
| The residual read 37.9 ps RMS in the 80-cycle run (loop-tt), 17.1 ps over its settled cycles. | It was read over the 64-cycle lock window, which with 80 cycles starts at the second step (cycle 16). | The residual is read over the same settled stretch as the frequency error. |
| With the instanced DCO bank the open-loop run stopped: feedback periods after 45 ns spread 5.2 ps (9.2, 5.2, 0.07 ps above the last over 27–86 ns). | The bank's off drains settle through their bias dividers more slowly than the old 100 kΩ returns. | The open-loop run judges feedback periods from 65 ns and runs 3.2 cycles. |
| A tt run with every block locked (locked = 1, 2 aid actions) and then stopped: "figure residual_ps_rms has no value", voiding its lock figures. | The second step's settling was judged against the mean of the last 64 cycles, which with 80 cycles and the step at cycle 16 holds the step's 230 ps recovery (+17 ps against a settled −12 ps), so no settled stretch of 32 cycles was found. | The settled phase comes from the run's last 32 cycles (test of that run's shape); a missing frequency error or residual is said and not printed, so only its own row fails. |
| The model bench's sampled run disagreed with `loop.simulate` on a cold start once the logic's model gained PFD slips and a later band-search restart. | It kept its own copy of the analog loop. | It now runs `loop.Plant` and `Logic` with a word step and reference offsets added. |
| The sampled model against the tt loop run: the aid step off by 24 % (RMS), the aid acting a cycle early in the model. | In the loop the detectors flip 10–11.5 ps off their bench (BBPD zero −12.2 and −10.9 ps in two tt runs, −0.7 ps in the detector bench): ckfb rises in 74 ps there (the deck at its 24.6 ps step cap) against 31 ps in the detector bench; and the loop's DCO runs 1.0 ps a period slower at the presets than the DCO bench's grid. | The comparison reads the BBPD zero off the settling run's decisions, moves the window with it and moves the grid to the open-loop run's period (rows and figures in [the model note](notes/model.md)). The loop's detector offset itself is open. |
| The transistor run from lock (run 2 of the corners' two runs) stopped in its open-loop run at ff_hot: feedback periods spread 5.7 ps after 65 ns (development run at preset codes 190/175). | The retime and DTC path's delay alternated by 2.9 ps from one divider cycle to the next (ckfb − ckdiv 1686.0, 1683.1, 1685.5, 1682.8 ps, codes held) while ckdiv's periods spread 0.8 ps: the DCO had settled. The alternation's own cause is not found yet. | The open-loop run judges the DCO on ckdiv's periods (still within 5 ps) and prints the feedback spread. |
| Run 2 at ss_cold, started at run 1's settled codes (33/87), read a right count and sign but not locked: 62 % of the 0.5 τ_dz step still left after 11 cycles, the fine code falling every cycle from 101 to 60 (loop-ss_cold development run). | The stand-in is fitted to the DCO bench's grid; the transistor DCO in the loop deck ran 1428 ppm slow of it at those codes, read at 70–110 ns (1207 ppm once settled; ff_hot at its preset codes: 1049 ppm slow), a drift of 29 ps a cycle against the 20 ps proportional step. | Run 2 starts at the transistor DCO's own codes for 812.5 MHz: the fine preset moved by the open-loop run's error over K_T, and the reference placed again in a second open-loop run at those codes (ss_cold: −1207 → +112 ppm, fine 87 → 70; ff_hot: −1170 → −133 ppm, 178 → 154). |
| The second open-loop run at ss_cold stopped: ckdiv's periods spread 5.3 ps at 69–108 ns (19694.2, 19690.0, 19684.6 ps). | At ss_cold the DCO's bank drains still moved its period 4–5 ps a divider cycle there; at ff_hot it had settled within 1.4 ps. | Run 2's open-loop runs last 7.2 cycles and are read from 145 ns (spreads 0.6–1.3 ps at 150–164 ns), so the trim reads the settled frequency; tt's stays at 3.2 cycles from 65 ns. |
| The corners' runs from lock on the loop's blocks with the output path as its measured load (as tt's now run) read model agreement 33.3 % at ss_cold against 3.5 % (loop development run `build/sim/after-ss_cold`; lock, frequency and aid rows met). | The 18-cycle run's step settling is judged in whole 20 ns cycles: the run settled one cycle apart from the model, its BBPD zero read at −37.3 ps against −24.9 (the top without the post-divider and buffer integrates the ring ~280 ppm slower at the presets). | The corners keep the whole top ([loop note](notes/loop.md)). |
| The corners' transistor run at ff_hot (after the detector window's BBPD fill moved τ_dz and the centre by a few ps) read locked = 0: the aid acted at edge 0 (coarse 190 → 189), edges 2–4 at −365 to −422 ps, model comparison void (loop-ff_hot development run). | Edge 0 is the last cycle held in reset, when the divider counts 16 against 16.25: it carries a quarter period (308 ps at ff_hot) on top of the in-lock start, against τ_dz = 311 ps: on the window's edge, so a few ps decide whether the aid fires at the release. | The aid is off in run 2, which judges the count and the bang-bang correction; run 1 judges the aid. |
| Spur rows, attempt 1 of 3 (loop settings): at ss_cold −26.5 dBc at N = 16 + 1/64; in five mismatch samples at tt −19.5 to −30.0 dBc and 1.02–3.23 % gain error (spur bench, clean-clone CI run of 48ab202; 4919906 gave −26.3 dBc at ss_cold and the samples in README). | The DTC's binary coarse stages miss 2^k taps (13 ps coarse INL at ss_cold; up to 29 ps under mismatch), directly and by biasing the sign-sign gain LMS at slow fractions (details in the model note). | Tried in the model on the measured tables: gain step μ_g 2–7, ratio LMS on (μ_r = 3), longer settling: none meets −35 dBc. Left failing; the next attempts are in the DTC circuit (stage sizing or segmented taps, with its layout) or a stage-weight calibration in the logic. |
| Spur rows, attempt 2 of 3 (stage-weight calibration): fractional_spur_mismatch −19.5 to −30 dBc and dtc_gain_error_mismatch 1.0–3.2 % in the five tt samples, −26.3 dBc at ss_cold (clean-clone CI run of 4919906). | The logic mapped the residue as if coarse stage k were 2^k taps; each stage's mux and bypass miss that by 5–30 ps under mismatch (13 ps coarse INL at ss_cold), which acts directly and biases the gain LMS. | dtc_map searches learned stage weights w_k (u12.4 fine LSBs, MSB first) and the LMS learns them (sign-sign, regressor dc_k − ½), presets 2^k taps; the fine ratio's LMS removed; a remainder past 1.5 fine ranges sets cal_error (a gain twice too large read locked through the saturated line) (doc/notes/rtl.md). Model on that run's spur tables, μ_w = 4, 2^k presets: samples −37.4, −42.6, −33.8, −41.2, −37.2 dBc (k16 gain +0.69, +0.91, −1.27, −2.29, +0.09 %), tt −36.1, ff_hot −43.9, ss_cold −27.2 dBc; measured presets within 1 dB. Not met: ss_cold (k1), sample 3 (−33.8 dBc), the gain row in samples 3 and 4; the weights drift with g along their shared scale at few-residue channels (sample 3 at k8: g +50 % by the bench's 20 384 cycles, out of the window after ~30 000), so mu_w resets to 0. What is left is the fine stage's INL (6 ps at tt, 16 ps at ss_cold): with it made linear the model reaches −41.4 dBc or below on every table, the next attempt. Spur bench not rerun on the schematic. |
| Spur rows, attempt 3 of 3 (the gain LMS's bias): with the stage weights learned (attempt 2), the model still read −27.2 dBc at ss_cold (k1) and −33.8 dBc in sample 3, and the loop's own floor with a linear DTC −37.8 dBc; k16 gain −1.3 % and −2.3 % in samples 3 and 4 (model on the spur tables of the clean-clone CI run of 4919906). | The sign-sign gain LMS correlates the decision with q ≥ ½; at slow fractions the loop tracks the residue's ramp and its integral path's recovery after each wrap flips decisions in step with q, which biases g (spur floor study, [model note](notes/model.md)). | The gain LMS is sign-data on q − LP(q), q = acc[19:12], LP of pole 1 − 2^−lms_hp (register lms_hp 1C[9:8], reset 2; 0 is the sign-sign LMS), bit-true in the model, compared with the RTL at every setting ([RTL note](notes/rtl.md), Gain LMS). Model, same tables, as the spur bench runs it (μ_w = 4, `make model-spur-tables`): tt −37.7, ss_cold −36.3, ff_hot −42.2 dBc, samples −32.0, −40.9, −38.4, −38.6, −32.9 dBc; k16 gain +0.55, +2.55, +0.29 % and +0.34, +0.72, +10.27, +1.84, −0.44 %; linear-DTC floor −41.5 dBc; hop and cold start unchanged (`make model-spur-floor`). Not met: samples 1 and 5 (3 dB short) and the gain row at ss_cold (settles at +2.55 %) and in samples 3 (the weights' and g's shared scale drifts, +16.8 % by 20 480 cycles) and 4; the codes themselves miss q·T_DCO at N = 16.25 by at most 2.4–6.9 ps at every table (sign-sign: up to 26.3 ps). Logic bench passes (dev run hp-logic); the spur bench on the schematic not rerun here. |
| Spur under mismatch on the drawn DTC: sample 4 at tt −32.1 dBc at N = 16 + 1/64, the other samples −37.7 to −46.0 dBc (spur bench, clean-clone CI run of 151f0fa, μ_w = 4). | Sample 4's coarse stages miss 2^k taps by −0.7, −6.5, −27.7, +21.5, −29.1 ps (INL 29.7 ps, the largest of the five). The stage weights represent that table to 1.37 ps (separable error), but at k = 1 the residue's ramp crosses each stage bit once in 64 cycles, and the weights, stepping ½ fine LSB, had not settled in the bench's 4000 cycles: −32.2 dBc after 8000, −34.6 dBc after 16 000 (model on that run's table). | Attempt 4: μ_w = 5 (one fine LSB a step). Model on the same run's eight tables: tt / ss_cold / ff_hot −44.9 / −40.4 / −47.9 dBc, samples −46.1, −44.6, −40.2, −37.8, −42.8 dBc, k16 gain error ≤ 0.27 %. μ_w = 6 wandered (−33.7 dBc at ss_cold on a development run's table). On another draw of five samples, not used in the choice (seed 1; spur bench development run of cfb26ce, `signoff sim ... spur --seed 1`): −45.7, −45.3, −43.9, −39.5, −43.1 dBc at μ_w = 5, against −43.5, −42.8, −35.5, −37.6, −38.6 dBc at μ_w = 4 in the model on the same tables. On a made-up DTC with fine bits 5 and 6 swapped, μ_w = 5 drives the map past the table's reach (a run that fails) where μ_w = 4 read a spur 6 dB up (test). |
| The loop's detectors flipped 10–12 ps off the detector bench's figures (BBPD zero −10.9 ps in the tt loop run against −0.7 ps on the bench), ckfb rising in 74 ps in the loop against 31 ps on the bench. | The detector bench drove ckfb through a 2 / 4 µm inverter, twice the DTC's own 1 / 2 µm output stage, and left out the top netlist's 4 fF wire loads on ckfb and ckref. | ckfb now comes through the DTC's output stage size with both wire loads (BBPD zero −6.1 / −19.7 / +4.8 ps at tt / ss_cold / ff_hot, was −0.7 / … / +11.2 ps; τ_dz 380.5 / 480.6 / 305.7 ps; detector bench development runs). The loop, model and spur benches take the window from it. |
| With the detector bench's window from the real ckfb drive, the model's recovery from the 0.5 τ_dz step at ff_hot ran two cycles fast of the transistor run (model_agreement 25 %; loop development run d-loop-ff_hot). | The model's DTC table held taps 0, 8, 16 and 24 only, interpolated between; the binary stages miss 2^k taps by up to 13 ps, and at N = 16.25 the run uses the taps between. | Attempt 1: the loop bench measures every tap at fine 0 and the fine binary weights in a fourth preset run, for the model's table only (the registers still come from the seven codes of dtc_gains): tt 11.2 %, ss_cold 12.5 %, ff_hot still 25 % (e-loop development runs). The transistor run slews the step's first four cycles by 5–15 ps a cycle against the model's ~20; cause open (the fine bank's drain recovery at ff_hot is the suspect); the row stays pending. |
| The same comparison at ff_hot after attempt 1: the transistor run carried a 4-cycle sawtooth of about ±20 ps in lock (steps −5, −15, −10, −44 ps a cycle after the step, one large at each carry) that the model had not. | The DTC in the loop decks runs long: its step per quarter residue in the run is 310.6 / 310.4 / 315.1 ps at tt / ss_cold / ff_hot against 307.5 (transistor and settling runs of the clean-clone CI run), while the registers' preset gain and the model's table come from the DTC bench. Cause: the loop decks' integration (trtol 7, steps capped at T/50). The DTC alone at ff_hot, with its bench's deck, came out 3 % long (57 ps at code (31, 127)) at those settings. It was 0.3 % at trtol 0.2 or at a T/100 cap, and trtol 1 or 0.5, gear, reltol and bypass left 1.3–3 %. These were development decks run side by side. | Attempt 2: the model's table measured with the loop decks' settings. It gave ff_hot 17.1 % but tt 55.6 % (the DTC alone runs longer than inside the loop, whose DCO edges add time points; f-loop development runs); taken out. Attempt 3: the model takes the DTC as the run has it. A least-squares fit of each edge's retiming-ckv-to-feedback delay against the table's delay of the model's code on that edge gives a scale and the retime lag (`agreement.dtc_scale`, tests). Scale 1.010 / 1.005 / 1.026; model_agreement 14.0 / 12.5 / 15.1 % (the bench's comparison rerun on the clean-clone CI run's saved loop waves, no new simulation). Accurate steps in the loop decks cost 2.7× the points of the ff_hot transistor run (trtol 0.2: 49 008 against 20 182 accepted), so they were left out for CI time. With the coarse stage-weight map (the logic's DTC map searches learned stage weights) the development runs read tt 13.3 %, ss_cold 4.4 %, ff_hot 33.3 % (scale 1.011 / 1.004 / 1.022): at ff_hot the run is a decision apart from the model just before the step (+4.0 ps late against −2.6 ps early), and the proportional step keeps them ~25 ps apart through the settling. A trial that gave the model the run's own decisions up to the step put it two cycles early instead (not kept). The row stays pending after three attempts. |
| Fine stage superlinear in its code: at ss_cold the single-bit delays were 0.52 … 58.05 LSB (sum 105 of code 127's 127), fine INL 16.4 / 6.3 / 2.0 ps at ss_cold / tt / ff_hot, which the stage weights can't take out (spur mismatch samples 1 and 5 at −32.0 and −32.9 dBc). | Each unit's MIM charges through its minimum switch, and at ss_cold that RC is a large part of the edge: a unit loads a slow edge (high code) more than a fast one. | Switches widened (fb pfet 0.42 → 1.5 µm, fa nfet_lvt 0.42 → 0.6 µm), drivers trimmed to keep the fine range: fine INL ≤ 1.2 ps at every corner, dtc and dtc_step rows held (development runs), spur samples −37.6 to −47.1 dBc, every corner ≤ −46.7 dBc. Not merged this round: in the loop bench the open-loop prerun at ss_cold did not settle (divider periods alternating by 5.6 ps against its 5 ps check) and the tt model comparison moved to 66.7 %. It waits for the drawn DTC. |

## Sign-off time

| symptom | cause | fix |
|---|---|---|
| The clean-clone CI of the drawn DTC (718c405) ran past CI's 120-minute limit; a run of 9fd50bf stopped at 55 min had finished `dco` at 29–30 min a corner (7.7 in the last CI that passed, 41.8 min in all). | This machine runs the same ngspice decks at about a third of the speed of that CI's machine (the `divider` decks at tt: 2574 CPU-s against 843): the sign-off came to about 1 200 CPU-minutes, about 150 minutes on eight cores. With eight bench runs of two decks each, the cores were also shared two to one, so the loop's 42-minute settling deck would take twice that. | Every deck with `bypass=1` (each deck against itself at equal load: DTC codes −42 % CPU, delays within 0.12 ps; DCO −15 %, edges within 0.8 ps over 168 cycles; divider −12 %; post-divider −20 %; DCC −3 %). The loop bench's decks at normal priority, every other bench's at nice 10, and deck time-outs of 90 min for them. DTC tables only to the taps the loop reaches (one DCO period over the tap, +3), the binary stages' taps beside them: the spur bench's taps deck 32 → 15 codes at tt, the loop's comparison table 28 → 12 taps and run beside the loop's runs. The spur and model benches read the detector window without its hysteresis probes (the same window). The corners' stand-in run without the output path (−31 %). |
| With the stand-in settling run cut, the corners' second transistor open-loop run at ss_cold stopped: "no three feedback edges after 145 ns with divider periods within 5 ps (spreads 5.8 ps)" (loop development run of b893bc5). | At the trimmed codes (33/70) the whole transistor deck's divider periods past 145 ns scatter by ±3 ps about a settled mean (19689.9, 19692.9, 19687.1, 19692.7 ps); the 5 ps bound sat inside that scatter. | 8 ps for the corners' transistor open-loop runs (the bank drains' settling it guards is kept out by the 145 ns start); 5 ps stays for tt and the stand-in. Next run: locked, right count and sign. |
| The same bench on the same commit read model agreement 3.5 % at ss_cold in one run and 14.3 % in another, and the spur bench's tt worst spur −41.4 and −41.8 dBc (tap delays 0.01–0.03 ps apart). | Magic writes the extracted coupling capacitors in another order on each run; the matrix order moves the simulations at 1e-4 ps, and the bang-bang loop's trajectory, a chain of one-bit decisions, follows. | `layout/extract.py` writes one netlist whatever Magic's order: capacitors with sorted nodes, sorted, devices sorted and renumbered (a test feeds both orders). |
| The spur bench at ss_cold stopped: "24.99 MHz is within the window's main lobe of f_ref/2" (CI run of e058ba3). | The tap channel's fraction, the fitted tap over the DCO period, put its 4th line 10 kHz from 25 MHz, where the record's window can't read a level; the fit over the reached taps had moved it there. | The fraction moves by the fewest modulator LSBs (1.2 fs of residue each) that keep its 64 lines clear of the lobes at DC and f_ref/2. |
| In the clean-clone CI run of e058ba3 the code-step and divided-ratio benches started only after the loop, about 86 minutes in, and were still running when the run was stopped at 101 minutes (its pending list no longer matched: model agreement and the spur under mismatch met). | `signoff run` starts the runs in the order of the rows, the locked rows first (`dco`, `divider`, `dtc`, `postdiv`, the 63 `dcc` runs, `power`, `loop`, `model`, `spur`), then the own rows' benches; the `[[bench]]` order does not set it. | The code-step sweep runs in the `dtc` bench and the divided-ratio cases in the `dcc` bench's run without an input duty, so both start with the locked rows' first runs; their rows read `dtc.*` and `dcc.*`. |
| The clean-clone CI run of 1497f5f took 121.6 minutes, past CI's 120 (SIGNOFF OPEN, every failure pending); the run of 151f0fa had taken 113.7 and the last landed check 110.4. | The same unchanged decks cost 4-16 % more CPU-s that day (`dcc` 8954 against 7949 s, `dtc` 5735 against 5170); the sign-off is ~800 ngspice CPU-minutes, about 100 minutes of eight cores, so any slowdown of the machine lands on CI's time. | Not made yet: the sign-off's CPU needs cutting by about a third (a behavioural divider in the corners' stand-in runs, which the row allows; the corners' second open-loop run; the model bench's DCO grids), before the noise decks, the flow or the circuit faults can join CI. |
| Development runs of the spur bench in the work tree read the spur under mismatch met at μ_w = 4 (sample 4 −40.8 dBc) where the clean-clone CI run of 151f0fa read −32.1 dBc on the same commit's circuits. | The work tree's extraction was stale: built before the extraction's canonical order and older than its GDS; `signoff sim` takes `build/layout/` as it finds it. The noiseless loop's spur follows the coupling capacitors' order (a chain of one-bit decisions), here by 8.7 dB. | The extraction rebuilt (`make layout`; the same file as the CI run's, byte for byte) before any comparison; the μ_w choice above was made on the CI run's own tables. |

## Noise estimates and the flow

| symptom | cause | fix |
|---|---|---|
| The noise bench's loop run at ff_hot reached cal_error at cycle ~21 000 and left the window (development run of c40db4f). | The run used the spur bench's stage-weight LMS (μ_w = 4) on the model bench's 14-code DTC table, which holds none of the taps between its codes: the weights learned an interpolated line. | The noise bench runs the gain LMS as the model bench does (μ_g = 6, weights' LMS off); the three corners' loop figures were rerun on their runs' records ([noise note](notes/noise.md)). |
| The flow's first run (make flow, build/flow-try) stopped in detailed route after 46 minutes with 4 418 violations after three passes; setup repair at the clock tree had run 15 minutes to −35 ns. | The DTC map's path (two multipliers in series, five compare-subtract stages) needs 55 ns at the slow corner against 20; the 16 617 cells (three map copies of ~3 100, the LMS 4 300) route slowly on two cores. | SETUP_SLACK_MARGIN = −40 bounds the repair until the map meets the period; the path needs a register (the DTC code a cycle later in the model, RTL and co-simulation), not built ([flow note](notes/flow.md)). |

| Loop bandwidth, attempt 1 of 3 (tracking gains a quarter of acquisition's): 6.77 / 7.38 / 6.09 MHz in the noisy model against the row's 1–5 MHz (`make noise` runs). | A bang-bang loop's bandwidth grows as its proportional step over the detector's jitter: β_trk = 4–5 fine LSBs (4.3–5.0 ps at the feedback edge) against ~1 ps of random jitter and the DTC's residue. | Attempt 2: β_trk for the step nearest 2 ps, at least one fine LSB (2 at tt and ff_hot, 1 at ss_cold; the register's reset 2), α_trk = 16·β_trk (loop.design()). The noisy model at tt (model bench's noise part, development run of 3be2c25, model-only trial on its record) read 1.50 / 2.98 / 4.59 / 7.22 MHz and jitter 4.04 / 3.04 / 3.35 / 3.99 ps for β_trk = 1 / 2 / 3 / 4: two LSBs sit inside the row with the least jitter; at ss_cold (K_T 88 fs, 2.9 ps for two LSBs) the model part on a development record read 5.08 MHz at two and 2.80 at one, hence a step rule rather than a count. On CI's recorded tables (run of 1497f5f, model offline) the spurs fell: worst −41.1 dBc at ss_cold (was −40.4), mismatch samples −39.6 to −47.5 (was −37.8 to −46.1); hop 9.56 / 6.58 / 14.0 µs, cold start within 0.3 µs of before. The corners' bandwidths are the model bench's in CI. |
| With β_trk = 1 (a trial) the model bench's linear check read its sampled bandwidth at 12.5 MHz (tt, offline on CI's record). | The bang-bang limit cycle's line at f_ref/2 (and N = 16.25's at f_ref/4) lifted the smoothed \|H\| over −3 dB in the last bins, and the bandwidth is where \|H\| last falls through −3 dB. | The check reads \|H\| below f_ref/5 only (the row's bandwidth lies under a tenth of f_ref). At β_trk = 2 the linear form then reads +2 / −9 / −6 % of the sampled run (1.77 / 2.23 / 1.75 against 1.74 / 2.45 / 1.86 MHz); at β_trk = 1 it read 16–31 % low. |
| The model bench with its noise part stopped at ss_cold: "kicks on n3 not linear: doubled charge gives 1.40 x the sensitivity" (development run of the merged head). | The linearity check read pairs of kicks at one nominal phase inside one run; their sensitivities differ by up to 40 % where it is steep, and the first kicks fell inside the bank drains' recovery (40 ns, before the DCO bench's 65 ns). | Kicks from `dco.START`; the 8 fC kicks in a run of their own at the same times, compared kick by kick, as the noise bench by hand did (doc/notes/noise.md). |
| In the clean-clone CI run of eb60ab3 the tt loop locked but `model_agreement` had no figure: "3 BBPD decisions of the run fall on the wrong side of any one zero" (2 allowed). | The comparison reads the BBPD's decisions off the fine code's move at each update; at the update where the gear changes to tracking (cycle 73, lock flag rising) the code fell 69 → 53 with an early decision (51 + 18 → 51 + 2) and read as late, 17.8 ps from the zero; the other two lay within 1.1 ps of it. | `agreement.loop_decisions` takes the proportional step in force at each update (acquisition's until the lock flag, tracking's after): decision k is the sign of the move plus step(k−1)·e(k−1). That run's loop outputs replayed through it: 1 decision off the zero, tt 14.5 %; ss_cold and ff_hot unchanged (14.3 / 12.5 %). Test of the gear's update. |

## Restart of the divider and the dead-zone PFD

| symptom | cause | fix |
|---|---|---|
| The analog top had no input for the band search's `restart`: the cold start could not work on silicon (an open item). | The MMD and the DZD had no restart pin; only the model restarted them. | A ckref flop and hold = restart · ~(restart at the last ckref rise) in each block; the divider held in its state at a ckdiv rise, the PFD's flops cleared (notes: mmd.md and detector.md, Restart). Restart deck: 0 errors of 4 restarts at tt, ss_cold and ff_hot. |
| The first held state tried by hand left the first output edge's count dependent on N. | The 2/3 chain's count from a forced state depends on the state of every cell; only one of the 64 states with cell 1 stopped (q1 = m1 = 0) gives a fixed count. | A cycle-level model of the chain over all 64 states and N = 8–31 chose q2 = 1, m2 = m3 = m4 = 1, q3 = q4 = 0: first ckdiv rise at counted edge p + 1 for every N; forced without touching ckv. |
| The model's restart counted p DCO periods from the reference edge itself, which no circuit can: ckv is free-running and the release is asynchronous to it. | The model's restart was written before the circuit. | `Plant` counts from the first DCO edge later than `Blocks.restart_delay` (0.44 ns, the restart deck at tt stepped 30 ps) after the reference edge, ckdiv p periods later, retime one edge on (tests/test_model_restart.py). |
| With that model, tests/test_model_cold_start.py's 35 ps-tap case locks at cycle 2820, 385 cycles after the lock time-out, which raises the error before g reaches its clamp (cycle 5423); the test expected lock within the time-out. | The search's last restart now leaves the feedback up to a DCO period later: acquisition takes another path in this borderline case (the 30 ps case and the logic bench's cases, run in the model, are unchanged in outcome). | None in the restart's own change: the test stood as a listed miss (strict xfail); the error is still raised, by the time-out. With the DTC map's two stages beside it the 35 ps case no longer locks at all (the aid's late jump, below) and the clamp case moved to 37 ps taps, where this model locks at cycle 618 and clamps g at 3221: it passes, and the xfail is gone. |
| The first divider bench run with the restart deck (`signoff sim divider`, ff_hot) stopped after 13.5 min: "unknown subckt: xrefbuf". | The bench's cell list in signoff/sulvo.toml held only dco, mmd, retime and dtc; the deck had been tried on a scratch configuration that listed its own five cells. | refbuf, bbpd and dzd added to the divider bench's cells. |
| With restart low, bench `detector` at tt moved against the tree before: BBPD zero −6.07 → −5.39 ps, τ_dz 380.6 → 386.5 ps, window centre −1.1 → +2.4 ps. | The restart flop's four clock gates (3.36 µm) on ckref slowed refbuf's edge by 3 ps, which moves the BBPD zero; the window's move has another path: a trial with the flop's clock tied low gave the old window, the buffered flop below did not. | Each block's flop clocked through two minimum inverters (1.26 µm on ckref): BBPD zero −6.11 ps; τ_dz 386.4 ps, centre +1.8 ps, cause not found (detector note). |
| The fault patch tests/faults/mmd_pbit_order.patch no longer applied. | Its context held the MMD's old port line. | Rewritten against the new file (the same slip: p0..p3 reversed into the code drivers); `git apply --check` on a copy passes. |

## Logic timing and the DTC map's stages

| symptom | cause | fix |
|---|---|---|
| Logic slack at the slow corner, attempt 1 of 3: −44.9 ns at ss_100C_1v60 (global route, run build/flow-try of the RTL of 78ceb39); the fast corner +0.19 ns. | The DTC map ran in the cycle that registers the modulator's step: acc add → acc·gain_taps·fine_per_tap (two multipliers in series) → five compare-subtract stages, 55 ns at ss, three copies (one per candidate aid jump, 3 100 cells each). A quick synthesis of the map alone on ss_100C_1v60 (Yosys, abc on the Liberty, no buffering) read the 20×28 multiplier alone at 12.4 ns and the five serial stages at 27–37 ns: no single cycle holds the map at ss. | Attempt 2: the map in two register stages on the registered residue (gain × ratio and the weights held at edge j; delay and the 31 codes' weight sums at j+1; dc/df at j+2, the sequential search's code from 31 parallel compares), p and the residue's top bits waiting beside it: one map where three were. Costs: the aid's jump and a written phase step reach the feedback two edges later (HOLDOFF 2 → 4), three feedback edges after reset count the preset modulus (see below). The flow's figures are in the flow note. |
| Logic slack at the slow corner, attempt 2 of 3: −0.055 ns setup at ss_100C_1v60 at global route (second run, estimated parasitics); detailed route read as unconverged (7 213 violations at 80 % of its second pass). | The setup repair worked the worst 5 % of failing endpoints: one of 22 at the clock tree, where it stopped at −0.29 ns. The router was not failing: it was stopped in passes 0–2, which cut little. | Attempt 3: repair on every failing endpoint with the last-gasp pass (+0.11 ns at the clock tree). Third run: routed to 0 violations in 8 passes, sign-off STA on the extracted SPEF +0.115 / +2.698 ns setup, +0.613 / +0.191 ns hold at slow / fast ([flow note](notes/flow.md)). |
| With the map's two stages the model's settling from the loop bench's start (1.5 τ_dz late of the window, tt-like blocks) took 9 cycles and one aid action; from 1.5 τ_dz early it did not lock in 80 cycles (3 aid actions) against 2–3 cycles before. | After reset the two codes in flight and the modulus beside them are the presets': feedback edges 1–3 count N = 16 where 16.25 is asked, T/4 (0.31 ns) early each, and the bang-bang and aid acted on those edges before any code of theirs arrived, then on top of the late jump. | The logic holds its first two comparisons after reset (no bang-bang, aid or LMS step, dz_out not counted), and the loop bench places the reference so that the start error falls on the first edge the logic reads (`place_reference`: the held periods' drift); the corners' transistor run leaves the held edges out of its correction figures and runs 18 cycles (16 read). Model, same blocks: locked from ±1.5 τ_dz in 6–7 cycles with one aid action. |
| With the DTC map's two stages the model bench at tt read `loop_bandwidth` 7.16 MHz (row 1–5; development run of the merged tree), 2.62 MHz in the CI run of eb60ab3 with the same tracking step (2 fine LSBs). | On the same record the noisy loop's phase error at the detector is 5.4 ps rms against 8.8 ps with the old logic (model part rerun on that run's simulations with either logic): a cleaner error raises the bang-bang detector's linear gain, and the bandwidth with it (2.7 MHz with the old logic on the same record). | Tracking step nearest 1 ps (`TRK_STEP`), one fine LSB at every corner (the gain trial on that record: 1 LSB 2.89 MHz and 3.06 ps of jitter, 2 LSBs 7.16 MHz, 3 LSBs 8.38 MHz); registers reset to 16 / 1. ss_cold had one LSB already. |
| Model tests that showed a design choice failed after the map's two stages: the gain sweep's half-jump case passed with the half jump too; the integer hop without the carry relocked at 0.6 % / 250 ps; the short-DTC clamp case (35 ps taps) no longer locked before the clamp; the hysteresis case's run ended before the aid re-entered the window; the stage-weight logic case read 10.3 ps at the end (row 10 ps); the high-passed gain LMS stood 3.8 dB under sign-sign at the design's tracking gains (6 asked). | The aid's jump, four edges late, paces the aid at one action in five cycles (was three): slower acquisition, other hunting cases; the LMS decisions lag the residue by two more cycles. | Each demonstration moved to a case that shows it on the new loop, said in the test (half jump: 0.8 % / 350 ps from −3 τ; carry: 12 → 17 at 0.4 % / 350 ps, the aid hunting with fine at 0; clamp: 37 ps taps; hysteresis: 1000 cycles). The stage-weight case runs at the spur bench's μ_w = 5, which its comment named and which had moved from 4 (6.9 ps; the end-of-run figure moves 4–10 ps with the stopping cycle). Sign-sign against high-pass: 0.23 % against 0.03 % of gain error at the quarter step (11.6 dB lower), 0.09 % against 0.01 % at the design's (3.8 dB lower, asserted at 3). The gain sweep (`make model-sweep`, 900 cases): 852 lock and hold with λ·T = τ_dz (894 before); the misses are coarse steps of 0.8–1 % with τ_dz 250–350 ps. |
| The model bench's linear check read −36.4 % at ss_cold and −20.7 % at ff_hot in the CI run of 28b2bd3, past the 20 % it prints, and nothing failed: the miss was only printed. | The tracking step went to one fine LSB (β_trk 1) for the bandwidth row under the map's stages; at that step the describing-function gain from the run's error reads the sampled loop low (the β_trk = 1 trial above read 16–31 % low). The check had no row. | Own row `model_linear_check` (within ±20 % at every corner), on the pending list with its figures. Attempt 1, the detector's gain (replayed on that run's blocks, `model.linear_check` with other gains): the Bussgang least-squares gain +4.9 / −35.7 / −16.4 %, the small-signal gain 2·p(0) from a kernel density of the error (0.5–2 ps) +23…28 / −38…39 / −38…39 %: not the cause. The sampled loop at ss_cold answers twice as wide as at tt (2.50 against 1.17 MHz) with like K_bpd (81 against 75 /ns) and K_T (88 against 68 fs): a path the linear form leaves out (the LMS on the DTC gain, or the DTC's 5.6 ps separable error at ss_cold) is next to examine. Attempt 2, the linear form's structure (same replay): one or two more cycles of loop delay +13.9 / −26.4 / −13.3 and +25.7 / −15.2 / −4.9 %, a describing function per modulator phase (4–16 phases; mean and spread of the error in each) +28.8 / −37.4 / −40.6 %, integer N −33 / −25 / −24 %: no single change closes every corner. Stimulus seeds 2 and 3 read +9.4 / +16.0 % at tt, −32.5 / −34.3 % at ss_cold, −21.8 / −16.3 % at ff_hot (2^18 cycles each): the gap is not the stimulus's noise; the sampled loop answers wider at ss_cold and moves −46 to −11 % with 20 ppm of seeded noise on the DCO table (model note, Run cost), which the linear form's single K_T does not hold. Next: K_T as the loop sees it over the codes it visits. |
| The linear check's gap, attempt 3 of 3: attempts 1 and 2 (above) left −36.4 % at ss_cold and −20.7 % at ff_hot, and +3.5 % at tt. | The fine code is the integral rounded to a whole LSB, and in tracking the integral (a 1/256-LSB register, α_trk 16) moves only 0.12–0.13 LSB RMS: the rounding acts as a second sign element, whose gain is the density at its boundaries: 0.12 at tt (integral at 159.17 LSB, a third of an LSB from a boundary), 2.54 at ss_cold (107.41) and 3.00 at ff_hot (103.54). So the tracking loop's integral gain is set by where the integral sits in its LSB, and the 20 ppm of seeded table noise of attempt 2 moved it. Beside that the DTC's residual moves each modulator phase's error mean by up to 18 ps against 5–7 ps RMS (tt: −6.4, −1.3, +17.7, +0.2 ps), so the error is a mixture, not one Gaussian. The plant matches the linear form: regressed on the codes, a fine step moved the feedback phase by 0.60 and 0.40 of n·K_T on the two edges after it at tt (update share 0.408), 0.61 and 0.39 at ss_cold, 0.02–0.04 ps RMS left. | The linear form takes the integral's rounding gain (`linear.quantizer_gain`: the Gaussian describing function of the integrator's samples, which `sampled.run` now records), the detector's gain per modulator phase (`linear.detector_gain_mixture`, grouped by the residue of the code written the update before) and K_T at the coarse code the loop holds (ff_hot 192, preset 191). Replayed on the blocks of the CI run of eccff25 (`model.linear_check`): −8.9 / −14.1 / −6.0 % (sampled 1.17 / 2.50 / 1.47 MHz, linear 1.07 / 2.15 / 1.38 MHz); stimulus seeds 2 and 3: −3.5 / −8.8 / −7.2 % and +1.7 / −11.3 / −1.3 %. Either part alone does not close it: the rounding gain with one Gaussian −31.3 / −13.0 / +21.0 %, the per-phase gain alone +29 / −37 / −41 % (attempt 2). The model bench at ss_cold (signoff sim, schematic with the DTC extracted, development run of bc96b49): −14.1 % (K_bpd 0.0798 /ps per phase, rounding gain 2.54; hop 7.84 µs, cold start 17.87 µs, bandwidth 2.53 MHz and jitter 3.54 ps as in the CI run of eccff25). The design is not changed: with the DCO's own noise (the noisy run of the bandwidth and jitter rows, replayed on the same run's noise record) the integral spreads 0.50–0.83 LSB RMS and the rounding's gain is 0.99–1.00 at every corner, so the rounding matters only with a stimulus as small as the check's. That run's printed linear estimate (`est_bandwidth_linear_mhz` 2.10 / 1.51 / 1.45 against 2.89 / 2.53 / 1.28 MHz) keeps the one Gaussian gain; the per-phase gain moves its K_bpd by +2 / +13 / −34 %; not examined further. |

## Logic recovery (the built specification's review, B5–B10)

| symptom | cause | fix |
|---|---|---|
| After the band search offered its first trial with start (B8: no cycle at coarse 0), the model's 37 ps short-DTC case locked at cycle 5015, after the lock time-out (2467), where it had locked at 710 and clamped at 3329; the logic bench's fractional hop settled in 29.06 µs where it took 25.18 (limit 30). | One cycle of another code at the start moves the DCO's phase at every later restart and the acquisition after it; both figures ride on that trajectory (the fractional hop spreads 25–29 µs over write cycles 1100–1300 in the model, before and after the change). | The 37 ps case stays as a listed miss (xfail, its reason in the test); its clamp path is shown over 12 000 cycles (time-out, late lock, clamp, a loss at each clamp, reacquisitions, no lock after). The fractional hop's margin is open: 0.94 µs under the row in that run. |

## One shipped state: the tracking step, the DTC calibration, the register reset

Trials on the noise record of a model bench run at each corner (`signoff sim signoff/sulvo.toml model --corner c`
on 1efee37, whose tt figures equal the clean-clone CI run of 22d60b8's: error 5.60 ps, jitter 3.06 ps, 2.89 MHz;
ss_cold 3.54 ps / 2.53 MHz, ff_hot 4.26 ps / 1.28 MHz), the noisy loop rerun with other registers
(`sulvo.noise.gain_trial`, `loop_run`); model view throughout.

| symptom | cause | fix |
|---|---|---|
| As shipped (μ_w 0) the worst spur read −31.2 dBc at tt (−33.5 ff_hot, −27.8 in a mismatch sample; row −35); with the weights learning (μ_w 5) the jitter read 5.74 ps and with them calibrated (μ_w 1) the loop was 7.67 MHz wide at tt, 10.30 at ss_cold (row 1–5): one fine LSB was the smallest proportional step, and every bench ran other registers than the reset's. | The filter's code was the integral rounded plus a whole-LSB step; the benches set the loop's registers from each corner's measurements (`design()`), not from the reset. | The fine code is the filter's u8.8 level (integral plus a step of `beta_trk` + `beta_trk_frac`/16 LSB, register 14[15:12]) through a first-order ΔΣ at the reference rate, which also removes the integral's rounding (`rtl/bb_filter.sv`, bit-true in `model/loop.py`). Chosen over a finer MIM LSB (a new bank and its layout) and a gear on the measured error (a second loop on the detector's statistics) as the one that changes only the logic. |
| Finer steps with the weights learning (tt, μ_w 3): 4/16 LSB read 22.8 ps of error, 21.9 ps of jitter, 0.36 MHz; 8/16 6.8 ps, 6.0 ps, 1.26 MHz; 12/16 3.4 ps, 2.86 ps, 2.67 MHz; one LSB 2.8 ps, 2.34 ps, 3.93 MHz. With μ_w 1: 8/16 1.54 MHz at 4.0 ps, 12/16 4.00 MHz at 2.22 ps; μ_w 5 at 4/16 left tracking. | A step under the DCO's own timing step a reference cycle (0.40 ps rms at tt) slews too slowly: the error grows and the detector's gain with it falls; a wider step calibrates the DTC better but widens the loop. | 12/16 LSB (0.83 / 1.07 / 0.73 ps at the feedback edge at tt / ss_cold / ff_hot), α_trk 12 (the step over 16, as before). |
| With the weights learning, the ff_hot noisy run left tracking at every step tried (μ_w 3). Run on: the gain register fell 76 % in 266 000 cycles, the weights w2 and w3 with it, the error at the detector falling (3.3 → 2.0 ps). | The gain and the weights share one scale: at N = 16.25 the four residues fix three delays and leave the gain and the weights free along one direction (B3 of the design review); on the 14-code table the error is lower along it, so the LMS follows it to the clamps. The low-pass pole of the gain LMS does not set it (lms_hp 1 and 3: −59 % and −92 %). A trial of the gain LMS on the fine code (the fine stage's slope alone) drifted on the noiseless tt run too (−8.8 % in 30 000 cycles against −1.7 % held with the residue). | One weight update in eight steps each weight toward 2^k taps of the ratio in use (`WEIGHT_LEAK`, `rtl/lms.sv`, bit-true): that sets the free direction; elsewhere the error's pull outweighs it. One in 64 and one in 16 still drifted (−49 % at ff_hot); one in 8 held (−1.5 %). |
| With the leak, the logic bench's cold starts (DTC gain preset 1.2× the corner's) read the gain register +4.2 / +2.6 / +6.1 % off after 1500 cycles (judge 2 %) at μ_g 6, μ_w 3. | The weights absorb a gain error faster than the gain LMS corrects it; the leak then hands it back to the gain slowly. | μ_g 7 and μ_w 2 (the gain's step over the weights'): −0.10 / +0.42 / +1.25 %; logic bench 0 failures in 9 cases. The noisy trials at these registers: 2.86 / 3.13 / 2.40 ps of jitter, 2.65 / 1.68 / 2.12 MHz. μ_g 8 (all cases within 1.2 %) read 4.3 ps of jitter at tt. |
| The spur bench's 4000 settling cycles were chosen at one LSB a weight step (μ_w 5). | At 1/8 LSB a step the weights need eight times the updates at N = 16 + 1/64, where each stage bit turns once in 64 cycles. | `spur.SETTLE_CYCLES` 32 768 (655 µs): the spur is read after the calibration has settled; the settling time is the logic's, stated beside the figure. |
| The loop bench reads the BBPD's decisions off the fine code's moves; with the ΔΣ a one-LSB tracking step no longer gives a move of its own sign (a model run at β_trk 1: "update 23: the fine code's move gives no decision"). | The code moves by the level's step plus the ΔΣ residue's second difference (−2 to +2 LSB). | `agreement.filter_decisions` replays bb_filter's arithmetic from the preset and takes the decision whose code matches (the gear tried either side of the lock flag); tested on the model's filter. The loop bench was not rerun on it. |
| Two model tests no longer showed their design point with the ΔΣ: the short-DTC clamp case (37 ps taps) locked at cycle 2747, after the lock time-out (2428); taps of 36–40 ps give no case that locks within it and then clamps. | The ΔΣ changes the trajectory of this borderline acquisition. | Left as a listed miss (strict xfail) with its figures. |
| In the shipped state the spur bench's worst channel is N = 16 + 1/64: −42.8 dBc at tt, −41.6 at ss_cold (`signoff sim … spur --samples 0`, development runs; row −35 met, the project's −45 not). | The weights' leak holds each weight a little toward 2^k taps; at the slowest fraction, each stage bit turning once in 64 cycles, the error's pull on a weight is weakest. Model on the tt run's table, k1 alone: leak 1 in 8 −42.8 dBc, 1 in 16 −45.8, no leak −50.9; μ_w 3 with 1 in 8 −45.0. | Left at one in eight: one in 16 let the ff_hot gain drift (above), and μ_w 3 failed the logic bench's cold starts. Next: the weights learned relative to the gain (one scale for both, so no leak is needed), or a leak that acts only along the free direction. |
| The noise part's 14-code table leaves three quarters of the detector error's power at ss_cold in the DTC's residual (9.75 ps rms, 8.44 deterministic). | Its taps between 0, 4, 8 … are interpolated; no stage weights represent them. | Model trial, the ss_cold record with the spur run's table of every tap: 3.59 ps (2.18 deterministic), jitter 2.49 ps, 3.03 MHz (tt: 3.87 ps, 2.92 ps, 2.66 MHz). The bench keeps its 14 codes (its DTC deck's CPU); a table of every tap the loop reaches is the next step for its noise part. |
| The fault `dtc_fine_bits` (fine bits 5 and 6 swapped) in the shipped state, on a patched copy of f7a978d (layout rebuilt, `signoff sim … spur --samples 0`): `dtc_gain_error` 0.62 / 0.079 / 1.21 % at tt / ss_cold / ff_hot (row 1 %), worst spur −37.9 / −45.8 / −23.6 dBc; before the shipped state the gain row read 2.52 % at ss_cold and failed at two corners. | The row reads N = 16.25 (k16), whose four residues the stage weights fit within a few thousand cycles, and the bench now settles 32 768 cycles: at ss_cold k4 and k8 read 1.70 and 3.09 % where k16 reads 0.08 %. | Still caught (ff_hot's gain row, 0.21 % past its limit; the spur rows fail at tt and ff_hot too), with less margin than before; not made weaker or stronger for it. |
| With the logic's recovery (the search from its first trial) and the shipped state together, the logic bench's `cold_start_ff_hot` read the gain register 4.0 % off after 1500 cycles (judge 2 %); in the model on the bench's parameter sets the gain moved in bursts, +17.7 % at cycle 900, +13.9 % at 1000, +4.0 % at 1500. | At μ_g 7 (set for the tracking jitter) the 20 % preset error is worked off slowly, in stretches of about 100 cycles between flat ones (no aid action after cycle 600); ff_hot's 16 taps a period make each LSB a smaller share. What sets the flat stretches was not traced. | The gain LMS steps twice as far (μ_g + 1) for its first 1024 cycles with the fraction on (`GAIN_GEAR`, `rtl/lms.sv`, bit-true): −0.38 / −0.22 / +0.48 % at 1500 cycles (tt / ss_cold / ff_hot, model), logic bench 0 failures. Two model tests of non-shipped paths became listed misses: the 37 ps short-DTC case raises the error at the time-out but neither locks nor clamps in 12 000 cycles, and the sign-sign gain LMS settles 1.86 % off at N = 16 + 1/64 (bound 0.4 %). The spur, noise and hop benches' records start after the gear (32 768 and 4000 settling cycles). |

Not run for the shipped state: the loop bench (its transistor runs and `model_agreement`; the wrapper ties the
settings above, and the fine code's ΔΣ changes the logic it runs, so its figures are those of the CI run before),
the flow (bb_filter's step now adds the ΔΣ's residue after the level's clamp, and lms compares five weights against
their references: the slow corner's +0.115 ns is not rechecked), `make model-sweep`, `make model-spur-floor`,
`make model-detector-costs` (studies on `design()`'s registers).

## Static p register and the shared restart cell

| symptom | cause | fix |
|---|---|---|
| The MMD's TSPC p register held its outputs dynamically for ~20 ns a reference period: at ff_hot a held-low output leaked to 0.68 V (nfet threshold ~0.4 V), at ss_cold a held-high one dipped to 0.93 V at ckdiv's rise (bench `divider`, loop-rate decks; mmd note). One wrong p bit is a phase step of a whole DCO period. | TSPC stores on floating nodes; at 50 MHz the output floats most of the period. | Five static master-slave flops (clocked-inverter master, transmission-gate slave, weak keepers), inverting so the code drivers stay: 72 MOSFETs against 45. `divider_rates` at each corner: 0 of 48, held levels at the rails (mmd note, Static register). |
| The first static register failed at ss_cold: `divider_rates` 51 errors, 41 of 48 periods checked, every register output stuck low (development run of that version at ss_cold). | Keepers w 0.42 l 1 both ways: at ss_cold the keeper nfet beat the write-high (two 0.84 pfets in series: 0.53 V; a 0.84 pfet through the gate: 0.62 V; DC decks of each fight, scratch). | Keeper nfets l = 2 (1.35 V at ss_cold): 0 of 48 at each corner, and with five mismatch samples at ss_cold. |
| With the static register, N = 16 at 500 MHz alternated 16 / 8 ckv periods at ff_hot (the unjudged pre-run, nominal), and one of five ff_hot mismatch samples miscounted 14 of 24 periods at 1000 MHz (20 / 21 counted as 12 / 13); the TSPC tree's pre-runs there read 16 (two samples). | Cell 4's flop A: while q3 is high (8 ns at 500 MHz) its stage-1 node c4A_a, cut from its pull-up, leaked to ~0.5 V and drained the floating stage-2 node. Its pull-down n1e is gated by pr4b, whose TSPC held-low leak (0.25–0.30 V) had been holding c4A_a down; the static pr4b is at 0 V. | A weak pfet (w 0.42, l 1) keeps each of cell 4's stage-2 nodes high while its output is low (+2 MOSFETs): pre-runs 16, 16, 16 and five ff_hot samples 0 of 48 (run rates_ff_hot_mc). |
| The restart hold generator was the same 23 MOSFETs written twice, in circuits/mmd.spice and circuits/dzd.spice. | Each block got its own copy when the restart was built. | One cell, circuits/restart_hold.spice, instanced in both, its hold driver sized for the divider's load (1.68/0.84). |
| Listed as a cell beside mmd, restart_hold came twice into `divider_rates`' netlist ("redefinition of .subckt restart_hold, ignored"); not listed at all, the `divider` bench stopped: "the schematic of mmd has no .subckt restart_hold". | The sign-off copies a listed child into each listed parent that instances it, and again where the bench lists it: twice in a bench with mmd and dzd (a scratch configuration printed 2 and 3 copies). | restart_hold is a cell of the library, dzd is given as `netlist` (its schematic file, included as it is), and only the benches that hold dzd without mmd (`detector`, `dtc`) list restart_hold: every bench gets it once (tests/test_cell_lists.py). |

## Corrector at ss_cold under mismatch: the post-divider's select latch

| symptom | cause | fix |
|---|---|---|
| `dcc` bench at ss_cold, 40 % input, 30 mismatch samples of another draw (`--seed 1`, samples 10001–10030, schematic): 3 runs give no duty, clk_out at half rate ("0 rising edges in the reference period ... (25 in 49 reference periods)"); the other 27 read 50.79–51.35 %, and the sign-off's 10 samples all pass. | Not the corrector's pulses: every node up to the post-divider's input toggles once a period, full swing. The post-divider's select latch came out of the supply ramp at s0 = 1 (÷2, a state that mismatch sets), and its write (two 1.5 µm pfets in series, then a p 1 / n 0.5 inverter into ~17 fF of keeper and TG gates) did not finish inside its window, which is one input high pulse wide: 0.4 ns with the 0.3 ns pulses that the corrector's preset gives at ss_cold and 40 % input. clk_out at ÷2 reads 53.7 %, and with `out`'s 100 kΩ weight the corrector balances it at vctl 0.849 V with `out` at 29 %, whose window still cannot write the latch: a state that holds itself. At tt and ff_hot, and at 60 % input, the windows are wide (inferred from the balance). The earlier half-rate runs at ss_cold (sample 1, Closed-loop bench above) fit the same state; they were not rerun. | Select latches written twice as fast: clocked inverters 3 / 1.5 µm, s0l / s1l inverters p 2 / n 1; the write now ends 0.2 ns after the window opens at ss_cold (nominal devices, open loop: written by 182 ps pulses, which left the old latch at ÷2; the old one was written from 262 ps). `make dcc-yield CORNER=C` shows the yield on 30 samples of seed 1 at each corner and input duty ([dcc note](notes/dcc.md)). |

## Model agreement after the shipped state's logic

| symptom | cause | fix |
|---|---|---|
| The loop bench's comparison gave no figure at any corner ("update 1: fine code 30 follows from neither decision"; ff_hot at update 0) on the merged logic (development runs `build/sim/loop-CORNER`, `signoff sim`). | The decision replay (bb_filter's arithmetic from the preset) began at `ref_edges[MAP_EDGES]`, but `ref_edges` start at edge 1, so the filter's first update, that of edge MAP_EDGES, is `ref_edges[MAP_EDGES - 1]`: the replay missed one step of the integral and the ΔΣ residue. The earlier reader took each update's move on its own, so the offset did not show. | The replay starts at the first update and the decisions from MAP_EDGES on are compared, as before; replayed on the three runs' saved waves before rerunning. |
| Rerun (development runs of d8547dc): `model_agreement` 22.2 % at tt (row 20 %), 3.5 % at ss_cold, 1.1 % at ff_hot. At tt the aid step agrees (1.3 %); the bang-bang step of the 0.5·τ_dz kick settles in 180 ns on transistors and 220 ns in the model, two reference cycles (one, 11.2 %, in the CI run of 82dc858). The kicked edge jumps 200 ps on transistors and 172 ps in the model (edge 19 → 20: +0.7 → +201.3 ps against −15.7 → +156.0 ps). | Not found (attempt 1 of 3). Read so far: the decisions are aligned (1 of 78 on the wrong side of the fitted zero, gap 0.8 ps), the wrapper's ties match the model's settings, the DTC table reaches 15 taps. What moved the transistor run: the fine code's ΔΣ (the logic), the static p register (ckdiv to p 177–266 ps against 74–109 ps at tt). Next: the kick's code step against the table's delay on those codes, and the divider's new load time in the model's fixed delay. | Pending with its figure. |
| Attempt 2, two more transistor runs at tt beside the CI run of 9a6af65 (22.2 %), each with the replay fixed: the shipped logic with the divider's earlier TSPC p register 12.1 % (met); the earlier logic (whole-LSB steps, no ΔΣ) with the static p register 52.6 % (the bang-bang step 380 ns on transistors, 180 ns in the model). | Not found (attempt 2 of 3). The static register does not move the retiming: ckdiv rises 286–290 ps after a ckv rise with it, 300–303 ps with the TSPC one, 930 ps before the sampling edge in both. In all three runs the transistor leaves the model by 40–50 ps for a few cycles that the model does not have (edges 35–39 after the kick with the earlier logic, 37–39 with the TSPC register, 14–19 before the kick in the CI run); where they fall inside the settling count the figure moves by one reference cycle (11 %) or ten. Next: those cycles' codes (coarse, fine, p, the DTC code) against the model's, the DCO's bank transient after a coarse step (B15) among the candidates. | Pending. |
| Attempt 3, on the tt run of the loop bench of 0ceff63 (development run `build/sim/loop-tt`, 22.2 %, the same figure as CI's; the comparison replayed offline on its saved waves). | Not a block the model lacks: the figure is set by the bang-bang loop's divergence. Put back on the transistor's error before each edge and driven by the run's own decisions, the model's plant predicts the next edge within 1.9 ps rms (6.0 ps worst) over the 78 compared edges, and its fine codes are the run's at every update. Left free, the model is 10.7 ps off the run at edge 12 (the sum of those few-ps misses), where the run's error lies 4 ps from the BBPD zero: that one decision differs, and the two loops' limit cycles run apart from there (the 40–50 ps "excursions" of attempt 2). The settling count then turns on whether one limit-cycle swing after the slew leaves the quarter-kick band: the BBPD zero moved by +0.5 / +1.0 / −1.0 ps gives 33.3 / 12.9 / 22.2 %, the first error moved by −1 ps 12.9 %; a plant fitted closer to the run (fine gain ×1.03 and the period change 0.25–0.75 ns later: one-step 1.48 ps rms) gives 111 %; the DCO at the presets from the mean of the settled open-loop periods (as the tracking comparison takes it) gives 22.2 % again (one-step 1.97 ps rms). | No model change kept: none that fits the run better lowers the figure. The loop bench prints the plant's one-step figures beside the comparison (`model_one_step_ps_rms`, `_max`; `agreement.one_step_misses`, tests). The row stays pending after three attempts with 22.2 % at tt, the figure of this design (12.1 % with the earlier TSPC p register, attempt 2). |

## Worst spur to −45 dBc in the shipped state: the stage weights' leak

Model throughout, the spur bench's own functions (`spur.channel_spurs`, its 32 768 + 16 384 cycles) on the DTC
tables of this branch's spur runs (`signoff sim … spur`: `build/sim/spur-ff_hot` and `build/sim/spur-ss_cold`
with `--samples 0`, `build/sim/spur-tt-samples` with `--samples 5`; schematic blocks, the DTC extracted), which
read the figures of the clean-clone CI run of 9a6af65 to 0.1 dB; the trials are development runs (script not
committed). Worst of the eight tables = tt, ss_cold, ff_hot and the five tt samples.

| symptom | cause | fix |
|---|---|---|
| In the shipped state the worst spur read −43.5 / −41.8 / −40.6 dBc and −44.8, −43.4, −43.0, −37.6, −41.8 dBc in the tt samples (project target −45), always at N = 16 + 1/64. | The weights' leak (one update in eight, each weight toward 2^k taps) held the stage that turns least often at 2^k taps against its mismatch. ff_hot, k1: stage 3 is 13.7 ps long of 8 taps and ended 12.7 ps short of that (224/16 LSB under the table's additive fit, 11 043; 10 804 is 8 taps), the others within 2.4 ps; stage 3 turns twice in 64 cycles there, so the error's pull on it is the weakest and the leak's, the same at every fraction, wins. Runs that remove each candidate, ff_hot k1 (−40.6): leak off −56.9; gain and weights held at the table's fit with the LMS off −59.0; the fine code without its ΔΣ (the level rounded) −41.3, with a second-order or a dithered ΔΣ −40.6 / −40.5 (the ΔΣ's idle tones are not it); the coarse taps on their fitted line −64.5; the fine codes on theirs −44.6. Sample 4 held a second cause: with the leak off it still read −42.8, and −47.6 with its fine codes on their line (a 4.4 ps bow at a 1.54 ps LSB); the gain LMS's low-pass at 2^−3 (lms_hp 3) with the leak off −45.4, and with the fine codes on their line −57.9. The tap-boundary channel's line (−48 … −50) is the gain LMS's step: −49.5 with the weights held at the fit, −55.2 with the gain held. | The leak acts on the scale the weights share with the gain: the stages in use (bit on in a judged code over the last 256 cycles) step together toward their 2^k taps' sum, a stage out of use toward its own reference, and one leak step in four (one update in 32) every stage toward its own (`rtl/lms.sv`, `logic_blocks.Lms`, bit-true); `lms_hp` resets to 3. Worst −50.0 / −48.2 / −47.4 dBc; samples −53.1, −48.4, −50.4, −45.9, −49.9 dBc (model on the runs' tables, below). |
| Weaker leaks toward each stage's 2^k taps (1 in 16, 32, 64): ff_hot −47.1 / −46.4 / −47.4, sample 4 −42.9 at 1 in 64; over 216 000 cycles at ff_hot k1 the 1-in-64 leak brought stage 3 back to 2^k taps (−50.7 dBc). No leak: sample 4 −42.8, and at N = 16.25 the shared scale is free (B3 of the design review). | The leak's bias shrinks with its share but does not go: it still pulls the mismatch, only slower. | Not taken. |
| A leak of all five weights together toward their sum (1 in 8, lms_hp 3): −48.0 over seven tables, but ss_cold's k16 gain error 2.4–3.0 % (row 1 %). | A stage that no code of the channel turns (ss_cold: stages 3 and 4 at N = 16.25) takes the sum's pin, and the scale of the stages in use is free again. | The stages out of use are pinned each on its own. |
| A leak only for the stages whose bit turned (1 in 8 or 16 updates) and every stage at 1 in 256, lms_hp 3: −44.9 / −45.5; over 400 000 cycles at ss_cold k16 the gain register drifted +18 / +33 % with w1 and w2 (+2 % as shipped). | The stages in use at N = 16.25 turn on about half the cycles: the scale's pin was halved, and the 1-in-256 one holds nothing. | Not taken. |
| The gain LMS's low-pass at 2^−4 (a 3-bit `lms_hp`) with the turned-stage leak: −48.6 over the eight tables, but the logic bench's stage-weight case (5000 cycles at 16 + 1/64 from 2^k presets) read a 12.2 ps code error (judge 10 ps); lms_hp 3 with the shipped leak −38.9 and 16.0 ps. | At the slowest fraction the slower low-pass leaves more of the residue's ramp in the regressor, and the gain takes longer to part from the weights. | lms_hp 3 with the leak of the stages in use: 6.9 ps (5.1 as shipped). |
| The leak of the stages in use alone (no pin each, e900311): −48.0 over the eight tables, but the model bench at ff_hot (`signoff sim signoff/sulvo.toml model --corner ff_hot --samples 0 -j 1 --out build/sim/model-ff_hot`) gave no jitter or bandwidth: "the loop left tracking or its window during the recorded cycles". | On the noise part's 14-code table (taps between its codes interpolated, which no weights represent) w1 fell to 3 and w0 rose by 1176/16 LSB over 50 000 cycles, their sum held: the sum pins the scale, not how the stages in use share it. | One leak step in four pins every stage on its own (1 in 32 updates): 2.32 ps, 2.25 MHz there (2.35 ps, 2.20 MHz as shipped); 1 in 64 read 2.99 ps, 1.75 MHz; 1 in 16 a worst spur of −42.3 dBc. |

The fix's figures. Spur bench's model part on the eight tables (worst dBc; the DTC gain error at N = 16.25; the
spur bench rerun on the change at ff_hot, `build/sim/spur-ff_hot-leak`, reads the same −47.4 dBc and 0.027 %):
tt −50.0, 0.007 %; ss_cold −48.2, 0.088 %; ff_hot −47.4, 0.027 %; samples 1–5 −53.1, −48.4, −50.4, −45.9,
−49.9 dBc, 0.005, 0.015, 0.035, 0.006, 0.009 %; the worst channel is 1/64 but at tt and sample 2 (the tap
boundary's). The linear-DTC floor reads −61.4 / −58.8 / −58.3 dBc (−63.5 / −61.6 / −59.3 as shipped). Over
400 000 cycles (noiseless) ss_cold k16 holds the gain register at +2.1 … +2.3 % (as shipped +2.1 %). The model
bench's model part at ff_hot rerun on its run's record (`python3 -m sulvo.noise --measured`, and its
hop, cold start and linear check from Python on the same blocks): jitter 2.32 ps, bandwidth 2.25 MHz, hop 19.9 µs,
cold start 14.17 µs, linear check −1.6 % (as shipped 2.35 ps, 2.20 MHz, 19.9, 14.17 µs, +3.8 %). `make
model-calibration CORNER=ff_hot CAL_SPUR=build/sim/spur-ff_hot/spec/spur/ff_hot`: cold start +0.031 % at 1500
cycles, at most 0.028 % after; noisy hold +0.005 %, at most 0.083 % (target 0.5 %). Logic bench (`signoff sim
signoff/sulvo.toml logic --corner tt`, Icarus, RTL against the model each cycle): 0 failures in 9 cases; hops
15.22 / 15.34 / 19.02 µs, the fractional hop 25.34 µs (29.4), the stage-weight case 6.88 ps (5.13); the cold
starts' gain register at 1500 cycles −0.20 / +0.20 / +0.92 % (−0.24 / −0.40 / +0.46; judge 2 %; model on the
bench's parameter sets). Cost in the logic: ten flops (the stages seen in this window and in the last), the
leak's counter 3 → 8 bits, two five-term sums of 16 bits and their compare.

Faults: `lms_sign` still fails the logic bench's cases ("DTC gain 40196 against 22287", `pytest
tests/test_logic_bench.py -k test_bench_on_the_rtl` on a patched copy); `dtc_fine_bits` was not rerun on
transistors, but with fine bits 5 and 6 swapped in the measured fine tables (model) the gain row reads 0.73 / 0.091 /
1.93 % at tt / ss_cold / ff_hot (the shipped leak, the same emulation: 0.63 / 0.098 / 2.95 %), past its 1 % at
ff_hot, and the worst spur −23.1 dBc there.

Not run on the change: the spur bench at tt and ss_cold and in the samples (their figures above are the bench's
model part on the tables those runs recorded), the model bench at tt and ss_cold (jitter at tt, the bandwidth at
ss_cold: in a proxy trial, ff_hot's noise record with the tt and ss_cold spur tables cut to the noise part's 14
codes, the loop stayed in tracking, jitter +0.08 / +0.04 ps and bandwidth +0.07 / −0.10 MHz against the shipped
leak), `make model-calibration` at tt and ss_cold, the flow (lms grows by the sums and ten flops), the loop bench
(its wrapper ties the LMS off).

## The loop at its tracking gains on transistors (the loop bench's tracking run, tt)

| symptom | cause | fix |
|---|---|---|
| The first tracking run (development run `build/sim/track-tt`, 7a52d83) drifted from −17 to −91 ps over its 32 cycles (residual 21.7 ps RMS about −59.3 ps, all inside the window, 0 aid actions); the bench gave no figure ("codes changed in only 14 of 33 reference cycles") and, read offline, the model had no BBPD zero ("the decisions never change"). | The fine trim (open-loop error over the DCO bench's K_T, 68.4 fs, the mean over the bank) stepped −12 LSB from the stand-in's lock at fine 60 and moved the transistor DCO by 815 ppm for the 646 asked: it started 169 ppm fast, 3.4 ps a cycle against the 0.83 ps tracking step, which the integral (12/256 LSB a cycle) takes ~50 cycles to absorb. At the tracking gains the fine code holds for cycles at a time, and the update delay asked for a change in half the cycles. | A second trim for the tracking run, stepped by the fine gain the first one met (+2 LSB: +60.8 ppm, 0.38 LSB past the proportional step; the corners keep one trim). The update delay from eight code changes (`MIN_CODE_CHANGES`). |
| The second run (`build/sim/track-tt2`) held −22 ps on transistors (2.94 ps RMS) but the model drifted 1.3 ps a cycle to −62 ps: `tracking_residual_agreement` +9.52 ps against its ±1 ps. | The model's DCO at the presets came from the open-loop run's last feedback period (1230.568 ps), 0.076 ps (62 ppm) short of the mean of its four settled periods (1230.644 ps): those periods scatter by about ±0.1 ps a DCO period past 145 ns. The acquisition runs' 20 ps steps hide such an error; the tracking integral does not. | The tracking comparison takes the mean of the settled open-loop periods (`preset_period(average=True)`): +0.25 ps (model 3.19 ps RMS about −24.52 ps) on that run's saved waves, offline, and +0.25 ps in the next bench run (`build/sim/loop-tt` of the merged main, the same transistor figures). The settling runs' comparisons keep the last period: with the mean, tt's reads 22.2 % again (model agreement, attempt 3). |
| The tracking chain is the longer of the bench's two chains at tt: 19.4 min wall against the settling chain's 15.8 (run `build/sim/track-tt2`), so the bench's wall grew by about 3.5 min. | The stand-in's straight-line fit is 1.38 ps off the DCO bench's grid at its worst code, and its lock at fine 60 lay 10 LSB off the transistor DCO's (fine 50): two trims and three transistor open-loop runs of 7.2 cycles (1.7–1.9 min each) follow an 80-cycle stand-in run (6.1 min). | The first trim comes from the settling chain's own open-loop run at the presets, by the gain of the fine bank's half that holds the preset code (82 fs a code at tt against K_T's 68.4), and the transistor runs hold every loop block with the output path as its measured load on ckv (a 9.2 fF MIM): tracking chain 18.2 CPU-min against 27.9, settling chain 13.8 against 23.3, at tt on one machine the same day (`build/sim/base-tt`, `build/sim/after-tt`; [loop note](notes/loop.md)). |
| With the DCO whose coarse step is half its fine range and the 1.5 LSB tracking step, the clean-clone CI run's tt tracking run gave no `tracking_residual_agreement`: three BBPD decisions off any one zero, where two are allowed (cycles 4, 16 and 28 decided late at −19.1 to −19.5 ps, the pooled zero at −17.8 ps; reproduced in development run `build/sim/loop-tt-a3`, tracking run alone). | The detectors' zero depends on the DTC code of the edge: the loop deck's step (T/50, 24.6 ps at the crossing, the same time points about every reference edge) smears ckfb's edge by an amount that depends on the code, 20–80 % rise 64.1–64.6 / 78.7–79.6 / 77.0–77.4 / 73.5–73.6 ps at the codes (2, 65) / (5, 57) / (8, 33) / (0, 0) of the four residues. Code (8, 33) flips at about −19.4 ps (late at −19.45, early at −19.43), (5, 57) between −18.9 and −17.8, while (2, 65) decided early up to −17.81 ps; the limit cycle brings (8, 33)'s error near its own zero every twelfth cycle. Not one ckfb threshold: the split measured at any ckfb crossing level from 30 to 85 % of vdd, or at the detector's inner node (ckfb inverted) against its reference, kept three or more off (the run with those nodes saved, its waves identical). | The comparison keeps the pooled zero for every DTC code whose decisions agree with it and gives a code with a decision on its wrong side its own: the split of its own decisions with the fewest off, nearest the pooled zero; the wrong ones count against their code's zero, at most 2 in all as before, and a code's zero more than 3 ps from the pooled one fails as a misread decision (`agreement.loop_bbpd_zeros`). The model's detector takes the same zeros (`Blocks.bbpd_code_zero`); the loop decks save the DTC code. Replayed on the run's waves: code (8, 33) at −19.35 ps, 1 off, `tracking_rms_difference_ps` −0.40 and `tracking_mean_difference_ps` +0.23 (the same as with the pooled zero alone); the whole tt bench run `build/sim/loop-tt-a3full` replayed likewise: its settling run's decisions agree with one zero, `model_error_pct` 11.84 % unchanged ([loop note](notes/loop.md)). A first cut that gave every code whose decisions flip the middle of its own gap put a settling-run code 98 ps from the pooled zero (a wide gap between far decisions) and stopped that comparison. |

## Lean logic (design review B17)

| symptom | cause | fix |
|---|---|---|
| The rescale on one adder over 25 cycles (the product two bits a cycle, a range check, 16 divide steps) moved the logic bench's hops: hop_ss_cold 15.34 → 28.02 µs, frac_hop_ff_hot 25.34 → 30.14 µs, past its 30 µs. | The new word and the rescaled gain came 7 cycles later; the hop's aid and hold run from that edge, and the settling moved with it. | The rescale keeps the divider's 18 steps: the product two bits a step on one adder, the division two quotient bits a step on two; bench figures back to 19.02 and 25.34 µs. |
| The carry-select adder of the rescale (two ripple upper halves, the lower half's carry selecting) came out of synthesis as one 27-cell ripple chain, 28 ns at ss. | Yosys's sharing pass merged the two upper halves behind the select into one adder with a muxed carry. | The flow's fast adder for that sum. |
| Ripple chains written as and-or carries (the weights' ±2^m) ran 1 ns a bit at ss (half-adder cells and or2 in series): the weights' path +0.02 ns. | The flow's full-adder extraction maps the chain onto ha_1/fa_1 cells, 0.4–1.06 ns a stage at ss_100C_1v60. | Ripple only where one adder of at most ~14 bits sits between registers; the weights' steps as increments of the bits above the step (+1.97 ns). |
| The 16-bit clamp test `x < 1` cost 285 cells in the LMS. | A compare with a constant becomes a full adder's carry chain (Kogge-Stone) in the flow's recipe. | Written as `x == 0`; the bang-bang carry tests and the map's df and over limits as bit tests. |
| Verilator stopped on a circular combinational signal in the two-level search. | The decisions chained through bits of one vector (dc[1] from dc[2]). | One signal a decision. |
| The register block, reset asynchronously, kept unknown values in its bench. | The bench holds rst_n low from time zero: no falling edge. | The bank's clock gates are enabled in reset, so a held reset also loads at the first edge. |
| The cocotb logic bench read unknown dc/df after its four reset edges once the ratio and the word in use were clock-gated. | Its clock starts high at time zero: the first edge found the gate's latch unknown, so those registers loaded an edge late and the map's stages filled a cycle after the presets' check. | The ratio and the word in use on the free clock, as before; only registers read after a load of their own (the rescale's) are gated in the loop logic. |
| The loop logic's constant resets made asynchronous (the loop's reset from a flop) saved no cell (10 703 → 10 730) and its synthesis netlist missed ss by 3.5 ns. | yosys mapped the reset gates into the flops' next-state logic anyway; the reset net, now on hundreds of reset pins unbuffered, slowed the presets' paths. | Not kept: only the register block resets asynchronously. |
| A carry-save form of the map's search (no sums of weights) saved 80 cells, and its SAT proof did not finish in 10 minutes where the two-level form's took 12 s. | The proof of carry-save against sums is far harder for SAT. | Not kept. |
| The lean logic drew 5.56 and 4.71 mW in tracking on the routed flow (sixth and seventh runs, 470f672 and 79fdb11), 4.87 mW by the placement's estimate on the clock tree's database at 4a67b7e: past `logic_power`'s 4 mW. | 515 registers clocked every cycle; the clock tree alone 1.75 mW (272 buffers); the map's two copies of the weights were 160 of those registers and moved every cycle with them. | The search reads the LMS's weights in use (model changed with it): 4.20 mW, 10 377 cells. |
| After that, 377 registers still clocked every cycle, some idle in tracking. | The lock detector's counters, the filter's quiet count, the sequencer's state, the aid's hold-off and the word in use saturate or hold while locked. | Clock gates on each, enabled where the next value can differ: 3.90 mW, 10 343 cells. |
| Gating the ratio as well read unknown codes in the logic bench after its four reset edges (the trap of the first attempt). | Its clock starts high at time zero: a gated register misses that edge, and the map's stages fill one edge late. | The ratio stays on the free clock. |
| The flow's Brent-Kung and Han-Carlson adders (9 322 and 9 308 cells) missed ss by 1.24 and 0.25 ns on the synthesis netlist. | The gain's one-cycle path: the residue's high-pass subtraction and the mu_g + gear adder ahead of its shifter, then the 27-bit adder and the clamp. | The high-pass as a register, the shifter by mu_g then a halving: Han-Carlson at +1.28 ns, 9 375 cells, 3.79 mW. |
| The clock tree kept 238 buffers for some 310 registers on the free clock. | Dummy loads at the leaves and delay buffers balancing the gated clocks' latency. | Clock tree without either (flow configuration): 154 buffers, 3.60 mW by the placement's estimate, +0.044 ns at ss after the clock tree's repair; the routed figure is the flow bench's. |
| Gates on the LMS's stages in use and the settle count (12 registers idle most cycles) raised the estimate 3.60 → 3.72 mW and the cells by 110. | Two more gated branches: the clock tree took 170 buffers for 154 and hold repair 149 for 124; the 12 clock pins saved some 60 µW. | Not kept: a gate pays only for a group of registers much larger than its branch's buffers. |


## The flow in CI (flow bench)

| symptom | cause | fix |
|---|---|---|
| The flow bench took 50.5 min wall and 240 CPU-min on eight threads (fifth run), too long for CI. | 18 021 cells; detailed route 200 CPU-min, half of it post-route antenna rounds: global route's repair found 0 violations on its estimated routes, the routed nets then needed 17 and 3 diodes, each round a full incremental detailed route with its own pin access. | The lean logic (its own notes); global route with a 40 % antenna margin and met1/met2 capacities reduced; no routability-driven placement; the bench on four threads: 57.4 CPU-min at 11 244 cells in the sixth run, the seventh in the [flow note](notes/flow.md). |
| Detailed route reusing global route's pin access (`-no_pin_access`) stayed at 11 met1 violations for three passes and then widened its search (trial on the logic of ff0b91f). | Not proven: the 11 lay around nets that global route's timing repair buffered after its pin access, though every signal pin held a stored access point. | The router keeps its own pin access (5 CPU-min at 11 000 cells). |
| Global placement ran 12 routability rounds without reaching its target (142 s of its 148). | Its congestion estimate uses the met1/met2 capacities reduced for global route; global route then found no overflow (met1, met2 60 %). | Routability-driven placement off. |
| With 20 % antenna margin at global route the routed logic still needed 12 diodes and a second detailed route (10 of detailed route's 43 CPU-min, sixth run). | The detailed routes run longer than the global ones. | 40 % margin. |
| A 20 % margin in the post-route antenna rounds (eighth run) put 41 diodes on 33 nets; the rerouted round cost 16.3 CPU-min. | The margin picks nets the routes left under their limits, and each diode is a placed cell that the incremental route must reach; the stock loop's round with 12 diodes cost 10 (sixth run), two rounds with 11 and 1 cost 19 (seventh). | Kept in the eighth run's configuration; the stock loop is the next trial. |
| The flow bench took 65.6 CPU-min on four threads (eighth run, 10 730 cells): 27 % of the fifth run's 240, about 53 % at the fifth run's machine speed (synthesis of the fifth run's RTL 49 CPU-s against 96), short of a fifth. | Detailed route is 53 of it: four full passes of 5.6–7.6 CPU-min and a pin access of 6 for the first route and again for the antenna round; global route's own pin access is 5 more. | Open: one pin access (the router taking global route's access points needs them refreshed after the repairs that move cells), the antenna round's cost, fewer cells. |
| logic_power 4.91 mW at tt in tracking (eighth run), over the 4 mW row. | Clock tree 1.72, flops 1.40, combinational 1.78 mW at 10 730 cells with 22 gated banks. | Open: the registers still on the free clock (the logic's side). |
| The final lean logic stopped in global route at 45 % utilisation (GRT-0116: the incremental route after its repair overflowed by 1–2 tracks around the register bank's gated clocks), where the full route had found no overflow; met1/met2 adjustments of 0.4/0.3, or 0.15 above met2, stopped the same way. | 9 400 cells with 22 gated-clock trees in a core sized by utilisation; the incremental route has less room than the full one. | `CORE_UTILIZATION` 40: 0 violations, one antenna round of 4 diodes with the stock post-route loop (cheaper than the 20 % margin rounds, 51.9 against 53.8 CPU-min), 3.69 mW (flow note, ninth and tenth runs). |
| The flow bench on the logic with the LMS's stage-use change did not finish in its 60 minutes in a clean-clone CI run (in detailed route), and took 58.9 min wall alone (`build/sim/flow-a3-first`, the loop and DCO benches beside it): detailed route 46.6 min, 151 CPU-min. | The first route converged as before (4 561 → 0 violations in ten passes, 24.5 min); its antenna check found 13 nets, the round's repair put 13 diodes and the route on stored access points left one net, which needed a diode more in each of the next two rounds. Each round that left an antenna violation was routed again with its own pin access (3.1–3.4 min of pin access each), which left the same violation. | A round whose route on stored access points leaves only antenna violations goes on to the next round's repair; a route that stops or leaves DRC entries is still routed again with pin access, and so are rounds that end with antenna violations on stored access points (`flow/detail_route_post.tcl`). 44.5 min wall, detailed route 32.9 min and 102 CPU-min, three rounds (13, 1, 1 diodes), every figure equal (`build/sim/flow-a3b`). |
| The flow bench stopped at its 60-minute time-out in a clean-clone CI run of 314bdaa (in detailed route; the five `logic_*` rows gave no figure), after 58.6 of its 60 minutes in the CI run of 8f73907. | The flow's work is some 130 CPU-min (detailed route 105–111: a pin access and four full passes of 13–14 CPU-min each, the antenna rounds ~31; global route 17, 14 of them its own pin access), whatever its thread count. On four threads at normal priority beside the loop bench's nine decks, also at normal priority, it got about 2.5 cores. | The flow on eight threads at normal priority, the loop's decks at nice 5, every other bench's at nice 10 (`sulvo/spice.py`): every figure and pass count equal (six threads nearly alone, `build/sim/flow-a4-6t`, 41.6 min). In the clean-clone CI run of 306c761 the flow took 45.3 of its 60 minutes, the loop's runs ended 80–88 min into the sign-off (time-out 115), the model's 72–74 (time-out 100), every figure as before; the sign-off's length did not move (7637 s). |

## Targets of this round not met

| symptom | cause | fix |
|---|---|---|
| Logic cells 9 580 routed against the 8 000 target (two attempts: 10 497 and 9 375 at synthesis; 17 671 before). | Fast adders at about six cells a bit where the slow corner needs them (ripple chains fit only up to ~14 bits at 1 ns a bit), ~480 buffers from the final mapping; the Brent-Kung prefix missed ss by 1.24 ns. | Open: narrower datapaths or fewer adders (the LMS's two adder pairs, the bang-bang filter's), not tried. |
| `logic_power` 3.69 mW against the 3 mW target (row 4 mW met; 9.46 → 4.91 → 3.69 mW over the round). | The 80 stage-weight flops step every update in tracking (0.25 mW); ~310 registers on the free clock at ~5 µW each; the combinational 1.75 mW. | Open: weights updated every other cycle changes the model and the spur figures; not tried. |
| The flow bench 51.9 CPU-min on 4 threads against a fifth of the fifth run's 240 (48; about 100 at the fifth run's machine speed, which the machine ran 1.95 times faster than). | Detailed route's first four passes cost 5–8 CPU-min each whatever their count, and each of three pin-access runs ~5. | Open: a smaller logic; the pin access reused (stalled at 11 met1 violations when tried). |
| Whole `.ci/run` 2885 s and 347.7 CPU-min (flow included) against two thirds of the last main's 2829 s and 329.5 (CI note). | The cuts found (tt loop −18 %, spur DTC decks, the corrector's settled stop, the fault on the drawn DTC's bench) are 5–20 % each where they apply; the flow adds 53.9 CPU-min; the model bench's and the DCO bench's characterisation could not be cut without moving `model_linear_check` at ss_cold (−19.6 % against ±20 %) or the DCO's smallest carry step. | Open: one bench measuring what several share needs the locked figure names to allow it (the model's `hop_settle_us`, `cold_start_us`, `bandwidth_mhz`, `jitter_rms_ps` on the loop bench's DTC and window decks; model note). |
| Whole `.ci/run`, attempt 2, the loop bench (83.2 CPU-min in the CI run of e848b44; its share of the target ≤ 55): 80.3 by this attempt (tt's tracking stand-in runs −2.9 CPU-min side by side; the corners unchanged). | The stand-in's points are set by the T/50 cap and ~60 % of each is the drawn DTC (MMD ~23 %). At T/25 its runs took 23–33 % less CPU and locked at the same codes, but the DTC's delays moved with the step (limit cycle 16 → 25 ps RMS) and with them the settled phase that starts the transistor runs: at ss_cold model_agreement read 19.7 % against 3.6 (row 20 %; development runs `build/sim/base-ss_cold`, `after-ss_cold`). The transistor runs, which must stay as they are, cost 41 of the 83 and the characterisation decks 17. | Kept at tt only (`build/sim/track25-tt`): the tracking chain's stand-in at T/25, its rows met (`tracking_rms_difference_ps` −0.10 → +0.33 ps against ±1); the corners keep T/50. Open: a stand-in start independent of the stand-in's own limit cycle (then its DTC could be cheaper), or rows whose stand-in figures need fewer cycles ([loop note](notes/loop.md), the stand-in's time step). |
| Model bench 53.8 CPU-min in the CI run of e848b44 against ≤ 35 (last attempt of the round): about −3.3 (the linearity run, about 50 CPU-s a corner; the hold sweeps, 5–30). | About 60 % of its CPU is the DCO table, DTC codes, window and retime decks, which the hop, cold start and `model_linear_check` read; the check reads −19.58 % at ss_cold against ±20 % and moves by tens of percent with 20 ppm of noise on the table, so any change of those decks' results risks the row. The noise part's kick runs need their 6 ps step, twenty kicks and warm start (each tried: the ISF moved). | The linearity run on the first ten kicks and the hold sweeps to 0.65 of vdd, every other figure bit for bit at tt and ss_cold (model note, second round). Open: a linear check that holds to its table's accuracy, then the table's start-up and waits; the MMD load is 23 % of a DCO deck's CPU. |
| Spur bench 44.2 CPU-min against ≤ 30 (last attempt): about −1.7 (the reach deck). | Its DTC, window and fine-gain decks are measurements at their resolution, and the noiseless model's worst spur moves 1–8 dB with sub-ps changes of them; each of eight runs needs its own decks (no bench reads another's). | The tap reach from the fine deck (the same reach at every corner and sample of that run; figures bit for bit at tt). Open: the window's fine pass (73 comparisons, 1 ps fill around the BBPD) and the DTC decks, whose cuts move the spurs. |
| Divider bench 19.4 CPU-min (not a target of its own): about −4.7 (−24 %) at the CI run's load. | Each stepped deck and the retime-into-DTC deck simulated the DCO's 120 ns start-up again. | Those decks from the pre-run's last point: −28 / −30 % on the stepped decks side by side at tt (time points −21 to −35 % over the corners), the DTC deck's time points −55 to −59 %; counts equal, the timing figures within 4 ps (the lag into the DTC −0.71 ps at ss_cold, within its edge-to-edge scatter), the power within 0.03 % (divider note). |
| The `dcc` bench 35.0 ngspice CPU-min over its 63 runs in the e848b44 CI against the round's 20; after the cut about 26.6 (estimated: the per-case CPU ratios of same-time runs of the tree before at tt, ss_cold and ff_hot applied to the CI run's cases). | Every deck costs ~0.06 CPU-s a simulated ns, set by the edges (a 40 ps max step cost the same and tripled `duty_ripple_pct`). The loop runs' tail has a time constant of 45 ns (tt 40 %) to 120 ns (ff_hot 40 %), so the settled test takes 180–300 ns from the preset, and from any start known before the run ~100–270 ns (the samples' spread); the ratio cases, 54 % of the bench, ran 0.9 µs at each ratio for the 1500 periods of `dcc_divided_ratio_checked`. | Kept: the loop runs start from a known-good charge (the nominal settled vctl on the integrator, the OTA's d1 at −0.5 V, which alone took 35 mV off the start), except ss_cold 40 %, where the power-up fault was found: tt samples 322.6 → 193.3 CPU-s, each duty within 0.072 % of its 300 ns value from the same start, ff_hot 40 % now settled (samples 1–10 49.74–50.20 %, where the preset's runs read 49.11–49.54 % at 300 ns); the row over 60 runs 49.74–51.09 %. The ratio cases start from their settled charge too (vref and filt raised as well) and run 1.27 µs at /2, 0.4 µs at /4 and /8: 1259 → 1024 CPU-s over the three corners, 1529–1530 periods (1534 before), ff_hot's settling gone from `vctl_excursion_mv` (37.5 → 2.7 mV) and `dcc_out_duty_min_pct` (46.21 → 49.05 %). Tried and dropped: the loop runs with vref and filt raised (no cheaper; one run ended 0.17 % off). Open: the rest needs the ratio row's count or the settled tolerance, which stay ([dcc note](notes/dcc.md), "Runs from a known-good charge"). |
| Logic cells, attempt 3 of 3: 9 506 routed (flow bench, eleventh run, build/sim/flow-run1) against the 8 000 target (9 580 in the CI run of e848b44). | Synthesis gives 9 375 (by module: lms 4 006, dtc_search 1 255, dtc_map 1 254, bb_filter 1 061, regs 840, dsm 627); the flow adds some 630 (119 port, ~250 repair, ~155 clock and 130 hold buffers, the hold ones on the bank's pwdata pins). The adders sit where the slow corner needs them: the search is the critical path (+1.28 ns at ss on the synthesis netlist), the leak's sum of the stages in use is 380 cells, the filter's residue after its select saved 145 cells and missed ss by 1.23 ns; abc's area script gave 11 268; a change moves abc's count by ±50 (RTL note, Lean logic, attempt 3). | Outputs unbuffered (72 fewer) and the new clock tree (25 fewer): 9 506. Not met; no bit-true cut of the adders found that keeps ss. |
| `logic_power`, attempt 3 of 3 on the 3 mW target: 3.183 mW in tracking (eleventh run; row 4 mW met), 3.686 before. | The clock tree was 0.93 mW in 152 buffers, all clkbuf_16 (the stock CTS takes its largest buffer for root and sinks, clusters of 30 within 50 µm); left: the flops 0.92 mW (some 320 on the free clock at ~2 µW of clock pin each, the weights' 80 stepping every update), the logic 1.76 mW (the weights' step bit through the search and the leak's sum). | Clock tree on clkbuf_8 with clkbuf_4 sink buffers, clusters of 60 within 150 µm (eleven trials, flow note): clock 1.009 → 0.504 mW. Tried, bit-true, not kept: the weights' bits from 5 up on five clock gates (de84fd4): 3.022 mW routed with the core at 38 % (fourteenth run), cells +112, the bench's CPU 65.5 min. Not met. |
| The flow bench's CPU, attempt 3: 45.8 CPU-min on 4 threads (eleventh run, the machine's load 4–9) against 48 (51.9–53.9 before). | The post-route antenna round recomputed every access point: 5.6 of its 8.2 CPU-min in CI; the first route's four full passes cost 5–7 each whatever their count. | The round's incremental route on the access points the first route stored (`-no_pin_access`, flow/detail_route_post.tcl), routed again with pin access where that stops, leaves DRC entries or an antenna violation: 5.5 CPU-min for 11 nets; fewer cells. Met in this one run (not repeated); the fourteenth run (another RTL, core 38 %) took 65.5, its round falling back once. |
| The logic with the weights' gated high bits stopped in global route at 40 % utilisation (thirteenth run, build/sim/flow-run3-grt-stop): GRT-0183, heap underflow in the 3-D maze route. | The timing repair's incremental route, on the register bank's gated clock `clknet_0_u_regs.g_word[1]`; the router's fault, met on this placement only. | The core at 38 % routed (fourteenth run); that RTL was not kept (row above), the configuration stays at 40 %. |
| Whole `.ci/run`, attempt 3, the DTC, DCO and divider_rates benches (dtc 17.2, dco 16.5, divider_rates 4.3 and its fault `mmd_pbit_order` 4.3 CPU-min in the CI run of e848b44): about −2.0 CPU-min by this attempt (−1.0 on the DTC step decks, −0.5 on divider_rates, −0.5 on its fault), against the target's 220 for the whole run. | Little of these decks is start-up: the DCO bench's 65 ns from power-up are its start-up figures' run and code 0's drain recovery from 0 V, its carry waits the re-bias its coarse steps read, its windows 4.5 periods for the frequency check, and its codes at 64 and above cannot take the coarser step without moving the smallest carry step; the DTC step decks start 5 ns before their first judged period and judge every period after it; the DTC code deck is the loop, model and spur benches' too (its drawn version alone tried below). divider_rates repeated its pulse pre-run in each stepped deck. | Kept: divider_rates' stepped decks from their pulse pre-run's last point (−11.6 / −10.2 CPU-s at tt / ss_cold side by side, −10 to −17 % time points; figures equal at the three corners but `register_held_low_max_v` ±0.1 µV; the fault still caught: 48 errors, 40 periods; divider note), and ckref in the DTC step decks rising with ckdiv's move instead of mid-idle (−21.8 / −23.9 / −15.2 CPU-s at tt / ss_cold / ff_hot side by side, −5 to −8 % time points; counts equal, `worst_delay_mismatch_ps` −0.44…+0.62 ps, `worst_fall_shift_ps` up to +2.16 ps, `margin_ns` −6.3 ps at ss_cold: 1.0186 against its 1.0; DTC note). Tried, not kept: the same ckref placement in the drawn DTC's code deck (−1.3 % points, CPU equal). Open: the DCO bench's fine deck from a code-0 warm state with its start-up figure in a short deck of its own (estimated ≲10 CPU-s a corner, not tried). |
| Whole `.ci/run` after its three attempts (the round's first cuts in the CI run of e848b44; the loop, model, spur, divider and corrector cuts; the DTC step and divider_rates cuts): 2668 s and 320.1 CPU-min, flow included (276.2 ngspice + 43.9 flow; clean-clone CI run of 23f4a72), against ≤ 1886 s and ≤ 220 (two thirds of 2829 s and 329.5 before the round). The flow bench there 43.9 CPU-min, 19.2 min wall on 4 threads: its own target (≤ 48) met. | What is left is measurement: the transistor loop runs (about 41 CPU-min), the stand-ins whose settled phase the corners' `model_agreement` follows, and the block decks whose tables `model_linear_check` (−19.6 % at ss_cold) and the spur figures read at sub-ps resolution; the load moves a bench by 10–30 % run to run, as much as most cuts. | Not met; the best figure is that run's. Next levers, not tried: figures measured once where several benches now measure the same block (needs the locked figure names moved: model note), a transistor-run start that does not follow the stand-in's limit cycle. |

## Each coarse step half the fine range (DCO bench row `dco_step_half_fine`)

Row `dco_step_half_fine` (own: each coarse step k to k+1 at fine 0 over the fine range at k, 0.45-0.55, the pair
farthest from one half, over the measured pairs whose band reaches into 500-1000 MHz). The cell before read 0.123 /
0.287 / 0.026 at tt / ss_cold / ff_hot (worst pairs 255 -> 256, 115 -> 116, 423 -> 424; 0.12-0.33 / 0.29-0.45 /
0.03-0.24 over 11 / 12 / 10 pairs, CI run of 1961ed1); cause and the DCO's own fixes in the [DCO note](notes/dco.md).
Met by attempt 3. Attempt 1 is in this repository's history (be2cd0b); attempt 2's commits were not kept, and
attempt 3 rebuilt its circuit and logic from its record (the DCO bench reproduced its recorded figures at the three
corners to the printed digit).

| attempt | built | figures (schematic) | kept? why |
|---|---|---|---|
| 1 | Three alike ring stages (n 22 / p 44 um); every coarse and fine bit spread over all three nodes (coarse 1/0/0, 0/1/1, 1/1/2, ... 85/85/86; fine likewise through a MIM-divided sub-node at each); a drain resistor in each coarse cell (xhigh_po 0.35 x 52 um, ~380 kOhm) into the bit's divider; fine units switched by three 0.42/0.15 um LVT devices in series (the coarse switch scaled to the unit, Ron*C ~13 ps); each sub-node held by eighteen 2.7 um MIMs (tracks the 1 um unit over the cap corners); n1's wire to vdd (the start from the ramp). With it in the logic: an LMS change (a stage held on or off through the use window takes no step on the error) and the tracking gains at 1.5 LSB, integral 24. | `dco` bench runs `build/sim/dco-CORNER-new3` of 9047018: ratio 0.480-0.533 / 0.480-0.520 / 0.493-0.519 at tt / ss_cold / ff_hot (met); fmax 1513.5 / 1089.8 / 1891.0 MHz, fmin 319.1 / 207.6 / 441.5, overlap 42.2 / 40.2 / 41.9 %, start-up 4.4 / 4.5 / 2.3 ns (met); K_T 35-38 / 56-60 / 24-26 fs; power 10.3 mW at 1051 MHz, tt. Model (ff_hot, ss_cold, on the shipped 0.75 LSB): loop bandwidth 0.98 / 1.16 MHz (row 1-5), 1.99 / 1.67 at 1.5 LSB (gain trial on the records). | No: (a) the fine gain at two coarse steps over 255 is half or less of today's at ff_hot, where the stage-0 weight walked to its clamp in the model (the loop lost lock after ~20 000 cycles; the LMS change cures it, model and RTL) and the bandwidth fell under the row, so the logic and the shipped gains change with it, unverified together at tt and by the loop, spur and power benches; (b) each DCO deck costs more CPU (63 fine switches, 66 kit resistors with their voltage-dependent body): 1.27-1.28 x the cell on main on the same held-code deck side by side (the 2.3 x first read compared bench runs at different loads), and a clean-clone `.ci/run` of be2cd0b was stopped at 65 min of its sign-off with the model benches' block decks not done, on course for well past the 120-minute limit; (c) the ring does not start at code 0 on 1.455 V at ss_cold (the regulator's low limit). |
| 2 | Attempt 1's bank and logic with: one 0.42/0.45 um fine switch a unit for the stack of three; cell resistors 0.35 x 62 um (~450 kOhm) and stages n 23 / p 46 um, for the start at 1.455 V; the bias dividers, the sub-nodes' resistors and f6's and f7's drain resistors in res_high_po (a linear model); fine bits 0-2 on s1 alone. | `dco` bench, development runs `build/sim/dco-CORNER-a2h`: ratio 0.471-0.536 / 0.472-0.515 / 0.510-0.540 (met; worst 0.536 / 0.472 / 0.540); fmax 1512.8 / 1086.4 / 1894.2 MHz, fmin 333.2 / 216.8 / 460.8, overlap 43.0 / 41.1 / 41.8 %, start-up 4.1 / 4.2 / 2.1 ns (met); it starts at code 0 on 1.455 V at ss_cold. The held-code deck at 129/128, tt: 91.9 CPU-s against 89.1 for the cell on main (side by side). Model bench: loop bandwidth 3.52 / 1.61 / 1.80 MHz, jitter 1.97 / 2.59 / 2.35 ps (estimates), linear check +2.2 / −9.4 / −2.9 % (met; the own 1.5-3 MHz missed at tt); spur −48.7 / −42.6 / −47.1 dBc, tt's samples −50.6 to −44.3 (met; the own −45 missed at ss_cold and in tt's sample 4); power 13.01 mW at tt; the loop bench's development runs at the three corners met every row. Clean-clone `.ci/run` of 2e5f748 (this machine, 7262 s): `make test` 570 passed, 3 listed misses; `sulvo` SIGNOFF FAIL, spec 62 of 74, faults 3 of 3; `sulvo_dtc` SIGNOFF PASS. | No: in that CI run (a) `tracking_residual_agreement` gave no figure: the tt tracking run's model comparison needs its BBPD decisions split by one zero with at most two off it, and three were (cycles 4, 16 and 28 decided late at −19.1 to −19.5 ps while the cycles about them decided early down to −20.8 ps, the zero at −17.8 ps; twelve cycles apart, a pattern of the run's codes, not metastability); the development run at tt, the cell before its resistor-type change, had two off and read −0.44 ps; (b) the `flow` bench (the logic with the LMS change) had not finished after its 60 minutes, still in detailed route, so the five `logic_*` rows gave no figure (49 min in the CI run of 1961ed1 on this machine; the flow was not run on the changed logic beforehand). Every other row read met, the pending rows as before. |
| 3 | Attempt 2's DCO and logic, and for what stopped its CI run: (a) the tracking comparison takes the BBPD's zero for each DTC code whose decisions flip (below, "The loop at its tracking gains on transistors"); (b) the post-route antenna rounds go on to the next repair while only antenna violations are left, without a route with its own pin access after each ("The flow in CI"). | `dco` bench, development runs `build/sim/dco-CORNER-a3`: ratio 0.471-0.536 / 0.472-0.515 / 0.510-0.540 (worst 0.536 / 0.472 / 0.540) over 9 / 12 / 9 pairs, the other DCO rows as attempt 2 (DCO note). The loop bench's tt tracking run (`build/sim/loop-tt-a3`, tracking run alone) read the same three decisions off the pooled zero; with a zero of its own for the code that needs one, 1 off and `tracking_rms_difference_ps` −0.40; the whole tt bench run (`build/sim/loop-tt-a3full`) `model_error_pct` 11.84 % (comparisons replayed on the runs' waves with the DTC codes saved). The model bench at the three corners with the acquisition gains below (`build/sim/model-CORNER-a3`): hop 11.98 / 12.46 / 19.06 µs, cold start 13.21 / 11.79 / 13.21 µs, loop bandwidth 3.51 / 1.58 / 1.79 MHz, jitter 1.97 / 2.63 / 2.35 ps (estimates), linear check −5.6 / −13.9 / −6.3 % (met). The flow bench on this logic: 44.5 min wall against 58.9 with the rounds as before, every figure equal (`build/sim/flow-a3b`, `flow-a3-first`). Clean-clone `.ci/run` of 8f73907 (this machine): exit 0 in 8245 s (137.4 min, over the 120-minute limit here; CI note); `make test` 575 passed, 3 listed misses; `sulvo` SIGNOFF OPEN, spec 68 of 74, the six failures all on `signoff/pending`, faults 3 of 3; `sulvo_dtc` SIGNOFF PASS; the DCO rows as in the development runs; the flow bench 58.6 of its 60 minutes. | Yes: merged. |

A carry (coarse one code, the integral 128 fine LSBs back) now leaves the frequency within −0.031 … +0.038 of the
fine range of where it was over the judged pairs (≤ ~10 fine LSBs, ≤ 0.034 %), where the cell before left up to
0.47 of it (~120 LSBs).

Own targets this DCO misses in the CI run of 8f73907 (no row fails): the worst spur −45 dBc at ss_cold (−43.3) and
in tt's mismatch sample 4 (−44.2; −46.1 and −45.0 on the cell before), the loop bandwidth 1.5–3 MHz at tt (3.51 MHz,
inside the 1–5 MHz row): the fine gain spans 2.4 x over the corners (K_T ~35 / ~55 / ~23 fs), against 1.4 x before,
and one tracking step serves all three. Not worked on.

The row's figure carries the settles' history: the DCO bench measures codes 127, 128 at fine 0 and 255 (tt) in its
band run and again in its 812.5 MHz cluster run, and the periods differ by +0.20 to +0.41 ps between the two (the
60 ns settles after a carry leave that much), so pair 127 reads 0.5144 in one run and 0.4953 in the other (CI run
of 8f73907's saved waves, read again by the bench's own window code). The bench judges the reading farther from one
half. A spread of ~0.02 is twice ff_hot's margin to 0.55 (0.540); the decks are fixed, so the figure repeats, but a
change to the runs' order or settles can move it by that much.

`model_linear_check` at ss_cold (−13.9 % in that run, row ±20 %) sits close to its edge in the same way: the model
bench replayed on that run's saved waves with ngspice left out (every printed figure equal) and the DCO table's
periods moved by a few ppm (random 5 ppm; or the dense codes at spacing 32) read −21.7 to −22.6 % in 4 of 11
trials. The check's describing-function gains follow the loop's limit cycle, a chain of one-bit decisions. Not
worked on.

Outside the sign-off (its DTC mismatch samples run at tt only): a development spur run at ss_cold with five DTC
mismatch samples, on this circuit before it was rebuilt, read −32.4 dBc in sample 2 against the row's −35; the model on
that run's waves with the cell before's fine gain, tracking step and logic read −34.2 dBc, so the cell before misses
there too. Not rerun; no row covers it.

What the bank did to the loop (model on the model bench's records of attempt 1's runs, `build/sim/model-CORNER-new3`):

| symptom | cause | fix |
|---|---|---|
| The model bench stopped at ff_hot: "linear check: the loop left tracking" (stage weight 0 at its clamp after ~20 000 cycles, the gain 7.6 % high with it, `cal_error`, back to acquisition at integer N). Noiseless, the same walk reached the clamp in ~15 000 cycles at 812.5 MHz. | The fine gain fell to two coarse steps over 255 (K_T 28 against 61 fs at ff_hot) and the tracking limit cycle with it; at 812.5 MHz stage 0 was on in all four codes, so its sign-sign update stepped on the decisions' mean, which nothing observes (a delay in every edge alike is the loop's phase), and the leak, which holds only the stages' sum, let it walk. With K_T scaled 1.5 and 2.0 it walked, at 1.8 and 2.2 it did not: the limit cycle's pattern against the four residues, not a margin. | `lms`: a stage on in every judged code of the last window, or off in every one, takes no step on the error, only the leak (model and RTL, `tb_lms`). Noiseless, weight 0 held at 1352 over 40 000 cycles; the linear check passed (−15.0 %). A first cut that held only stages never on still walked. |
| `loop_bandwidth` 0.98 MHz at ff_hot (row 1–5), 1.16 at ss_cold, the linear check −19.9 % at ss_cold. | The tracking step is set in fine LSBs (0.75): at the new K_T it was 0.31 / 0.71 ps at ff_hot / ss_cold against 0.74 / 1.05 before. | Tracking gains 1.5 LSB (β_trk 1 + 8/16) and α_trk 24, the register reset: the noisy model's gain trial on the same records read 1.99 / 1.67 MHz and 1.99 / 2.51 ps of jitter (1 LSB: 1.37 / 1.28 MHz; 2 LSB: 2.87 / 1.99 MHz). At tt (K_T ~36 fs) 1.5 LSB is 0.88 ps at the feedback edge (`tracking_step_ps`), where 0.83 was before. |
| The logic bench's short-DTC case at tt (the DTC a quarter of its taps) was not flagged within its 2800 cycles on the parameter set from this DCO's `dco` bench figures (`tests/cases/logic_tt.json`), where it was on the set of the first three-node bank and on the cell before (RTL and model alike). | Integer-N acquisition hunted between coarse 215 and 216 for ~560 cycles (the fraction came on at cycle 860, against 483 and 396 on the other sets; model on the case's plant): the shipped acquisition step, 18 LSB, was set for 20 ps at the feedback edge at the old K_T (~69 fs) and is ~10 ps at this DCO's ~35 fs, against a coarse step that is now 128 fine LSBs. The case's flag is the 2048-cycle time-out after the fraction comes on, so it fell at cycle 2907. | Acquisition gains 31 LSB (the field's top; 17.6 ps at tt, the nearest to 20 ps, which needs 34) and α 496, the register reset and the model's default, as the loop bench's rules give at tt (its settling runs ran them already). On the case plants (model): the fraction on at 382–444 cycles in all nine cases, the short DTC flagged, hops settled in 14.94 / 14.88 / 16.42 µs (14.26 / 15.04 / 17.0 at 18 LSB); the logic bench on the RTL 9 of 9 (`tests/test_logic_bench.py`). |

## The range at the ring's fastest crossing (own row `dco_range_low_top`)

| symptom | cause | fix |
|---|---|---|
| At ff, 1.89 V, −40 °C (inside the stated supply and temperature) the slowest code, 511/255, ran at 523.9 MHz in the whole analog top with every load of ckv (`dco_top` development run on the 2.7 µm unit), so 500–524 MHz had no code there and the loop could not lock at N = 10.0–10.47; the DCO bench read 460.8 MHz at ff_hot. | At 1.89 V the ring runs faster cold than hot (13.7 % at the slowest code); the inversion that makes ss, 1.71 V, −40 °C the slow extreme holds at 1.71 V only. The DCO bench and the range rows run at tt, ss_cold and ff_hot alone. From its fastest code at ss, 1.71 V, −40 °C (1086.4 MHz) to its slowest at ff, 1.89 V, −40 °C the bank spanned 2.07 ×, where 500–1000 MHz at both needs at least 2.0. | The own row `dco_range_low_top` (ff_hot's transistors, supply and passives at −40 °C) and its bench `dco_top`; `make dco-crossings` runs both ends at every crossing (below). The DCO mended at its switched share: an off cell holds ~2–3 fF of drain, switch and resistor body whatever its MIM, so the unit sets the bank's ratio (held-code probes, DCO with the bench's loads: a 3.0 µm unit moved code 0/0 at ss_cold −0.9 % and 511/255 at ff, 1.89 V, −40 °C −16 %; narrowing the ring to n 21 / p 42 µm moved both alike, −7 and −8 %; halving the cell resistor's length sped code 0/0 by 14 % and left 511/255 alone, but halves the resistor that lets the ring start on 1.455 V). Coarse unit 2.9 µm (18.7 fF), the bank's node wire 147 fF for its wider pitch: 461.5 MHz there, fmax 1058.2 MHz at ss_cold (DCO note). |
| The first cut (fine coupling 7.80 µm, scaled for a 15 % larger coarse step) read `dco_step_half_fine` 0.554 at ff_hot's 255 carry (0.516–0.554 over 5 pairs at ff_hot, 0.474–0.517 at ss_cold; `build/sim/dco-CORNER-v29a`). | The coarse step over the fine range moves with the corner (the 1 µm fine unit spreads more over the cap corners than the coarse unit), and the larger unit moved ff_hot's readings up ~0.013 against ss_cold's. | Coupling 7.87 µm: 0.474 / 0.455 / 0.540 (0.474–0.508 / 0.455–0.505 / 0.501–0.540 over 10 / 12 / 9 pairs, `build/sim/dco-CORNER-a4`). ss_cold's 0.455 is the pair just after its 500 MHz cluster's 127 → 128 carry; its neighbours read 0.463 and 0.469. Both ends of the row are within 0.010 of its limits. |
| The first `make dco-crossings` stopped at its slowest codes: 21 rising edges where two 16-period means need 33 (tt, 1.71 V, 27 °C). | The study reused the row's 85 ns run, sized for 460 MHz; the slowest code runs at ~190 MHz at ss, 1.71 V. | The study's slowest-code run is 190 ns; the row's stays 85 ns (its one crossing). |

What the larger coarse step did to the loop (clean-clone CI run of d0106fe, every row met; the run before is that
of 306c761 on the 2.7 µm unit): the fine gain rose with the coarse step it spans twice (K_T ~42 / ~65 / ~29 fs at
tt / ss_cold / ff_hot against ~35 / ~55 / ~23), so the shipped steps in fine LSBs act ~20 % larger: the tracking step
1.03 ps at tt (0.88), the acquisition step 21.4 ps (17.6; 29 LSB would now give the rule's 20 ps, the register
reset was not changed). Loop bandwidth 4.46 / 1.85 / 2.29 MHz (3.51 / 1.58 / 1.79; row 1–5 MHz, tt 0.54 MHz under
its top), jitter 2.02 ps at tt (1.97), hop 11.68 / 8.26 / 16.52 µs, cold start 12.39 / 11.17 / 14.73 µs,
`model_linear_check` −2.0 / −12.6 / +3.5 %. Closer to their limits than before: `model_agreement` at ff_hot 18.7 %
(3.3; row 20 %, a figure that moves with single bang-bang decisions); the worst spur −40.9 dBc at ss_cold (−43.3;
row −35, the stretch −40 met by 0.9 dB) and −41.6 dBc in tt's mismatch sample 4 (−44.2); the logic bench's
fractional hop 27.6 µs against its 30 µs judge (23.5). The own targets missed: the spur −45 dBc at ss_cold and in
tt's samples 4 and 5 (−44.8), the bandwidth 1.5–3 MHz at tt. Not worked on: the gains stay the register reset.

## The loop on a supply that moves (supply model)

| symptom | cause | fix |
|---|---|---|
| Ripple spur −30.4 dBc at 100 kHz at tt (−22.4 at ss_cold) against the row's −40, the ring behind an assumed flat −50 dB regulator (model study, [supply note](notes/supply.md)). | The DTC on vdd: −10 to −19 ps for +10 mV over its codes near lock at tt (−25 to −35 at ss_cold), which the loop passes to the output inside its bandwidth. | The DTC on its own rail (the decision taken): ≥ 20 dB at tt, ≥ 30 dB at ss_cold (study). |
| With the DTC quiet, the retime flop and the DCO's ckv stage on vdd alone reach −40.1 dBc at ss_cold (3.87 ps a 10 mV). | The ckv stage (−1.4 to −3.3 ps a 10 mV) and the flop (−0.4 to −0.6) shift every feedback edge. | Open: both on the DTC's quiet rail, or a ckv stage of under ~1 ps a 10 mV of vdd. |
| 1 MHz ripple −26.6 dBc at tt behind −40 dB, −46.7 behind −50 dB: 20 dB for 10. | The bang-bang loop slews when the supply moves the ring's frequency faster than its tracking step can follow (97 against 42 ppm a cycle at tt). | The ring's regulator below the slope limit with margin: ≥ 55 dB to a few MHz with today's ring (ff_hot −39.8 dBc at −50). |
| Transfer decks 2.3–2.6 ngspice CPU-min a corner against the 1.5 planned (first version 5.3 at tt). | Two extracted DTCs at 20 ms a time point; two rings' 65 ns of drain recovery from power-up with their divider and corrector loads; the retime pairs into two extracted DTCs (146 CPU-s). | The retime outputs into the DTC's stated input size (14 CPU-s; −0.50 against −0.39 ps), the rings at 50 steps a period (110 → 70 CPU-s, the period figure within 0.2 %). Open: the ring deck from a warm start at its band. |

## Reference (vref)

| symptom | cause | fix |
|---|---|---|
| First core: pg at 0.44 V at 1.71 V (tt), and the filter's bypass switch let vref creep to 0.5 V in 5 us. | The kit's standard pfet needs ~1.27 V of Vsg at 4 uA (W/L 2) and its threshold is ~0.9 V: at Vsg 1.2 V the bypass conducted nanoamps. | Low-Vt pfets for the mirrors, the amplifier's load and the bypass. |
| Two-stage amplifier (pfet pair, nfet stage into a pfet diode on pg): the core rang at ~2 MHz, the line sweep jumped to a second solution with vref at vdd − 16 mV and 3.6 mA from vdd, and at ff_hot pg (vdd − 0.45 V) had to sit above the pair's tail (VBE + 0.22 V). | The diode-loaded second stage gave the loop no dominant pole (unity gain ~30 MHz against pg's pole at ~5 MHz); a pfet pair cannot drive pg near vdd. | One stage: low-Vt nfet pair in weak inversion, pfet mirror load, output straight onto pg, whose gate load is the dominant pole. |
| Start-up runs ended 44 mV (3.6 %) under the operating point once the filter's bypass opened. | The project's `bypass=1`: vref moves ~0.3 mV/us behind 16 Mohm, under the device-bypass tolerances, and the MOS filter capacitor kept its last evaluation. | `.option bypass=0` in the reference's decks: the run ends within 10 uV of the operating point; then the filter and timer capacitors made MIM (linear, never bypassed), so that the regulator's decks with bypass on settle too (within 0.1 mV at tt). |
| Noise 28 uV rms (first core, 8 Mohm × 10 pF), then 0.6 uV after the amplifier was changed, which was too good. | First the amplifier's 2 × 4 um nfet mirror load (flicker); then the 2 kohm/sq poly's body, a behavioural resistor in the kit (its value an expression of its own voltage), which has no thermal noise in ngspice, so the 16 Mohm filter resistor's ~5 uV was missing (and would be from every deck that holds the reference). | Larger load devices, then the one-stage amplifier; core resistors on 325 ohm/sq poly (a plain model, with noise); the filter resistor first added by hand (4kT/R through the measured output impedance, 6.6 uV rms at tt), then made of sixteen 0.42 × 20 um lvt pfets in series in deep triode (16.5 Mohm at tt, 16.1 to 18.6 over the corners, ~200 um² against ~1500 of poly), whose channel noise the kit models: 7.0 uV rms at tt from `.noise` alone. |
| Start-up 5.3 us from the 1 us ramp at tt (target 5), 4 uA branches. | With the filter shorted the core charges 10 pF through R2 = 123 kohm: τ = 1.2 us. | 12 uA branches, R2 = 37 kohm: 0.7 / 1.2 / 1.2 us at tt / ss_cold / ff_hot. |
| Line 2.4 mV at ff_hot (target 2); L 8 instead of 4 made it 2.9; the first cascodes 4.1 to 4.8. | xm3 at 0.5 V across against xm1's 1.1 V, near triode at ff_hot (Vov ~0.4 V at 6 uA a unit of W/L 2); the first cascode bias, a 1/16-size diode, put pc at 0.1 V and the mirrors in triode. | Mirror units of W/L 8 (Vov ~0.2 V), cascodes on all three branches, bias diode a quarter unit: 0.26 / 0.24 / 0.58 mV. |
| Line sweep at ss_cold read one point at −2.4e7 V, and neighbouring points stepped by 0.4 mV. | The default reltol of 1e-3 is 1.2 mV at vref, the size of the figure. | reltol 1e-6, vntol 1 nV in the static deck. |
| After a 5 us supply dip to 0.5 V, vref took the filter's time constant (~180 us) to return at ss_cold, ~11 us at tt (hand-run decks). | The bypass timer tb stayed high (0.95 V at ss_cold): nothing reset it while vdd was low; the core's own start-up kick does not fire at 0.5 V. | tb held at 0 while the kick is high and pulled down with vdd by an lvt pfet (1.2 us at ff_hot, 10.6 at tt); ss_cold open: a timer reset from a supply-dip detector, not done. |
| vref's spread over ten mismatch samples at tt (hand-run): σ 12.2 mV. | The low-Vt pfet's threshold mismatch (10.9 mV·um, twice the standard pfet's) in the 32 × 4 um mirror units and the 16 × 4 um load, the 40 × 2 um low-Vt nfet pair (times R2/R1 ≈ 8), the 1.41 um resistors. | Mirror units 48 × 6, pair 80 × 2, load 32 × 8, resistors 2.85 um: σ 7.7 mV. An 80 × 4 um pair was tried and dropped: its gate load hung the start 30 us at vcore ~0.6 V. |

## The DCO's regulator (ldo)

| symptom | cause | fix |
|---|---|---|
| Supply rejection -22 dB at 100 kHz in the first cut (tt). | The bias's standard PMOS (~1.5 V of Vsg) left its NMOS in triode, so the tail current followed vdd; the amplifier's LVT mirror sat 0.3 V from the pass gate, so the pair's gds terms did not cancel. | LVT bias mirror; the amplifier's mirror of the pass device's type at its current density: -63 dB ([ldo note](notes/ldo.md)). |
| -45 dB at 1 MHz, 6 dB worse per doubling of the pass device's width. | The pass device's gate-drain capacitance pulls the gate towards the quiet vout: a current the amplifier makes only from an input error. | A 1.35 pF capacitor on the mirror's diode node feeds that current forward: -54 to -64 dB. |
| 2 nF of decoupling on vout: phase margin 13 deg (1 nF behind 10 Ohm), 6.5 deg all straight on; load steps rang for over 1 us. | The output capacitance against the gate's integrating pole. | 150 pF straight on vout, 1.8 nF behind ~30 Ohm, its zero below the crossover: 48-51 deg. The cost is 10 MHz rejection (row below). |
| Transient vout 59 mV low at tt, steady. | ngspice's bypass: the reference hold's MOS capacitor, on a node that barely moves, kept stale charge and drew a false ~1.5 uA. | The bench's transients run with `bypass=0`. |
| Output noise 55 uV at ff_hot (row 50). | The mirror's thermal noise as large as the pair's; a 10 kOhm resistor before the reference hold put its kT/C in band. | Mirror degenerated (2/gm), the resistor removed, the gate-to-vdd capacitance doubled: 47.6 uV. |
| The line sweep and a fresh operating point read vout 1.79 V. | The reference cell (version 2) has a second DC solution with vref near vdd; its bypass timer node has no DC path. | Line regulation from a held vdd staircase (transient); the small-signal point from that transient's last point. Reported to the reference's owner. |
| `ldo_noise` 38.7 µV at tt, with the divider's ~11 nV/√Hz at vout estimated beside the cell but not in the figure. | The kit's 2 kΩ/sq poly (`res_xhigh_po`) is a behavioural resistor with no body thermal noise in ngspice's `.noise`: a 24 kΩ unit read 1.6 nV/√Hz against 19.9 for a plain 24 kΩ (hand-run deck at tt); the 325 Ω/sq poly reads its 4kTR. Counted, the figure read 50.6 µV at tt. | Divider units on the 325 Ω/sq poly, and 20 pF of MIM across the top unit, so that above its ~1.3 MHz zero the divider's and the amplifier's noise reach vout at unity, not 1.25×: 38.1 / 31.4 / 47.1 µV, 1 MHz rejection −58.6 / −51.2 / −53.9 dB (−63.4 / −53.3 / −54.0 before), load settle 84 / 84 / 111 ns. The bias resistor stays on the 2 kΩ/sq poly: its noise moves the tail current, common to both sides. The DCO's, corrector's, BBPD's and DTC's 2 kΩ/sq resistors are missing from their `.noise` in the same way (the DCO's off-drain ties, the fine bank's hold: not re-estimated). |
| `ldo_psrr_10m` -31 to -35 dB against -40 (not met). | Above the loop's ~3.5 MHz crossover the figure is the pass device's gds and drain junction (~0.66 mS) over the output admittance (~40 mS); a resistive output node for phase margin gives less admittance than the same capacitance straight on vout. | Open: tried 3 nF behind 19 Ohm (-36 to -40), a 1 um pass device, a gds canceller, more tail current ([ldo note](notes/ldo.md), Open). |
| The line run stopped at ss_cold with the redesigned ring's load and the retuned cell: "out of range for ^" in a poly resistor's body expression. | The transient's operating point at t = 0 (every source at 0 V) went through gmin stepping, and an intermediate point overflowed the kit's voltage-dependent resistor expression; the run itself was sound. | The line transient starts from rest (`uic`): at t = 0 every node is at 0 V, the same point. |
| With the redesigned ring (5.4-7.5 mA) the cell as first merged missed 1 MHz at ss_cold (-48.0 dB) and at ff_hot (-49.98), and noise at ff_hot (50.9 uV). | The feed-forward's best size grows with the load (~1.35 pF at 2-3 mA, ~1.8 pF at 5.4 mA at ss_cold: the pass device's gate-drain pull grows with its gm); the pair's thermal noise peaks near the crossover. | Feed-forward 1.57 pF, gate capacitor 41 pF, 2.3 nF behind 24 Ohm: 1 MHz -51.5 dB or better and noise 47.8 uV or less at both loads ([ldo note](notes/ldo.md)). |

## Targets not met: ldo_psrr_10m

Row `ldo_psrr_10m` (<= -40 dB, vdd to vdd_dco at 10 MHz), schematic, at tt / ss_cold / ff_hot; "today's ring" is the
DCO cell as merged (2.0-3.2 mA), "redesigned ring" the split-rail DCO under development (5.4-6.5 mA at code 0/0;
its runs in a scratch copy of the tree with the bench's `DCO_SPLIT_RAIL` set). Development decks are the bench's
small-signal deck on its run's operating point with a trial cell.

| attempt | tried | 10 MHz today's ring / redesigned ring (dB) | kept? why |
|---|---|---|---|
| 1 | 3 nF behind 19 Ohm (0.3 mm2); the pass device 6000/1 um; an NMOS gds canceller from vdd to vout; more tail current; more capacitance straight on vout. | -36 to -40 (3 nF); 6000/1: tt -41.7, ss_cold -33.8 (today's ring) | No: 0.3 mm2 for at most -40; the long device lost 100 kHz at ss_cold (-45); the others no better or margin < 15 deg. |
| 2 | NMOS pass device as a source follower from vdd (nfet_03v3_nvt 3000/0.6 um, nfet_05v0_nvt 3000/0.9 um; development deck of the device alone, source at 1.50 V, body on the substrate). | not built | No: no headroom. Its body is the substrate, so with the source at 1.50 V its threshold rises ~0.2 V (k1 0.34). At ss_cold (drain 1.71 V) the 3.3 V native needs its gate at 1.84 V for 3.2 mA and 1.90 V for 9.1 mA, at tt 1.78 V for 5.6 mA (vdd 1.80), against a gate limit of about vdd - 0.1 V. Ten times the width would gain ~65 mV (estimated from the subthreshold slope); the 5 V native needs 0.06-0.18 V more. A gate above vdd needs a charge pump and a clock, which the cell's ports do not have. |
| 3 | The PMOS pass device kept; the 10 MHz numerator measured, then cancelled or outweighed (development decks, six cases). Measured at ss_cold on the redesigned ring: gds 1.55 mS (gm 101 mS, drain junction 2.5 pF, gate-drain 0.45 pF). With the gate held to vdd by 1 F: -28.4 dB. With the loop: -26.7. Tried: the pass device at 24000/0.5, 18000/0.75, 12000/1, 24000/1 um; feed-forward 0.2-3.5 pF, with the loop closed and open; a capacitor across the mirror's degeneration; as a diagnosis only, ideal vdd-driven cancelling sources at vout (a conductance, a capacitor from an inverted vdd); the damping resistor 30 down to 12 Ohm, with 1850 or 2350 units behind it. | 30 Ohm (as merged): -33.3 / -31.3 / -34.5 and -30.7 / -26.7 / -32.2. Kept, 24 Ohm and 2350 units: -34.7 / -32.8 / -36.3 and -32.5 / -28.9 / -34.4. 17 Ohm: -37.2 / -35.4 / -38.7 and -34.6 / -31.1 / -36.5. | Partly: the 24 Ohm cell is kept for the redesigned ring's 1 MHz and noise rows (row above) and is 1.5-2.2 dB better at 10 MHz in every case. Its 100 kHz at tt, 1 MHz at tt and ss_cold on today's ring, load settle and margin are worse but within their limits. Not met: every pass-device change lost at 10 MHz and 1 MHz. The feed-forward's best was -26.7 with the loop closed and -29.4 open (ss_cold, redesigned ring). Open, the gate is still 0.9 % out of phase with vdd at 10 MHz, by this analysis from the mirror node's own pole (~70 MHz). The ideal cancellers reached -35.9 only together (0.5 mS and 20 pF), at one case, in a narrow null. As a diagnosis only, an ideal flat feed-forward replaced xcff: 10 pF from an ideal copy of vdd times 1 + k into the gate, so no mirror-node pole. At k = 0.17 it read -37.8 / -37.8 / -40.5 on today's ring and -40.2 / -33.6 / -41.5 on the redesigned one, but 1 MHz was -47.3 at ss_cold on the redesigned ring. That case wants k ~ 0.22 (-38.1), the others 0.14-0.17: the overshoot must follow the pass device's gds/gm, which is largest at ss_cold's 0.21 V across it. 17 Ohm gave 37 deg of margin and a 317 ns load settle at ff_hot (row 320). |

What is left: the pass device's gds at 0.21 V across it (1.55 mS at 5.4 mA at ss_cold) against the output's ~45 mS at
10 MHz. -40 dB needs about three times that admittance at 10 MHz: ~5 Ohm behind ~6 nF, about 0.6 mm2 at a stable
margin (estimated). The alternatives are a pass device with a gate above vdd (a pump), or a gate feed-forward that is flat to well above
10 MHz and whose size follows the pass device's gds/gm over the corners and loads (the ideal one above). None of these was built. The row stays pending.

Best figure, the retuned cell with the divider's 20 pF feed-forward (today's ring, `ldo` bench at each corner): −35.1 / −33.3 / −36.3 dB. Not met after three attempts; the row stays pending.
