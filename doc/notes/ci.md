# CI runs

Each clean-clone run of `.ci/run`: `git clone` of main into an empty folder, `../shared` beside it read-only,
an empty HOME, `CI=true`, nothing else running on the 8-core machine. ngspice CPU is the sum of the
`ngspice CPU time` line of every deck log under `build/signoff/` (minutes).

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
