# CI runs

Each clean-clone run of `.ci/run`: `git clone` of main into an empty folder, `../shared` beside it read-only,
an empty HOME, `CI=true`, nothing else running on the 8-core machine. ngspice CPU is the sum of the
`ngspice CPU time` line of every deck log under `build/signoff/` (minutes).

## Run of d0106fe (2026-12-25, started 07:55): the DCO on its 2.9 µm coarse unit

A clean clone of main at d0106fe: the DCO with the 2.9 µm coarse unit and 7.87 µm fine coupling, the own row
`dco_range_low_top` and its bench `dco_top`, the logic and gains of the run of 306c761. 111.8 min (6709 s); both
verdicts below exit 0, so the run exits 0 (its exit status itself was not recorded). `make test` 588 passed, 3 listed misses, in 245 s. `sulvo` SIGNOFF OPEN, spec 69 of 75 in 6211 s, the six failures
all on `signoff/pending` (the five supply rows, `ldo_psrr_10m`), faults 3 of 3 in 224 s; the whole `sulvo` run 107.3
min; `sulvo_dtc` SIGNOFF PASS, spec 4 of 4 in 1628 s, faults 2 of 2 in 1294 s (48.7 min). `dco_range_low_top`
461.55 MHz; every DCO figure equal to the development runs `build/sim/dco-CORNER-a4`. The flow bench 34.3 min wall,
99.9 CPU-min, every figure equal to the run of 306c761's (but `logic_power` 3.31 mW, its activity from the model on
this DCO); the model's runs ended 53.5–56.2 min into the sign-off, the loop's 61.0 / 69.8 / 70.4, the DCO bench's
94.4–95.9, `dco_top`'s 101.2 (an own row's bench: it starts after the locked rows'), the last (`dcc`) 103.5.
The whole run's CPU (`time` of `.ci/run`): 837.6 min user, 4.4 min system.

| part, bench | ngspice CPU, min: 306c761 (24 Dec, 22:53) | d0106fe (25 Dec, 07:55) |
|---|---|---|
| spec: `loop` | 246.4 | 197.1 |
| spec: `model` | 144.0 | 106.4 |
| spec: `spur` | 117.5 | 99.0 |
| spec: `dco` | 90.2 | 80.7 |
| spec: `dcc`, `dtc` | 77.5, 61.4 | 63.7, 56.3 |
| spec: `divider`, `divider_rates` | 48.6, 13.5 | 46.5, 10.9 |
| spec: `ldo`, `power`, `postdiv`, `dco_top` | 6.8, 4.7, 1.3, — | 5.9, 4.3, 1.1, 2.4 |
| `sulvo` spec and faults, `sulvo_dtc` | 826.6, 36.1 | 689.8, 28.4 |

The two runs are of different days and not one comparison: the model's DTC code deck at tt, the same deck in both,
took 171.8 CPU-s here against 218.5 (21 % less), and the flow 99.9 CPU-min against 134.0 on the same logic. The DCO
adds no device or node; its decks were not timed side by side with the 2.7 µm cell's. The run fits the 120-minute
limit on this machine today, as it did not on 24 December.

## Run of 306c761 (2026-12-24, started 22:53): the flow ahead of the ngspice runs

A clean clone of main at 306c761: attempt 3's DCO and logic as in the run of 8f73907, with the flow bench on eight
threads at normal priority, the loop's decks at nice 5 and every other bench's at nice 10 (a clean-clone run of
314bdaa had stopped the flow at its 60-minute time-out). Exit 0 in 8147 s (135.8 min: over the 120-minute limit on
this machine). `make test` 575 passed, 3 listed misses, in 259 s. `sulvo` SIGNOFF OPEN, spec 68 of 74 in 7637 s, the
six failures all on `signoff/pending`, faults 3 of 3 in 216 s; `sulvo_dtc` SIGNOFF PASS, spec 4 of 4 in 2215 s,
faults 2 of 2 in 1598 s. All 245 figures of `sulvo`'s `values.csv` and all of `sulvo_dtc`'s equal the run of
8f73907's. The flow bench 45.3 min wall, 134.0 CPU-min (detailed route 32.5 min: first route 22.6, antenna rounds
9.8; global route 5.5), where it had taken 58.6 min; the loop's runs ended 80.1 / 86.7 / 88.1 min into the sign-off
(tt / ss_cold / ff_hot; time-out 115), the model's 72.3 / 74.1 / 72.8 (time-out 100; 81–83 before), the DCO bench's
at 117–118, the last (`dcc`) at 127.3. The sign-off's length is unchanged (7637 against 7641 s): priority moves the
order of the work, not its amount.

| part, bench | ngspice CPU, min: 8f73907 (17:03) | 306c761 (22:53) |
|---|---|---|
| spec: `loop` | 242.1 | 246.4 |
| spec: `model` | 146.1 | 144.0 |
| spec: `spur` | 119.5 | 117.5 |
| spec: `dco` | 92.1 | 90.2 |
| spec: `dcc`, `dtc` | 78.2, 64.0 | 77.5, 61.4 |
| spec: `divider`, `divider_rates` | 48.1, 14.0 | 48.6, 13.5 |
| spec: `ldo`, `power`, `postdiv` | 6.9, 4.9, 1.5 | 6.8, 4.7, 1.3 |
| `sulvo` spec and faults, `sulvo_dtc` | 835.4, 36.7 | 826.6, 36.1 |

The machine ran the same decks as slowly as in the run of 8f73907 (the model's DTC code deck at tt 218.5 against
214.4 CPU-s). Its eight vCPUs give about 5.2 single-deck speeds when all are busy and 4.8 with three decks to each (the
DCC's div-8 deck, 8 and 24 copies at once, 24 December), so the ~1 000 CPU-minutes of the sign-off and the flow take
about two hours here whatever the order.

## Run of 8f73907 (2026-12-24, started 17:03): the DCO whose coarse step is half its fine range (attempt 3)

A clean clone of the branch `dco-attempt3` at 8f73907 (merged to main after it): the DCO of attempt 3 for
`dco_step_half_fine`, the LMS's stage-use change, the tracking gains 1.5 LSB / 24, the acquisition gains 31 / 496, the
tt comparisons' BBPD zero by DTC code and the flow's antenna rounds. Exit 0 in 8245 s (137.4 min: over the
120-minute limit on this machine). `make test` 575 passed, 3 listed misses, in 278 s. `sulvo` SIGNOFF OPEN, spec 68
of 74 in 7641 s, the six failures all on `signoff/pending` (the five supply rows, `ldo_psrr_10m`), faults 3 of 3 in
286 s; `sulvo_dtc` SIGNOFF PASS, spec 4 of 4 in 2932 s, faults 2 of 2 in 1548 s. `dco_step_half_fine` 0.536 / 0.472
/ 0.540 (met), `tracking_residual_agreement` −0.40 ps, `model_agreement` 11.8 / 2.9 / 3.3 %. The flow bench took 58.6
of its 60 minutes (detailed route 28.8 min, the antenna rounds 12.4: 22 and 1 diodes, no route with its own pin access
after them); 131.7 CPU-min on four threads.

| part, bench | ngspice CPU, min: 5de4716 (08:44) | 2e5f748 (06:40) | 8f73907 (17:03) |
|---|---|---|---|
| spec: `loop` | 213.9 | 221.8 | 242.1 |
| spec: `model` | 114.3 | 126.8 | 146.1 |
| spec: `spur` | 95.4 | 97.1 | 119.5 |
| spec: `dco` | 78.9 | 73.6 | 92.1 |
| spec: `dcc`, `dtc` | 76.3, 55.4 | 56.0, 50.4 | 78.2, 64.0 |
| spec: `divider`, `divider_rates` | 38.2, 13.7 | 39.0, 10.7 | 48.1, 14.0 |
| spec: `ldo`, `power`, `postdiv` | 7.1, 4.2, 1.2 | 5.9, 4.0, 1.2 | 6.9, 4.9, 1.5 |
| `sulvo` spec and faults, `sulvo_dtc` | 715.2, 32.1 | 700.5, 32.5 | 835.4, 36.7 |

The same decks ran slower than in the run of 5de4716: the model's DTC code deck at tt (`model/tt/dtc_codes.sp`)
214.4 against 185.6 CPU-s (+15.5 %), the DTC bench's (`dtc/tt/dtc_codes.sp`) 336.9 (332.5 in the run of 1961ed1,
128.5 in that of ca8626f). At the first deck's ratio the run's ngspice CPU reads 723 CPU-min, about the 715 of
5de4716. The loop's tt chain ended 59 minutes into the sign-off, its corners at 66 and 69, the model benches at 81-83;
the block benches (`dco`, `divider`, `dcc`, `dtc`, `power`, `postdiv`, `ldo`) started after them, from 82 minutes in.

## Run of 5de4716 (2026-12-24, started 08:44): main, attempt 2 recorded

Main with docs and the pending reason changed since 1961ed1 (circuits, logic and benches as then). Exit 0 in 6954 s
(115.9 min). `make test` 570 passed, 3 listed misses, in 261 s. `sulvo` SIGNOFF OPEN, spec 67 of 74 in 6419 s, the
seven failures all on `signoff/pending` (the five supply rows, `ldo_psrr_10m`, `dco_step_half_fine`), faults 3 of 3
in 248 s; `sulvo_dtc` SIGNOFF PASS, spec 4 of 4 in 2554 s, faults 2 of 2 in 1207 s. All 241 figures of its
`values.csv` equal the run of 1961ed1's. ngspice CPU: `sulvo` 715.2 CPU-min (loop 213.9, model 114.3, spur 95.4,
dco 78.9, dcc 76.3, dtc 55.4, divider 38.2, divider_rates 13.7, ldo 7.1, power 4.2, postdiv 1.2), `sulvo_dtc`
32.1; the flow's steps 38.3 min wall, 91.5 CPU-min on four threads. The DTC code deck at tt (`model/tt/dtc_codes.sp`)
took 185.6 CPU-s, as in the two runs below: the machine as slow as then.

## Run of 2e5f748 (2026-12-24, started 06:40): the branch `dco-attempt2`, not main

A clean clone of the branch `dco-attempt2` (the DCO of attempt 2 for `dco_step_half_fine`, the LMS change and the
1.5 LSB tracking gains; design notes, "Targets not met: dco_step_half_fine"). Exit 1 in 7262 s (121 min).
`make test` 570 passed, 3 listed misses, in 306 s. `sulvo` SIGNOFF FAIL, spec 62 of 74 in 6722 s, faults 3 of 3 in
198 s; `sulvo_dtc` SIGNOFF PASS, spec 4 of 4 in 2939 s, faults 2 of 2 in 1366 s. The failures off the pending list:
`tracking_residual_agreement` (no figure: three of the tt tracking run's BBPD decisions off any one zero, against
two) and the five `logic_*` rows (the `flow` bench had not finished after its 60 minutes, in detailed route; 49 min
in the run of 1961ed1). The pending rows failed as listed; `dco_step_half_fine` read met. Main was not moved to it.

| part, bench | ngspice CPU, min: 1961ed1 (23:35) | 2e5f748 (06:40) |
|---|---|---|
| spec: `loop` | 239.5 | 221.8 |
| spec: `model` | 118.9 | 126.8 |
| spec: `spur` | 98.5 | 97.1 |
| spec: `dco` | 86.9 | 73.6 |
| spec: `dcc`, `dtc` | 70.9, 61.4 | 56.0, 50.4 |
| spec: `divider`, `divider_rates` | 42.4, 12.8 | 39.0, 10.7 |
| spec: `ldo`, `power`, `postdiv` | 6.5, 5.0, 1.5 | 5.9, 4.0, 1.2 |
| `sulvo` spec and faults, `sulvo_dtc` | 757.4, 34.4 | 700.5, 32.5 |

The DTC decks, unchanged, read as in the run of 1961ed1 (the model's code deck at tt 185.1 against 178.6 CPU-s,
the spur's fine deck 270.8 against 276.8): the machine ran as slowly as then.

## Run of 1961ed1 (2026-12-23, started 23:35): the DCO bench's coarse step against the fine range

Exit 0 in 7437 s (124 min; over the 120-minute limit, see below). `make test` 570 passed, 3 listed misses, in 289 s.
`sulvo` SIGNOFF OPEN, spec 67 of 74 in 6922 s, the seven failures all on `signoff/pending` (the five supply rows, not
built; `ldo_psrr_10m` −35.1 / −33.3 / −36.3 dB; `dco_step_half_fine` 0.123 / 0.287 / 0.026, new), faults 3 of 3 in
191 s; `sulvo_dtc` SIGNOFF PASS, spec 4 of 4 in 3044 s, faults 2 of 2 in 1148 s. New in the run: the DCO bench's
fine 255 beside each carry, its clusters about 812.5 and 500 MHz and the rows `dco_step_half_fine` (not met) and
`_checked` (met: 11 / 12 / 10 pairs), and its bank model's quartic bow (`dco_band_overlap` 53.2 / 53.0 / 52.6 %,
52.1 / 50.4 / 51.7 before). Every other figure read equals the run of ca8626f's (the loop, model, spur, power, DTC,
corrector and logic rows read; not every printed figure compared).

| part, bench | ngspice CPU, min: ca8626f (06:33) | 1961ed1 (23:35) | change | decks changed |
|---|---|---|---|---|
| spec: `loop` | 115.1 | 239.5 | +108 % | no |
| spec: `model` | 71.2 | 118.9 | +67 % | no |
| spec: `spur` | 58.0 | 98.5 | +70 % | no |
| spec: `dcc` | 32.7 | 70.9 | +117 % | no |
| spec: `dtc` | 25.3 | 61.4 | +143 % | no |
| spec: `dco` | 24.4 | 86.9 | +256 % | yes: 56 % more simulated time (bands 645 against 523 ns, fine 394 against 263, the 500 MHz deck 222) |
| spec: `divider`, `divider_rates` | 21.8, 4.6 | 42.4, 12.8 | | no |
| spec: `power`, `postdiv`, `ldo` | 2.2, 0.6, 3.3 | 5.0, 1.5, 6.5 | | no |
| faults (three) | 7.0 | 13.1 | | no |
| `sulvo_dtc` spec and faults | 20.1 | 34.4 | | no |
| all, ngspice | 386.3 | 791.9 | +105 % | |
| wall | 3646 s | 7437 s | +104 % | |

The machine ran far slower than at ca8626f: the DTC code deck at tt (`dtc/tt/dtc_codes.sp`, the same text and cells)
took 332.5 CPU-s against 128.5 then and 88.7 alone on a quiet machine; no other process ran (the session's own runs
were stopped before the clone). Read at that deck's ratio (2.6), the DCO bench's additions cost about 12 CPU-min at
the speed of the run of ca8626f (a third of this run's 86.9 by simulated time), about 3 % of its 386.3. The run's
wall is over the 120-minute limit on this machine today: the whole run's ngspice CPU doubled where the decks that
changed add about 3 %. Not cut: the DCO bench's new decks are the row's measurement.

An earlier clean-clone run of be2cd0b (the three-node DCO, its logic and gains; design notes, "Targets not met:
dco_step_half_fine") was stopped 65 min into its sign-off, with the loop's runs as far on as this run's at the same
minute and the model benches' block decks not done.

## Run of ca8626f (2026-12-23, started 06:33): the DCO's regulator and reference

Exit 0 in 3646 s (60.8 min). `make test` 559 passed, 3 listed misses, in 149 s. `sulvo` SIGNOFF OPEN, spec 66 of 72
in 3367 s, the six failures all on `signoff/pending` (the five supply rows, not built, and `ldo_psrr_10m`,
−35.1 / −33.3 / −36.3 dB against −40), faults 3 of 3 in 107 s (`ldo_damping` new); `sulvo_dtc` SIGNOFF PASS, spec
4 of 4 in 1545 s, faults 2 of 2 in 660 s. New in the run: the `ldo` bench (the reference and the regulator loaded by
the ring's measured current) and its nine rows, the fault `ldo_damping`; the model's supply hooks (not called by any
bench). Every figure of the 63 rows that stood before equals the run of 23f4a72's.

| part, bench | ngspice CPU, min: 23f4a72 (01:30) | ca8626f (06:33) | change | decks changed |
|---|---|---|---|---|
| spec: `loop` | 76.1 | 115.1 | +51 % | no |
| spec: `model` | 51.4 | 71.2 | +39 % | no |
| spec: `spur` | 42.9 | 58.0 | +35 % | no |
| spec: `dcc` | 27.9 | 32.7 | +17 % | no |
| spec: `dtc` | 18.6 | 25.3 | +36 % | no |
| spec: `dco` | 18.7 | 24.4 | +30 % | no |
| spec: `divider`, `divider_rates` | 15.8, 4.1 | 21.8, 4.6 | +38 %, +12 % | no |
| spec: `power`, `postdiv` | 1.7, 0.5 | 2.2, 0.6 | | no |
| spec: `ldo` | – | 3.3 | | new |
| faults: `mmd_pbit_order`, `ldo_damping` | 3.8, – | 4.5, 2.5 | | the fault new |
| `sulvo_dtc` spec, faults | 7.3, 7.3 | 10.2, 9.9 | +39 % | no |
| all, ngspice | 276.2 | 386.3 | +40 % | |
| `flow` (OpenROAD, 4 threads) | 43.9 (19.2 min wall) | 53.7 (22.6 min wall) | +22 % | no |
| all, flow included | 320.1 | 440.0 | +37 % | |
| wall | 2668 s | 3646 s | +37 % | |

What the change added is 5.8 CPU-minutes (the `ldo` bench and its fault); every other bench ran unchanged decks and
read 12–51 % more. The same deck, the DTC code deck at tt (`dtc/tt/dtc_codes.sp`, identical text and cells in both
runs): 93.9 s in the CI run of e848b44, 128.5 s in this run, and 88.7 s user time alone on the quiet machine straight
after it. So this run's load cost far more than the earlier runs' did (+45 % on that deck against +6 %); the cause
was not found (no other process ran: no ngspice outside the run at its start; memory free). The budget of the
supply work (no more than 10 % over the run of 23f4a72) is not judged by this run: read bench by bench, the change
adds 5.8 CPU-min as measured in this run, 1.8 % of the 320.1 of the run of 23f4a72.

## Run of 23f4a72 (2026-12-23, started 01:30): the round's last cost attempts

Exit 0 in 2668 s (44.5 min). `make test` 488 passed, 3 listed misses, in 125 s. `sulvo` SIGNOFF OPEN, spec 58 of 63
in 2472 s, the five failures the five supply rows (not built; `signoff/pending`), faults 2 of 2 in 49 s; `sulvo_dtc`
SIGNOFF PASS, spec 4 of 4 in 1132 s, faults 2 of 2 in 456 s. New in the run: the flow's clock tree on clkbuf_8 and
clkbuf_4 with unbuffered outputs and its antenna round on the first route's access points; the tt tracking chain's
DCO stand-in at a T/25 step; the corrector's runs from a known-good charge (all but ss_cold at 40 % in); the
divider's and divider_rates' stepped decks from their pre-runs' last points; the model's noise part with a shorter
linearity run and shorter hold sweeps; the spur bench without its reach deck; the DTC code-step decks with ckref
rising beside ckdiv's move. The machine's load reached 20.8 in the first ten minutes.

| part, bench | ngspice CPU, min: e848b44 (21:37) | 23f4a72 (01:30) | change | decks changed |
|---|---|---|---|---|
| spec: `loop` (tt / ss_cold / ff_hot) | 83.2 (36.1 / 23.6 / 23.6) | 76.1 (32.1 / 23.0 / 21.0) | −9 % | tt's tracking stand-in (T/25 step cap); corners the same |
| spec: `model` | 53.8 | 51.4 | −4 % | the noise part's linearity run and hold sweeps |
| spec: `spur` | 44.2 | 42.9 | −3 % | the reach deck dropped |
| spec: `dcc` | 35.0 | 27.9 | −20 % | runs from a known-good charge; ratio cases 1.27 / 0.4 / 0.4 µs |
| spec: `divider`, `divider_rates` | 19.4, 4.3 | 15.8, 4.1 | −19 %, −5 % | stepped decks from the pre-run's last point |
| spec: `dtc` | 17.2 | 18.6 | +8 % | the code-step decks' ckref (5–8 % fewer points side by side) |
| spec: `dco` | 16.5 | 18.7 | +13 % | no |
| spec: `power`, `postdiv` | 1.3, 0.5 | 1.7, 0.5 | | no |
| faults: `mmd_pbit_order` | 4.3 | 3.8 | | divider_rates' decks |
| `sulvo_dtc` spec, faults (`dtc_fine_bits`) | 7.5, 6.6 | 7.3, 7.3 | | no |
| all, ngspice | 293.8 | 276.2 | −6.0 % | |
| `flow` (OpenROAD, 4 threads) | 53.9 (22.7 min wall) | 43.9 (19.2 min wall) | −19 % | clock tree, outputs, antenna round |
| all, flow included | 347.7 | 320.1 | −7.9 % | |
| wall | 2885 s | 2668 s | −7.5 % | |

The benches whose decks did not change (`dco`, `power`) read 13–30 % more than at 21:37, and the unchanged loop
corners 3–11 % less, so the load moves a bench by as much as these cuts; the side-by-side figures of each cut are in
the design notes ("Targets of this round not met") and the bench notes (loop, model, dcc, mmd, dtc). Every printed
figure of the loop corners, the model (but its linearity figures `est_isf_n*_double_ratio`, `_pair_apart_pct`) and
the spur bench equals that of the run of e848b44; what moved: the tt tracking chain (`tracking_residual_agreement`
−0.10 → +0.33 ps), the corrector (duty 49.11–51.09 → 49.74–51.09 %, ff_hot's 40 % runs now settled; divided
minimum 46.21 → 49.05 % at ff_hot, 48.39 → 48.31 % at ss_cold; `ratio_periods` 1534 → 1529), the divider (timing
figures within 4 ps, the retime lags within 0.72 ps), the DTC code steps (`dtc_step_delay` 1.97 ps worst, `dtc_step_margin` 1.0249 → 1.0186 ns at
ss_cold) and the flow (9 506 cells, 3.18 mW, slack +0.221 / +0.124 ns). The flow bench meets its own target (≤ 48
CPU-min on this machine). The round's whole-run target (≤ 1886 s, ≤ 220 CPU-min) is **not met** after three
attempts: the best is this run, 2668 s and 320.1 CPU-min.

## Run of e848b44 (2026-12-22, evening, started 21:37): the lean logic routed in CI

Exit 0 in 2885 s (48.1 min). `make test` 474 passed, 3 listed misses, in 127 s. `sulvo` SIGNOFF OPEN, spec 58 of
63 in 2685 s, the five failures the five supply rows (not built; `signoff/pending`), faults 2 of 2 in 55 s;
`sulvo_dtc` SIGNOFF PASS, spec 4 of 4 in 1326 s (its new row `dtc_extracted_fine_weights`), faults 2 of 2 in 512 s
(`dtc_fine_bits` now aimed there). New in the run: the `flow` bench (the OpenROAD flow on four threads, 22.7 min
wall, 53.9 CPU-min by its own accounting), the lean logic (its routed rows met), the loop's tt transistor runs without
the output path (its measured load in its place) and the tracking chain's first trim from the settling chain's
open-loop run, the spur bench's DTC decks with ckref over the line's falling edge, the corrector's runs ended once
settled. The machine's load rose to 20–27 in the run's first 35 minutes (eight runs and their own pools, the flow's
four threads); about 20 in the run of 3ddd99b (its section below).

| part, bench | ngspice CPU, min: 3ddd99b (15:18) | e848b44 (21:37) | change | decks changed |
|---|---|---|---|---|
| spec: `loop` (tt / ss_cold / ff_hot) | 88.6 (44.1 / 22.2 / 22.3) | 83.2 (36.1 / 23.6 / 23.6) | −6 % (tt −18 %) | tt: no output path, one open-loop run fewer; corners the same |
| spec: `model` | 56.5 | 53.8 | −5 % | no (one comment line) |
| spec: `spur` | 49.3 | 44.2 | −10 % | the DTC code decks (ckref over the falling edge) |
| spec: `dcc` | 37.9 | 35.0 | −8 % | runs end once settled |
| spec: `divider`, `divider_rates` | 22.7, 4.4 | 19.4, 4.3 | −15 %, −2 % | no |
| spec: `dtc` | 20.7 | 17.2 | −17 % | no (one printed figure more) |
| spec: `dco` | 20.3 | 16.5 | −19 % | no |
| spec: `power`, `postdiv` | 1.4, 0.5 | 1.3, 0.5 | | no |
| faults: `dtc_fine_bits` | 15.0 (spur bench, three corners) | 6.6 (the drawn DTC's bench, in `sulvo_dtc`) | −56 % | aimed at the shortest bench |
| faults: `mmd_pbit_order` | 4.8 | 4.3 | | no |
| `sulvo_dtc` spec | 7.5 | 7.5 | | no |
| all, ngspice | 329.5 | 293.8 | −10.8 % | |
| `flow` (OpenROAD, all threads) | – | 53.9 | | new in CI |
| all, flow included | 329.5 | 347.7 | +5.5 % | |
| wall | 2829 s | 2885 s | +2.0 % | |

The benches whose decks did not change (`dco`, `dtc`, `divider`) read 15–19 % less than at 15:18, so the hour and
the load move a bench by as much as most cuts here; the changes that count without them: the tt loop's transistor
runs (17 % fewer Newton iterations, no rejected steps; the loop note), the `dtc_fine_bits` fault (a 3-corner spur
rerun replaced by the drawn DTC's own bench, and off the tail of `sulvo`: the faults part took 55 s against 299 s),
the corrector (7 % at tt side by side) and the spur's DTC decks (12–14 % side by side). The target, the whole run
flow included at two thirds of the last main's (≤ 1886 s, ≤ 220 CPU-min on this machine), is **not met**: 2885 s
and 347.7 CPU-min. What was tried and left is in the design notes (the model bench's DCO from one warm start moved
`model_linear_check` at ss_cold to its edge; the DCO bench's carry waits are the measurement) and the model note.

## The same day's comparison: the last landed main (0ceff63) rerun at 17:03

The clean-clone CI of 0ceff63 (the main before the tracking chain and the leak of the stages in use), run after
the two below on the same machine: exit 0 in 2841 s (47.4 min), `sulvo` SIGNOFF OPEN, spec 47 of 58 in 2468 s,
faults 3 of 3 in 266 s; ngspice CPU 333.7 min (its morning run, ff912be's decks, had taken 268.1).

| bench | 0ceff63 at 17:03 | 3ddd99b at 15:18 | 1cae8ad at 16:08 |
|---|---|---|---|
| `loop` (tt / ss_cold / ff_hot) | 80.2 (26.4 / 26.6 / 27.2) | 88.6 (44.1 / 22.2 / 22.3) | 98.8 |
| `model` | 62.1 | 56.5 | 60.1 |
| `spur` | 53.7 | 49.3 | 52.8 |
| `dcc` | 40.4 | 37.9 | 42.2 |
| `divider`, `divider_rates` | 23.4, 4.8 | 22.7, 4.4 | 26.7, 5.1 |
| `dtc` | 20.8 | 20.7 | 25.2 |
| `dco` | 20.3 | 20.3 | 24.0 |
| `power`, `postdiv` | 1.5, 0.5 | 1.4, 0.5 | 1.7, 0.6 |
| faults `dtc_fine_bits`, `mmd_pbit_order` | 13.6, 4.4 | 15.0, 4.8 | 16.1, 5.0 |
| `sulvo_dtc` | 7.8 | 7.5 | 8.1 |
| all, ngspice CPU-min | 333.7 | 329.5 | 366.4 |
| wall | 2841 s | 2829 s (−0.4 %) | 3123 s (+9.9 %) |

Against the last landed main on the same afternoon the new main's runs read −1.3 % and +9.8 % CPU, −0.4 % and
+9.9 % wall: within the 10 % allowed. The tt settling deck, the same in all three, took 958, 1023 and 1155 s, so a
run's load and the hour move each bench by 10–20 %; the loop's tracking chain (19.4 CPU-min at light load, 22.3 in
the run of 3ddd99b) is the one deck set the change adds.

## Run of 1cae8ad (2026-12-22, afternoon, started 16:08)

The same code as 3ddd99b (docs changed): exit 0 in 3123 s (52.1 min), the same verdicts and figures (`sulvo`
SIGNOFF OPEN, spec 52 of 63 in 2700 s, faults 3 of 3 in 313 s; `sulvo_dtc` SIGNOFF PASS; `make test` 413 passed
in 88 s against 82 s). ngspice CPU 366.4 min, 11 % over the run of 3ddd99b an hour before on the same decks:
`loop` 98.8, `model` 60.1, `spur` 52.8, `dcc` 42.2, `divider` 26.7 and `divider_rates` 5.1, `dtc` 25.2, `dco`
24.0, `power` 1.7, `postdiv` 0.6; faults `dtc_fine_bits` 16.1, `mmd_pbit_order` 5.0; `sulvo_dtc` 8.1. The tt
settling deck took 1023 s (958 s an hour before). The machine ran slower through the afternoon.

## Run of 3ddd99b (2026-12-22, afternoon)

Exit 0 in 2829 s (47.2 min). `make test` 413 passed, 3 listed misses; `sulvo` SIGNOFF OPEN, spec 52 of 63 in
2431 s, every failure on the pending list (the five flow rows, the five supply rows, `model_agreement` at tt after
three attempts), faults 3 of 3 in 299 s; `sulvo_dtc` SIGNOFF PASS. New in the run: the loop bench's tracking chain
at tt (five own rows, all met) and the stage weights' leak of the stages in use (the spur rows; no ngspice change).

| part, bench | ngspice CPU, min | run of ff912be (morning), min | decks changed |
|---|---|---|---|
| spec: `loop` (tt / ss_cold / ff_hot) | 88.6 (44.1 / 22.2 / 22.3) | 59.6 | tt: the tracking chain added; the rest the same decks |
| spec: `model` | 56.5 | 45.4 | no |
| spec: `spur` | 49.3 | 41.1 | no |
| spec: `dcc` | 37.9 | 38.1 | no |
| spec: `divider`, `divider_rates` | 22.7, 4.4 | 18.6, 4.6 | no |
| spec: `dtc` | 20.7 | 18.5 | no |
| spec: `dco` | 20.3 | 16.3 | no |
| spec: `power`, `postdiv` | 1.4, 0.5 | 1.5, 0.5 | no |
| faults: `dtc_fine_bits`, `mmd_pbit_order` | 15.0, 4.8 | 13.2, 4.5 | no |
| `sulvo_dtc` | 7.5 | 6.2 | no |
| all | 329.5 | 268.1 | |

Against the morning's run of ff912be the totals are 23 % and 21 % up, and most of it comes from
decks that did not change: `dco`, `divider`, `model`, `spur` and `sulvo_dtc` read 20–25 % more CPU for the same
decks, `dtc` 12 %, `dcc` and `divider_rates` the same. The same deck's CPU moves with the machine's load: the tt
settling run (`settle.sp`, 80 cycles, every block as transistors) took 714 s alone at 13:35 (load ~3), 753 s beside
the model bench at 15:00 (load ~5) and 958 s in this run (load ~20). What the change adds by design is the
tracking chain, 19.4 CPU-min at light load (the development runs of 0ceff63 and of the merged main, the same day:
the tt loop bench 17.0 → 37.6 CPU-min, its settling chain 17.0 → 18.2), 7.2 % of the run of ff912be; in this
run's loop bench at tt it took 22.3 of the 44.1. Not measured: the old main rerun beside this one under the
same load beside this one; the last landed main's rerun the same afternoon (above) reads 333.7 CPU-min in 2841 s.

## Run of ff912be (2026-12-22)

Exit 0 in 2337 s (39.0 min), the same verdicts and figures as the run of 9a6af65 below (docs and the pending
list's text changed between them): `make test` 393 passed, 3 listed misses; `sulvo` SIGNOFF OPEN, spec 47 of 58 in
1974 s, faults 3 of 3 in 271 s; `sulvo_dtc` SIGNOFF PASS. ngspice CPU 268.1 min: `loop` 59.6, `model` 45.4,
`spur` 41.1, `dcc` 38.1, `divider` 18.6 and `divider_rates` 4.6, `dtc` 18.5, `dco` 16.3, `power` 1.5, `postdiv`
0.5; faults `dtc_fine_bits` 13.2, `mmd_pbit_order` 4.5; `sulvo_dtc` 6.2.

## Run of 9a6af65 (2026-12-22)

Exit 0 in 2410 s (40.2 min). `make test` 393 passed, 3 listed misses (xfail). `signoff run signoff/sulvo.toml`
SIGNOFF OPEN, spec 47 of 58 rows met in 2036 s, every failure on the pending list (the five flow rows, the five
supply rows, `model_agreement` at tt); faults 3 of 3 caught in 282 s. `signoff run signoff/sulvo_dtc.toml`
SIGNOFF PASS (fault `dtc_fine_via` caught).

| part, bench | ngspice CPU, min | the run of 82dc858 (another day), min |
|---|---|---|
| spec: `loop` | 59.1 | 174 |
| spec: `model` | 44.5 | 117 |
| spec: `spur` | 42.3 | 108 |
| spec: `dcc` | 39.0 | 83 |
| spec: `divider`, `divider_rates` | 21.7, 4.7 | 53 (both) |
| spec: `dtc` | 20.2 | 55 |
| spec: `dco` | 18.8 | 48 |
| spec: `power`, `postdiv` | 1.5, 0.6 | 14 (the rest) |
| spec, total | 252.4 | 652 |
| faults: `dtc_fine_bits`, `mmd_pbit_order` (`lms_sign`: Icarus) | 14.7, 4.9 | 52 (all) |
| `sulvo_dtc` | 5.9 | 17 |
| all | 277.9 | 721 |

Not compared on one machine on one day: the last landed run (a156b9e, 115.3 min) and the run of 82dc858
(100.2 min) ran on this machine on days it ran two and a half to three times slower (`make test` 102–122 s
against 77 s here). Bench by bench the ratio to the run of 82dc858 is 0.34–0.41 but for `dcc` (0.47); the
same decks of the old main were not rerun today, so the increase that this change brings per bench is not
measured. What the change adds by design: 29 MOSFETs in the divider and the top (static p register, 831 → 860),
the spur bench's 32 768 settling cycles (model, under a minute a run), the model bench's hop from a cold start.

## Bench times and earlier runs, as the front page gave them through the run of 3ddd99b

Times of a run by hand, as the front page's use section gave them: `make test` ~2 min with the d_cosim build,
`make layout` ~10 s, `make loop` at tt ~55 min here, `make flow` 86 min on 3 threads (the flow note's third run; 50.5 min on eight
threads alone in its fifth).

### Blocks and their benches' times

| block | job | MOSFETs | MIMs | poly-R | bench, time |
|---|---|---|---|---|---|
| `refbuf` | reference buffer, ckref and the logic's inverted clock | 6 | 0 | 0 | `detector` |
| `dco` | 3-stage ring; 9-bit coarse bank of one instanced unit cell with per-bit bias dividers, 8-bit fine bank on a MIM-divided node | 103 | 27 | 44 | `dco`, 5.5–8.1 min |
| `mmd` | 2/3-cell divider 8–31, TSPC cells, p in static flops on its output; held by `restart` (its `restart_hold`), released on ckref | 202 + 23 | 0 | 0 | `divider`, 3.1 min at tt, 2.7 at ss_cold, 3.3 at ff_hot (316 / 289 / 332 ngspice CPU-s; tt and ff_hot 311 / 328 before the static register, same day); `divider_rates`, 0.9 min at tt (90 ngspice CPU-s, 82 before) |
| `retime` | TSPC flop on ckv | 11 | 0 | 0 | `divider` |
| `dtc` | binary-staged inverter line (31 taps) + 7-bit switched-MIM fine, code latched when the whole path is idle; drawn (116.2 × 114.6 µm) | 292 | 83 | 12 | `dtc`; `dtc_step`, ~9 min at ss_cold |
| `bbpd` | StrongARM + SR latch | 23 | 2 | 2 | `detector` |
| `dzd` | PFD with delayed reset, RC window line; cleared by `restart` (its `restart_hold`) | 68 + 23 | 1 | 1 | `detector` |
| `restart_hold` | hold = restart · ~(restart at the last ckref rise): one cell, instanced in `mmd` and `dzd` | 23 | 0 | 0 | `divider` (restart deck), `detector` |
| `dcc` | integrating duty-cycle corrector (OTA, RC sense, three restoring inverters, sense of its own output) | 26 | 9 | 7 | `dcc`, 6.5–9.2 min (10 samples, both duties); `dcc_ratios`, 9.4–11 min; `make dcc-yield`, 9.5 min a corner (30 samples of another draw, both duties) |
| `postdiv` | ÷1/2/4/8, glitch-free select, latched within one narrow input pulse | 79 | 0 | 0 | `postdiv`, 35 s |
| `outbuf` | tapered inverters into 200 fF | 4 | 0 | 0 | `postdiv`, `dcc` |
| **all** | `circuits/sulvo_analog.spice` | **860** | 122 | 66 | `loop` at tt: 55.7 min in the CI run of 28b2bd3 (831 MOSFETs then, before the static p register; not rerun) (presets 5.4, open-loop run 4.5, 80-cycle settling run 45.7 at 37.9 ms a time point); `power` 1.8 min at tt; `model` 6.9 min at tt (`signoff sim`, load 6–9), 15–16.5 in CI; `spur` 3.5–4.8 min a run |

### Sign-off time

This 8-core machine runs the same ngspice decks at about a third of the speed of the machine of the last CI run
that passed there (41.8 min, run of 4919906): the `divider` decks at tt took 2574 CPU-s here against 843. The
sign-off of the drawn DTC came to about 1 200 CPU-minutes, about 150 minutes on eight cores, and its clean-clone
CI (718c405) ran past CI's 120 minutes. Cuts, each bench at one corner against itself before, on this machine
with other runs beside it (before: the stopped CI run of 9fd50bf for `dco`, `divider`, `dtc`, `postdiv`;
development runs of f0ed70a for the rest; after: development runs of b893bc5 or e058ba3):

| bench, corner | ngspice CPU-s, before → after | figures, before → after |
|---|---|---|
| `dtc`, tt | 533 → 308 | range 3.496 → 3.496 ns, tap 106.5 → 106.5 ps, LSB 1.56 → 1.559 ps, INL 0.62 → 0.63 % |
| `dco`, tt | 1468 → 1087 | fmax 1461.56 → 1461.6 MHz, fmin 313.3 → 313.27 MHz, overlap 52.13 → 52.08 % |
| `divider`, tt | 2574 → 1780 | the same: 0 errors, 24 moduli, 102 periods; 0 of 48 at the loop rates; p held 1.041 / 0.118 V |
| `postdiv`, tt | 32 → 34 | the same: 0 errors, 4 ratios |
| `power`, tt | 343 → 280 | 10.27 → 10.271 mW at 1000.8 MHz |
| code steps (`dtc_step`), ss_cold | 2293 → 1321 | 0 extra, missing or runt edges; delay of the latched code 1.29 → 1.80 ps (row ≤ 5); margin 1.024 → 1.023 ns; 80 changes |
| `model`, tt | 2153 → 1710 | hop 9.46 → 9.64 µs, cold start 11.07 → 10.93 µs |
| `spur`, tt | 1777 → 743 | worst −39.4 (netlist before the stage 3/4 heads) → −41.4 dBc; gain error 0.010 → 0.22 %; 15 taps measured |
| `loop`, ss_cold | (13.9 min stand-in run on the old machine) → 3600, 53 min | locked, 2 aid actions, −0.3 ppm, 16 transistor cycles; stand-in run 20.6 min |

What changed: every deck with `bypass=1` (a device whose terminal voltages moved less than the tolerances keeps
its last evaluation; each deck against itself at equal load: DTC codes −42 % CPU with delays within 0.12 ps, DCO
−15 % with edges within 0.8 ps over 168 cycles, divider −12 %, post-divider −20 %, DCC −3 %). DTC tables only to
the taps the loop reaches (one DCO period over the tap, and 3 more), the binary stages' taps beside them: `spur`
32 → 15 tap codes at tt, the loop's comparison table 28 → 12 taps, run beside the loop's own runs. The spur and
model benches read the detector window without its hysteresis probes (the same window). The corners' stand-in
run without the output path (−31 %). The loop bench's decks at normal priority and every other bench's at nice
10, so eight bench runs of two decks each do not halve the loop's cores; deck time-outs of 90 minutes for a
niced deck. `signoff run` starts the runs in the order of the rows, the locked rows first (`dco`, `divider`,
`dtc`, `postdiv`, the 63 `dcc` runs, `power`, then `loop`, `model`, `spur`), and the own rows' benches last,
whatever the `[[bench]]` order: the code steps run in the `dtc` bench and the divided-ratio cases in the `dcc`
bench's run without an input duty, so they start early; the loop still starts after about 75 other runs, and its
tt run (80 cycles on transistors, 42 min of one core) sets a floor near an hour.

After those cuts: the `spur` and `model` benches run three ngspice decks at a time (the spur bench now up to four: the same figures at ff_hot, 230 s alone), the same decks; the spur taps
start from a two-code deck beside the fine codes instead of after them (`spur` at tt 6.9 min wall against 10.5 for
the code before on a copy with the fine-bits fault, the two development runs side by side at load 8-16). The flow (`make flow`, over an hour on
two cores) is not in CI: with it a run would pass CI's 120 minutes on this machine.

Cuts after that run, each against the record of that run (its decks, logs and outputs, rerun or replayed here):
the divider counts each modulus once straight after p changes (42 periods, 102 before), its pairs 6 periods and
its pre-run 120 ns (−39 to −42 % CPU at that run's cost a time point); the code steps at trtol 0.6 (−34 % time
points at ss_cold, rows within 0.13 ps); the divided-ratio cases start counting at 20 ns and divide 300 ns
shorter (−20 %); the DCO decks at a 15 ps step where every code is 64 or above and windows of 4.5 periods
(periods within 0.025 %, −13 %); the dtc bench runs its code delays beside its code steps. The model bench gained
its noise part (three kick runs, the ring's and the detectors' `.noise`: ~18 CPU-min a corner), so loop
bandwidth and jitter have figures in CI. Tried and left out: a looser step in the code-delay deck (its delays
move 0.3 ps with a 1 ps change of the idle step, the spur model by up to 1.4 dB) and in the detector sweep (the
BBPD zero moves 2.4 ps to a converged value, with one wrong decision at ff_hot). The block benches are plain decks
under `benches/` now (`make deck-BENCH`), the same lines as before (replayed against that run at every corner).

Whole `.ci/run` on a clean clone of a156b9e with an empty HOME (shared/ read-only beside it; nothing else running):
exit 0 in 6918 s (**115.3 min**: over the 60-minute aim, under CI's 120 with under 5 minutes to spare). `make test`
371 passed; `signoff run signoff/sulvo.toml` SIGNOFF OPEN, spec 48 of 52 in 102.4 min, its failures only the four
flow rows (pending); faults 3 of 3 caught in 10.3 min (12.0 before: the spur bench's fourth deck slot took the
faulted ff_hot run from 6.3 to 3.8 min); `signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS. All 53 figures equal
the run of 82dc858. The same decks cost more that day: ngspice CPU 772 against 652 min in the spec part (the tt
loop's 80-cycle run 2720 against 2376 s, `dcc` 114 against 83), and `make test` alone 122 against 102 s, so the
machine ran some 15-20 % slower than for the run of 82dc858; on such a day the sign-off comes within minutes of
CI's 120.

Whole `.ci/run` on a clean clone of 82dc858 with an empty HOME (shared/ read-only beside it; nothing else running):
exit 0 in 6010 s (**100.2 min**: over the 60-minute aim, under CI's 120). `make test` 371 passed; `signoff run
signoff/sulvo.toml` SIGNOFF OPEN, spec 48 of 52 in 85.9 min, its failures only the four flow rows (no CI bench,
pending); faults 3 of 3 caught in 12.0 min (1.7 before: `dtc_fine_bits` reruns the spur bench at three corners
after every other check), while the spec part took 4.6 min less than in the run of eccff25 on the same decks;
`signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS.
Every row's figure equals the run of eccff25 but `model_linear_check` (−8.9 / −14.1 / −6.0 %, its linear form
reworked). The loop's runs started 26 minutes into the sign-off and ended 78; the run stays CPU-bound (ngspice
CPU 652 min in the spec part, 52 in the faults, 17 in `sulvo_dtc`, over eight cores busy throughout; the tt loop
alone about 45 of them).
What bounds CI here (the run of 82dc858, its run folders' times and ngspice's own CPU counts):

| sign-off part | wall, min | ngspice CPU, min |
|---|---|---|
| before it: install, `make cosim layout test` | 2.2 | |
| spec: `loop` 174, `model` 117, `spur` 108, `dcc` 83, `dtc` 55, `divider` 53, `dco` 48, the rest 14 | 85.9 | 652 |
| faults, after the spec (the last, `dtc_fine_bits`' spur run at ff_hot, 91.6-97.9 min into the sign-off) | 12.0 | 52 |
| `sulvo_dtc`, beside them | 16 | 17 |

The tt loop alone is 48 minutes of one core in CI (presets, the open-loop run, then the 80 transistor cycles that
`lock_typical_transistors` asks for, 40 CPU-min at the T/50 step): with the 2.2 minutes before the sign-off and the
faults' 10-12 after it, 60 minutes or more even if it started first. Under 60 minutes with faults half as long, the
spec part would have about 52 minutes, 8 × 52 = 416 CPU-min at best against 652 (36 % less from every bench at
once), and the tt loop would have to start within about 4 minutes. The locked row order starts it after the `dco`,
`divider`, `dtc`, `postdiv`, 63 `dcc` and `power` runs have started: 244 CPU-min of runs, 26 minutes, for 24 moduli,
three tuning curves, 80 DTC code changes and 60 corrector samples. Benches share no results (a rule of the sign-off
here), so the characterisation that the `dco`, `model`, `loop`, `spur`, `dtc` and `divider` benches each repeat at a
corner can't be shared either; an earlier version of this section proposed that and is withdrawn. On this machine,
which runs the same decks at a third of the speed of the one where CI passed in 41.8 minutes, 60 minutes is out of
reach without easing a locked row. The flow cannot join either: on eight threads with nothing else running it takes
50.5 minutes ([flow note](doc/notes/flow.md), fifth run), and its rows come last in the order (79 minutes in).

Whole `.ci/run` on a clean clone of eccff25 with an empty HOME (shared/ read-only beside it; nothing else running):
exit 0 in 5644 s (**94.1 min**: over the 60-minute aim, under CI's 120). `make test` 362 passed; `signoff run
signoff/sulvo.toml` SIGNOFF OPEN, spec 47 of 52, its failures all on the pending list (the four flow rows, which have
no CI bench, and `model_linear_check`); faults `lms_sign` and `mmd_pbit_order` caught (100 s); `signoff run
signoff/sulvo_dtc.toml` SIGNOFF PASS. Every row's figure equals the run of 28b2bd3 below but the noise estimates
(bandwidth 2.89 / 2.53 / 1.28 MHz, jitter 3.06 ps). What moved the time: the loop-rate decks out of `divider` into
`divider_rates` (run last), the kick runs' warm start in `model` (−11 % of its CPU at tt), the detector deck's
`.save` (−2 %), and a machine with nothing beside the run: the loop's runs started 27.2 minutes in (34 before) and
ended 82.1 (tt settling run 39.7 min), the last `spur` sample 90.5, `divider_rates` 88.7.

Whole `.ci/run` on a clean clone of 28b2bd3 (the DTC map in two stages, the restart input) with an empty HOME
(shared/ read-only beside it; other benches running beside it for its first 16 minutes): exit 0 in 6338 s
(105.6 min: over the 60-minute aim, under CI's 120). `make test` 355 passed; `signoff run signoff/sulvo.toml`
SIGNOFF OPEN, spec 47 of 51, the four flow rows failing and pending; fault `lms_sign` caught;
`signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS. The loop's runs started 34 minutes in (behind 76 runs: `dco`,
`divider`, `dtc`, `postdiv`, the 63 `dcc` runs, `power`) and ended 89.6 (tt: presets 5.4, open-loop run 4.5,
80-cycle settling run 45.7 min at 37.9 ms a time point, 4.6 Newton iterations a point, 74 % of it device
loading) and 94.8 minutes in (ss_cold: stand-in settling 24.6, two transistor pre-runs 6.8 and 6.5, 18 transistor
cycles 11.9); the last `spur` sample ended 101.9 minutes in. The landing's own CI of 5ca43aa (the same decks; the
head changed notes only) passed in 6795 s (113.3 min).

What bounds CI here: the tt chain alone is 49–56 minutes of one core on a busy machine (the 80 transistor cycles
the specification asks for take 40–46 of them at the kit models' cost per time point; the same open-loop deck runs
in two thirds of the time on a quiet machine), and every core is busy from the first minute to the last, so the run
takes about the total ngspice CPU over eight cores. With the loop started at once and nothing else in the way the run
could not end before about 55 minutes (build and tests 5, the tt chain near 50 under load); the 60-minute aim is out
of reach on this machine with the loop's decks and the other benches as they are.

Whole `.ci/run` on a clean clone of eb60ab3 with an empty HOME (shared/ read-only beside it, nothing else
running): exit 1 in 6561 s (109.4 min: under CI's 120 minutes, over its 60-minute aim). `make test` 348 passed;
`signoff run signoff/sulvo.toml` SIGNOFF FAIL, spec 46 of 51: the four flow rows pending and `model_agreement`,
which had no figure at tt: the comparison reads the BBPD's decisions off the fine code, and at the update
where the gear changes to tracking gains it read an early decision as late (3 off the zero, 2 allowed). Mended
(`agreement.loop_decisions` with the step in force at each update): that run's tt outputs replayed through it read
14.5 %, the corners unchanged (14.3 / 12.5 %). Loop bandwidth and jitter met; lock PASS; fault `lms_sign` caught; `signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS. ngspice
CPU 799 min (873 in the run of 1497f5f): loop 199, model 148 (93 before its noise part), spur 132, dcc 126, dtc
67 (96), divider 67 (117), dco 55 (66). The loop's runs started 33 minutes in (47 before); the head with the
mended comparison was not run whole again.

Whole `.ci/run` on a clean clone of 1497f5f with an empty HOME (shared/ read-only beside it, nothing else
running): exit 0 in 7298 s (121.6 min: past CI's 120 minutes on this machine, and over its 60-minute aim).
`make test` 300 passed; `signoff run signoff/sulvo.toml` SIGNOFF OPEN, spec 45 of 51, the six others on the
pending list (`loop_bandwidth`, `jitter`, the four flow rows), lock PASS, fault `lms_sign` caught;
`signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS. The same decks cost 4-16 % more CPU-s than in the run of
151f0fa below (`dcc` 8954 against 7949 s, `dtc` 5735 against 5170): the machine ran slower that day; the loop's
runs started 47 minutes in and the last spur sample ended 118 minutes in.

Whole `.ci/run` on a clean clone of 151f0fa with an empty HOME (shared/ read-only beside it; nothing else running
on the machine): exit 1 in 6820 s (113.7 min: over CI's 60-minute aim, under its 120), `signoff run signoff/sulvo.toml` SIGNOFF FAIL with spec 44 of 51: six failures on the pending list and `fractional_spur_mismatch` (seed 4, −32.1 dBc), whose pending row had been taken out after an earlier run and is back. `make test` 262 passed; `signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS (DRC, LVS,
pex, its three rows, fault `dtc_fine_via` caught). In `signoff run signoff/sulvo.toml` the loop's runs started
about 42 minutes in and ended about 96 minutes in (tt 80 cycles on every transistor: settling run 42 min); every
block, code-step, divided-ratio, loop and model row that had ended by then was met (tables above).
