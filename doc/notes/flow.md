# Logic through the stock OpenROAD flow (flow/, sulvo/benches/flow.py, the `flow` target of the Makefile)

`make flow` runs the flow bench through `signoff sim` in build/sim/flow/ (earlier runs below: in build/flow/ by the old rule): ORFS on sky130hd (flow/config.mk, flow/sulvo_top.sdc), then
flow/signoff_sta.tcl on 6_final.odb with the flow's 6_final.spef, each Liberty corner loaded alone, 5 % derate early
and late. Figures: `worst_slack_slow_ns`, `worst_slack_fast_ns` (the smaller of setup and hold, each also printed),
`violations` (detailed-route DRC entries + antenna nets and pins of the last check + signal nets without wire),
`cells` (fill, tap and decap cells excluded), `core_area_um2`, `utilisation_pct` (those cells' area over the core),
`power_mw` (tt, 50 MHz, with the activity of the logic in tracking at 812.5 MHz: a closed-loop run of sulvo_top from
its register reset values around the model's blocks at tt, the RTL and the flow's synthesised netlist in Icarus,
equal on every cycle, the netlist's VCD over the last 512 of 2 048 cycles read by read_vcd on the routed layout),
`activity_lock_cycle` (the cycle from which that run stays locked), `activity_annotated_pct` (the routed layout's
pins that the VCD annotates; the rest, the flow's buffers and clock tree, take OpenSTA's propagation from them) and
`power_uniform_mw` (every net 10 % toggles a cycle, the earlier runs' power; OpenSTA's own propagation from its
input default gave 300 mW, some 12 transitions a cell a cycle through the multipliers' XOR trees). The bench prints
each flow step's wall and CPU time and its own (all threads) to its log. In CI it is the sign-off configuration's
bench `flow` (no corners), on 8 threads at normal priority, ahead of the benches' ngspice runs (last section).

| port | constraint | from |
|---|---|---|
| clk | 20 ns | inverted 50 MHz reference |
| early, dz_out, dz_sign | in 12 max, 10 min | latched at the reference's rising edge (10 ns), 2 ns detector delay |
| p, dc, df, coarse, fine, restart, postdiv_sel, locked, error | out 11 | loaded about 10 ns after clk's edge: due in 9 ns |
| APB | in 8 max 0 min, out 8 max 0 min | 40 % of the period; SoC registers on clk |
| rst_pin_n | false path | asynchronous; reset_sync releases it on the sixth edge |

## First run (build/flow-try, configuration of f704a9d; RTL of 78ceb39)

Synthesis: 16,770 cells, 140,000 um2 at tt; three `dtc_map` copies are 3,100 cells each, `lms` 4,300, `regs` 1,300.
The detailed router had not finished when these were taken (8,356 violations after its first pass, 5,030 after its
second, 4,418 after its third, 46 minutes into the detailed route; the run was stopped there), so the figures below are from the global-route database with the flow's estimated
parasitics (setRC.tcl, estimate_parasitics -global_routing), not from extraction.

| figure | slow (ss 100 °C 1.60 V) | tt | fast (ff −40 °C 1.95 V) |
|---|---|---|---|
| setup slack, ns | −44.90 | −12.35 | +0.43 |
| hold slack, ns | +0.71 | +0.33 | +0.19 |
| cells | 16,617 | | |
| core, um2 / utilisation | 327,652 / 48.3 % | | |
| power, mW | | 6.3 | |

Worst path at slow (after the clock tree, before wires; 55.2 ns arrival against 20): `dsm.acc` (1.6 ns) → the
modulator's sum `base` (5.9) → `acc × gain_taps × fine_per_tap`, two multipliers in series (`delay[45]` at 30.9)
→ five serial compare-subtract stages of the successive approximation (`remainder[4]` at 52.0) → `dtc_over` (55.2).
The fast corner just meets; the slow corner needs the path cut to about a third.

Run time on 2 cores: synthesis 2.2 min, placement 4.3, clock tree 2.9 (setup repair stopped at −40 ns), global
route 11.1 (pin access 8.9 of it), detailed route over 46 (its own pin access 9 of it) and not finished. Setup repair to −35 ns
had run 15 minutes and was still going, so `SETUP_SLACK_MARGIN = -40` stands until the map meets the period.

## What would close it (written after the first run; the register in the map's path is built, see the second run)
- Share `gain_taps × fine_per_tap` (both registers) across the three maps: one multiplier less in series and about
  a sixth of the maps' multiplier area; bit-true, since the 48-bit product is exact either way.
- The successive approximation's compare and subtract as one 17-bit subtraction a stage (same result).
- Neither is enough alone at ss: the path needs a register in it, which moves the DTC code a cycle and so changes the
  model, the RTL tests and the co-simulation together.
- The flow's run time follows the cell count. acc_up and acc_down differ from acc_hold by ±λ and a wrap, so their
  products follow from acc_hold's and λ × gain × ratio: two multipliers instead of three, the three successive
  approximations kept.

## Second run (make flow, build/flow; RTL and configuration of cf2d18e: the DTC map in two stages)

The map in two register stages (doc/notes/rtl.md, Pipeline), one map instead of three; the LMS steps formed both
ways from registers with `early` selecting last; `prdata` registered at the setup phase's end (the APB's 40 %
budgets each way had left 4 ns at ss for the read mux); the rescale's divisor a shifting register. Configuration:
setup repair to +0.1 ns (it stopped at −40 ns before) and again after global route (`SKIP_INCREMENTAL_REPAIR = 0`).

| stage (flow's own report, slow corner, estimated parasitics) | setup WNS | hold WNS | instances |
|---|---|---|---|
| floorplan (no repair, no wires) | −14.2 ns | | 15 930 |
| placement, after repair_design | −4.3 ns | +0.19 ns | 20 443 |
| clock tree, after repair_timing (5 % of endpoints) | −0.61 ns | +0.10 ns | |
| global route, after the repair there | −0.055 ns | +0.14 ns | |

At global route the design held 17 981 cells (fill, tap and decap cells excluded), 164 300 µm² of a 333 700 µm² core
(49 %). OpenSTA on the global-route database (`estimate_parasitics -global_routing`, the platform's RC, propagated
clock, the 5 % derate of sulvo_top.sdc), each Liberty alone:

| corner | setup WNS | setup TNS | hold WNS |
|---|---|---|---|
| ss_100C_1v60 (slow) | −0.055 ns | −0.16 ns | +0.61 ns |
| tt_025C_1v80 | +1.90 ns | 0 | +0.25 ns |
| ff_n40C_1v95 (fast) | +2.66 ns | 0 | +0.14 ns |

Detailed route did not converge here either: 6 586 violations at 80 % of its first pass, 7 213 at 80 % of the second,
about 20 minutes in, when the run was stopped to leave the machine to the loop benches; global route had found no
overflow (met1 47 %, met2 52 % used). So `logic_routed` has no figure, and the slacks above are global-route
estimates, not the sign-off STA on an extracted SPEF. The cause of the router's violations is not found yet; its
DRC report is written only every fifth pass, so no breakdown by rule was read.

Synthesis: 16 608 cells, 144 000 µm² (the first run's 16 770): the single map's 31 parallel compares, the 32
registered stage sums and the remainder's 32-way mux cost about what the two dropped maps saved. The worst paths
left at the clock tree were the LMS rescale's compare (dividend against the shifted divisor, 43 bits) into the
gain register and the map's second stage; the first run's −44.9 ns map path is gone.

## Third run (build/flow3 on 3 threads at nice 5; RTL of 5ca43aa, configuration of ec5c85c)

Changes against the second run: setup repair on every failing endpoint (`TNS_END_PERCENT = 100`, was 5) with the
last-gasp pass, and the detailed router's DRC report after every pass (`DETAILED_ROUTE_ARGS`, otherwise the stock
arguments). On the worst 5 % the repair worked one endpoint of 22 and left −0.29 ns at the clock tree; on all 22
it reached +0.11 ns there in 47 s. The run was first started on the worst 5 % (last gasp already on) and stopped
in global route; synthesis to placement, which the setting does not reach, was kept and the flow rerun from the
clock tree.

Detailed route converged: no configuration change to routing was needed. The earlier runs were stopped in passes
0–2, which cut little; pass 3 cut the count to a sixth.

| detailed-route pass | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| violations | 9 970 | 6 640 | 5 976 | 1 050 | 111 | 38 | 2 | 0 |

| rule (pass 1 report, 6 640 entries) | met1 | met2 | met3, met4 | mcon |
|---|---|---|---|---|
| short | 4 668 | 469 | 6 | |
| metal spacing | 1 196 | 260 | 11 | |
| cut spacing | | | | 30 |

The violations were between nets (19 instance pins among 12 677 sources), spread over 123 of the core's 144
squares of 50 µm; the densest, (50–100, 250–300) µm at the left edge, held 6 %. The last ones (passes 5–6) lay
at x 50–100 µm, y 150–400 µm. Routing sat on met1 and met2 (226 and 245 mm of 579 mm; met3 63, met4 45), as global
route had planned (met1 46 %, met2 51 % of capacity, no overflow). Three antenna repairs followed (17 and then 3
diodes, each followed by an incremental detailed route to 0 violations); the last check found 0 net and 0 pin
violations.

Sign-off STA (flow/signoff_sta.tcl) on 6_final.odb with the flow's extracted 6_final.spef, each Liberty alone,
propagated clock, the 5 % derate early and late:

| corner | setup WNS | setup TNS | hold WNS | hold TNS | worst setup path |
|---|---|---|---|---|---|
| ss_100C_1v60 (slow) | +0.115 ns | 0 | +0.613 ns | 0 | `paddr[6]` → `pslverr` (APB decode, 4 ns between the budgets) |
| ff_n40C_1v95 (fast) | +2.698 ns | 0 | +0.191 ns | 0 | the same |

The worst register-to-register path at the slow corner is the map's second stage (`u_map.df[0]`, +0.232 ns).
check_setup reports only `rst_pin_n` (false path). The flow's own estimate at global route read +0.03 ns at slow.

| figure | value |
|---|---|
| violations (DRC entries + antenna nets and pins + unrouted nets) | 0 (0 + 0 + 0) |
| cells (no fill, tap or decap) | 18 021 (synthesis: 17 671) |
| cell area / core | 164 645 / 333 690 µm² (49.3 %) |
| power, tt, 50 MHz, 10 % toggles a net a cycle | 9.46 mW (sequential 3.51, clock 3.62, combinational 2.33) |

Run time, wall / CPU on 3 threads (the machine's load near 8 on its 8 cores, circuit benches beside it):

| step | wall, min | CPU, min |
|---|---|---|
| synthesis to placement | 4.1 | 5.6 |
| clock tree | 1.6 | 2.7 |
| global route (pin access 7.9) | 10.8 | 24.9 |
| detailed route: pin access 6.6, 8 passes 37, antenna repairs 24 | 68.1 | 184.7 |
| fill, final report and extraction | 1.1 | 1.5 |
| sign-off STA, three corners | 0.5 | 0.5 |
| whole | 86 | 220 |

The bench (sulvo/benches/flow.py) was not run in one piece: its flow part is the make run above, its STA part ran
on that run's results (the bench with its flow call left out). Not run: the flow at tt for timing (only for power),
LVS and the layout's DRC by Magic or KLayout.

## Fourth run, a trial: lower density (build/flow of branch flowfast; RTL of the head, unchanged since 5ca43aa)

Against the third run's configuration only `CORE_UTILIZATION` 45 → 30 and `PLACE_DENSITY` 0.60 → 0.45, to see how
much of the flow's time the density sets. `make flow` whole (the bench in one piece: flow, then its sign-off STA), 3
threads at nice 5, the machine's load 4–6 (the model bench at ss_cold beside it for its first 16 minutes).

| figure | fourth run | third run |
|---|---|---|
| violations (DRC + antenna + unrouted) | 0 (detailed route 8 827 → 5 249 → 4 988 → 455 → 31 → 0 in 6 passes; one antenna repair of 16 nets, 971 → 0 in 7 incremental passes) | 0 (8 passes, three antenna repairs) |
| cells; core, utilisation | 18 102; 501 306 µm², 33.1 % | 18 021; 333 690 µm², 49.3 % |
| slow: setup / hold WNS | +0.253 / +0.642 ns | +0.115 / +0.613 ns |
| fast: setup / hold WNS | +2.761 / +0.193 ns | +2.698 / +0.191 ns |
| worst setup path (both corners) | `paddr[3]` → `pslverr` | `paddr[6]` → `pslverr` |
| power, tt, 10 % toggles | 9.49 mW | 9.46 mW |
| wall / CPU | 58.6 / 153 min | 86 / 220 min |
| global route, CPU | 17.9 min | 24.9 min |
| detailed route, CPU (pin access 5.2 wall, 6 passes 24.2, the antenna repair with its own pin access 5.7 and passes, final check 7.9) | 124 min | 184.7 min |

Global route's work is about the same in both (mostly pin access), so its CPU ratio, 1.39, is what the third run's
heavier load cost; detailed route's is 1.49. The lower density saved some 7 % of the detailed route beyond the
load, and two of its cheap last passes, for a core half as large again. Not adopted: the configuration stays at
45 % / 0.60. The flow's time is set by pin access (run three times) and the first three full passes, which the
density hardly moves; a flow short enough for CI wants fewer cells or more threads than CI can spare.

## Fifth run: the bench whole on eight threads, the machine otherwise idle (build/flow of a copy of dd72fcf)

The configuration and RTL of the third run (unchanged since), `make flow` with the bench's `NUM_CORES` 3 → 8 in the
copy alone, nothing else running; a measurement of the shortest time the flow takes here, not a change. Every
figure equals the third run's (the same passes: 9 970 → 6 640 → 5 976 → 1 050 → 111 → 38 → 2 → 0, then diodes 17
and 3 with their incremental routes): 0 violations, 18 021 cells, slow +0.1147 / +0.6129 ns, fast +2.6977 /
+0.1913 ns, 9.462 mW. It is the first run of the bench in one piece on this RTL and configuration.

| step | wall, min | CPU, min |
|---|---|---|
| synthesis | 1.5 | 1.6 |
| floorplan, placement | 2.9 | 6.7 |
| clock tree | 1.2 | 2.6 |
| global route | 4.7 | 25.2 |
| detailed route: first route 17.7 (pin access 2.5, 8 passes), the post-route antenna repairs 19.6 | 37.3 | 200.1 |
| fill, report, extraction, sign-off STA | 2.9 | 3.4 |
| whole | 50.5 | 240 |

Eight threads against three took the whole from 58.6 and 86 minutes to 50.5: the passes scale (pass 0: 3.7 min,
25 CPU-min), the serial parts and the antenna loop do not. The antenna loop is the largest single part: global
route's repair leaves 0 violations on its estimated routes (44 → 0, 2 diodes), the real routes then need 17 and 3
more diodes, each followed by a detailed route with its own pin access. A margin on global route's repair would
take most of those 20 minutes off; not tried.

In the sign-off run the flow's rows come after every other locked row, so its bench would start when the last of
those runs start (79 min into the sign-off of 82dc858, the machine still full until 86); at 50 minutes alone, or
some 30 without its antenna loop, the run would end past 120 minutes with the faults after it.

## Trials toward a flow for CI (build/trial/, 22 December; 4 threads at nice 5)

Speed of the machine: synthesis of the fifth run's RTL and configuration (dd72fcf), unchanged since, took 47 s wall
and 43 s CPU at a load of 3–5, and 92 s wall and 61 s CPU at a load of 16–19 (other ngspice runs beside it); the fifth run
logged 1.5 min and 1.6 min (96 s CPU). The machine ran 1.6–2.2 times faster than in the fifth run.

Synthesis of the RTL of the head (19 196 cells, 162 059 µm² at tt): with `ABC_CLOCK_PERIOD_IN_PS = 20000` the same
netlist to the cell (abc's speed script takes no area from the target here; the stock target was empty, since the
SDC names `$period`); without `SYNTH_ARGS = -noabc` Yosys's generic abc pass ran over 4 CPU-minutes without ending
(the whole synthesis takes 45 s with it) and was stopped: -noabc stays.

Global route of that RTL with met1 and met2 reduced (flow/fastroute.tcl: adjustment 0.5 and 0.35, 0.2 above, the
platform's 0.2 throughout before) and the 20 % antenna margin (flow/global_route_post.tcl), synthesis to global
route on 4 threads at a load of 13–22: no overflow; met1 58 %, met2 61 %, met3 28 %, met4 38 % of the reduced
capacities (the third run: met1 46 %, met2 51 % of the platform's). The stock repair inserted 67 jumpers on 55 nets and 22
diodes and left 0 violations; the margin added 33 jumpers and 32 diodes. Global route 9.1 min wall, 13.3 CPU-min
(pin access 5.1 and 7.9 of it).

The whole bench on an intermediate lean RTL of the logic's branch (ff0b91f: 10 979 cells), detailed route without
its own pin access (`-no_pin_access`, reusing global route's, every signal pin with a stored access point): global
placement ran 12 routability rounds without reaching its target (142 s of its 148, the rounds' estimate against the
reduced met1/met2 capacities; global route then found no overflow: met1 and met2 60 %). Detailed route: 4 294 →
1 991 → 1 744 → 220 → 14 → 11 → 11 violations in passes 0–6 (17 CPU-min for passes 0–3), the last 11 on met1
(7 spacing, 4 shorts) around nets that global route's timing repair had buffered after pin access; pass 7 widened
its search and the run was stopped 8 minutes into detailed route (15.8 CPU-min before it, 20 in it). Changes from
it: no routability-driven placement (`GPL_ROUTABILITY_DRIVEN = 0`), and the detailed router keeps its own pin
access.

Activity for power: sulvo_top from its register reset values (a cold start at 812.5 MHz, the APB idle) closed
around the model's blocks at tt in Icarus (sulvo/flow_activity.py), 2 048 cycles, the VCD of the last 512
(flow/activity_top.sv), once on the RTL and once on the flow's synthesised netlist on the kit's functional cell
models; the two runs' outputs equal on every cycle (head RTL, ff0b91f, and 470f672 with its 14 gated-clock cells),
locked from cycle 613. read_vcd annotates the netlist's cell pins: on the head's synthesised netlist all 68 101
pins, 5.96 mW at tt without wires against 5.17 mW at 10 % toggles a net (sequential 3.50 mW in both).

## Sixth run: the bench whole on the first lean RTL (build/trial/lean1full/build/flow; RTL of the logic's 470f672)

The bench in one piece (flow, activity runs, sign-off STA) in a copy of the worktree at 133c030 with the RTL of
470f672 (10 883 cells at synthesis, 14 gated-clock cells on the configuration words): the configuration of the
trials, routability-driven placement off, the detailed router with its own pin access, antenna margin 20 %. 4
threads at nice 5, the machine's load 6–14 (other ngspice runs beside it).

| figure | value |
|---|---|
| violations (DRC + antenna + unrouted) | 0 (first route 5 402 → 2 744 → 2 616 → 403 → 66 → 11 → 1 → 1 → 0; 11 antenna violations, 12 diodes, second route 551 → 222 → 226 → 27 → 12 → 0) |
| cells; core, utilisation | 11 244; 211 664 µm², 50.1 % |
| slow: setup / hold WNS | +0.472 / +0.032 ns |
| fast: setup / hold WNS | +2.907 / +0.065 ns |
| power, tt, the activity of tracking (VCD, 96.1 % of pins annotated) | 5.56 mW (sequential 1.81, combinational 1.79, clock 1.97) |
| power, tt, 10 % toggles a net | 6.71 mW |
| lock of the activity run (cycle) | 613; the VCD over cycles 1 536–2 047 |

| step | wall, min | CPU, min |
|---|---|---|
| synthesis | 0.6 | 0.6 |
| floorplan | 0.2 | 0.2 |
| placement (global 1.5 / 2.5) | 2.8 | 4.2 |
| clock tree | 0.5 | 0.6 |
| global route (pin access 2.5 wall) | 4.1 | 7.8 |
| detailed route: pin access 1.3 / 5.3, passes 10.1 / 26.6, antenna round (pin access 5.4, passes 4.7) | 14.9 | 42.6 |
| fill, final report, activity runs, sign-off STA | 1.3 | 1.5 |
| whole (the bench's own accounting) | 24.4 | 57.4 |

Against the fifth run (50.5 min wall, 240 CPU-min on 8 threads, 18 021 cells) a quarter of the CPU. Detailed route
is three quarters of it: each of its first four passes costs about 6 CPU-minutes whatever its count of violations,
and every pin access (global route's, detailed route's, the antenna round's) 5. The antenna round with 20 % margin
was 10 CPU-minutes: the margin goes to 40 %.

## Seventh run: `signoff sim` of the bench on the first lean logic merged (build/sim/flow, since replaced by the eighth)

The branch at e147fbf: the logic of 79fdb11 (10 703 cells at synthesis, 20 gated-clock cells), the configuration of
de70c83 (antenna margin 40 % at global route). 4 threads, the machine's load 3–9. The bench stopped at its
activity run (its cocotb test still imported the logic cases from their old place); the flow had finished, and
the bench's part after the flow ran by hand on its folder (0.4 min wall, 0.5 CPU-min).

| figure | value |
|---|---|
| violations | 0 (first route 4 671 → 2 509 → 2 264 → 585 → 146 → 17 → 0; 10 antenna violations, 11 diodes, second route 657 → 216 → 169 → 18 → 0; 1 antenna violation, 1 diode, a third route) |
| cells; core, utilisation | 10 965; 207 697 µm², 49.6 % |
| slow: setup / hold WNS | +0.823 / +0.440 ns |
| fast: setup / hold WNS | +2.945 / +0.127 ns |
| power, tt, tracking (VCD, 96.4 % of pins annotated) / 10 % toggles | 4.71 / 6.64 mW |

| step | wall, min | CPU, min |
|---|---|---|
| synthesis | 0.5 | 0.5 |
| floorplan, placement | 0.8 | 1.4 |
| clock tree | 0.3 | 0.5 |
| global route | 2.4 | 7.3 |
| detailed route: pin access 1.7 / 4.9, passes 8.0 / 24.9; antenna rounds 5.9 / 19.0 | 15.6 | 48.8 |
| fill, final report, activity runs, sign-off STA | 0.8 | 1.0 |
| whole | 20.3 | 59.5 |

The 40 % margin at global route added 121 diodes and spared no round: the 11 nets that took diodes after detailed
route carried none from global route, and global route's estimate had put them at 14–43 % of their limits (its
routes are not the router's). So the margin moves to the post-route rounds (flow/detail_route_post.tcl: 20 %),
where the routes are the router's, and global route keeps its stock repair.

## Eighth run: `signoff sim signoff/sulvo.toml flow --out build/sim/flow` on the lean logic's final (2c85af8)

The branch at 2c85af8: the logic of 4a67b7e (10 497 cells at synthesis, 22 gated-clock cells), no antenna margin at
global route, the post-route antenna rounds with a 20 % margin (flow/detail_route_post.tcl). The bench in one piece
as CI runs it, on 4 threads; the machine's load 2.7–9.2 (other ngspice runs beside it), 20:24–20:46 UTC.
Synthesis of the fifth run's RTL and configuration just before it: 47 s wall, 49 s CPU (the fifth run: 1.5 min,
1.6 CPU-min), so the machine ran about 1.95 times as fast as in the fifth run.

| figure | value |
|---|---|
| violations | 0 (first route 4 541 → 2 662 → 2 550 → 306 → 40 → 8 → 8 → 0; 33 nets within the margin, 41 diodes, second route 1 244 → 696 → 546 → 25 → 7 → 7 → 0; 0 antenna nets and pins) |
| cells; core, utilisation | 10 730; 206 652 µm², 49.9 % |
| slow: setup / hold WNS | +0.444 / +0.117 ns |
| fast: setup / hold WNS | +2.831 / +0.094 ns |
| power, tt, tracking (VCD, 96.2 % of pins annotated) | 4.91 mW (clock 1.72, sequential 1.40, combinational 1.78) |
| power, tt, 10 % toggles a net | 6.92 mW |

| step | wall, min | CPU, min |
|---|---|---|
| synthesis | 0.5 | 0.5 |
| floorplan, placement | 0.8 | 1.3 |
| clock tree | 0.4 | 0.8 |
| global route | 2.7 | 8.6 |
| detailed route: pin access 1.7 / 6.0, passes 9.1 / 30.0; the antenna round's pin access 1.6 / 6.5, passes 3.7 / 9.8 | 16.5 | 53.0 |
| fill, final report, activity runs, sign-off STA | 1.2 | 1.4 |
| whole (the bench's own accounting) | 22.1 | 65.6 |

Against the fifth run (240 CPU-min, 50.5 min wall on 8 threads) 27 % of the CPU as measured, about 53 % at the
fifth run's speed: a fifth (48 CPU-min) is not reached. Detailed route is 81 % of it: its first four passes cost
5.6–7.6 CPU-minutes each whatever their counts, and each pin access 6. The margin in the post-route round cost more
than it saved: 41 diodes where the stock loop put 10–12, and a round of 16.3 CPU-min against 10 (sixth run) or
19 for two rounds (seventh). Left to try: the stock loop again; one pin access instead of two or three, which needs
the router to take global route's access points after the repairs that move cells (the `-no_pin_access` trial
stalled); fewer cells. The bench's thread count in CI stays 4: wall 22 min here, more beside eight ngspice runs.

## Ninth and tenth runs: the logic's final RTL (the map on the LMS's weights, Han-Carlson adders, 22 gated clocks)

`signoff sim signoff/sulvo.toml flow --out build/sim/flow`, the bench in one piece on 4 threads, in two copies of
main side by side (21:10–21:34 UTC, the machine's load about 6: two loop and one model bench beside them). At
`CORE_UTILIZATION = 45` the same RTL had stopped in global route: the full route found no overflow, the incremental
route after its repair overflowed by 1–2 tracks around the register bank's gated clocks (GRT-0116); met1/met2
adjustments of 0.4/0.3 or 0.15 above met2, tried from the clock-tree database, stopped the same way. Both runs
below have the core at 40 %; the ninth keeps the post-route rounds with a 20 % antenna margin, the tenth the stock
post-route antenna loop. The tenth's configuration was the one committed until attempt 3 (below).

| figure | ninth (20 % margin rounds) | tenth (stock loop) |
|---|---|---|
| violations | 0 (30 diodes, one round) | 0 (first route 3 868 → … → 0 in 10 passes; 4 diodes, one round 70 → 0 in 4 passes) |
| cells; core, utilisation | 9 606; 219 511 µm², 44.4 % | 9 580; 219 511 µm², 44.4 % |
| slow: setup / hold WNS | +0.623 / +0.177 ns | +0.626 / +0.177 ns |
| fast: setup / hold WNS | +2.852 / +0.105 ns | +2.840 / +0.105 ns |
| power, tt, tracking (VCD, 96.2 % of pins) | 3.685 mW | 3.686 mW (sequential 0.92, combinational 1.75, clock 1.01) |
| power, tt, 10 % toggles a net | 5.83 mW | 5.83 mW |
| global route; detailed route, CPU-min | 7.7; 42.9 | 7.7; 40.7 |
| whole, wall / CPU (the bench's accounting) | 19.1 / 53.8 min | 18.5 / 51.9 min |

`logic_power` is met (row 4 mW) on the routed layout; the 3 mW target is not (3.69 mW). Cells 9 580 against the
8 000 target: missed. The bench's CPU, 51.9 min on 4 threads, is 22 % of the fifth run's 240; with the machine
about 1.95 times as fast as in the fifth run (the eighth run's synthesis check), about 42 % at the fifth run's
speed: the fifth's target is not met. Detailed route is 78 % of it: its first four passes cost 5–8 CPU-min each
whatever their count, and the flow's three pin-access runs about 5 each.

## Attempt 3 on the round's targets: the clock tree, unbuffered outputs, the antenna round on stored access points

Where the routed power went (CI run of e848b44, 3.686 mW; OpenSTA at tt on its SPEF and VCD, `report_power
-instances` grouped by name): the clock tree 0.926 mW in 152 buffers, every one `clkbuf_16` (the stock CTS picks the
largest buffer of its list for root and sinks alike and clusters 30 sinks within 50 µm); the flops and logic as in
the RTL note (Lean logic, attempt 3). Where the cells went: 9 375 after synthesis, 467 of abc's buffers removed, then
47 input and 72 output port buffers, 176 + 25 + 45 repair buffers, 152 clock buffers, 4 delay buffers, 128 hold
buffers (all but a few on the register bank's D pins from pwdata, whose hold counts from zero against the gated
clocks' latency), 18 diodes. Where the flow's CPU went: detailed route 42 CPU-min of 53.9 (its first route 27.8:
pin access 5.5 and four passes of 5.3–6.6; the antenna round 8.2: pin access 5.6, passes 2.6), global route 7.7.

Clock tree trials, CTS alone on the CI run's placed database (one thread, ~0.6 CPU-min each), OpenSTA at tt with
placement parasitics and the CI run's VCD (a figure of the clock tree's stage, not routed):

| buffers | sink clusters (size / µm) | clock buffers | hold buffers | clock, mW | total, mW |
|---|---|---|---|---|---|
| clkbuf_16 (the stock choice; the CI run's own database) | 30 / 50 (automatic) | 156 | 126 | 1.031 | 3.637 |
| clkbuf_8 | automatic | 187 | 133 | 0.895 | 3.497 |
| clkbuf_4 | automatic | 219 | 149 | 0.738 | 3.344 |
| clkbuf_16 | 40 / 100 | 139 | 126 | 0.837 | 3.440 |
| clkbuf_8 | 40 / 100 | 141 | 127 | 0.617 | 3.220 |
| clkbuf_4 | 40 / 100 | 146 | 153 | 0.518 | 3.117 |
| clkbuf_8 | 60 / 150 | 134 | 124 | 0.597 | 3.196 |
| clkbuf_8 | 100 / 200 | 126 | 136 | 0.553 | 3.163 |
| clkbuf_4 | 60 / 150 | 138 | 153 | 0.502 | 3.105 |
| clkbuf_16 root, clkbuf_4 sinks | automatic | 213 | 126 | 0.863 | 3.467 |
| clkbuf_8 root and branches, clkbuf_4 sinks (kept) | 60 / 150 | 134 | 130 | 0.532 | 3.131 |

Each reached the repair's margins at the clock tree (setup +0.05 to +0.10 ns at slow, hold +0.11 ns at fast with
placement parasitics). The kept one: within 0.03 mW of the cheapest, with 23 hold buffers fewer.

Eleventh run (`signoff sim signoff/sulvo.toml flow --out build/sim/flow`, kept in build/sim/flow-run1; 23:51–00:09
UTC, the machine's load 4–9 with other benches beside it): the RTL of 78ca758 (main's) and flow/config.mk of
f12c47a: that clock tree, `BUFFER_PORTS_ARGS = -inputs` (the outputs drive the SDC's 0.01 pF from their own cells;
the inputs keep their buffers, whose delay counts toward the APB hold), and the post-route antenna round in
flow/detail_route_post.tcl: the stock repair, then the incremental detailed route on the access points the first
route stored (`-no_pin_access`), routed again with pin access where that stops, leaves DRC entries or leaves an
antenna violation.

| figure | eleventh run | the clean-clone CI run of e848b44 (the tenth run's RTL and configuration) |
|---|---|---|
| violations | 0 (first route 4 414 → … → 0 in 8 passes; 11 antenna nets, 14 diodes, one round on stored access points 740 → 0 in 5 passes) | 0 |
| cells; core, utilisation | 9 506; 219 511 µm², 43.1 % | 9 580; 219 511 µm², 44.4 % |
| slow: setup / hold WNS | +0.221 / +0.273 ns | +0.626 / +0.177 ns |
| fast: setup / hold WNS | +2.607 / +0.124 ns | +2.840 / +0.105 ns |
| power, tt, tracking (VCD, 96.6 % of pins) | 3.183 mW (sequential 0.918, combinational 1.761, clock 0.504) | 3.686 mW (0.924, 1.753, 1.009) |
| power, tt, 10 % toggles a net | 4.86 mW | 5.83 mW |
| clock buffers; delay buffers; hold buffers | 127; 7; 133 | 152; 4; 128 |
| global route; detailed route, CPU-min | 7.1; 34.2 (first route 22.8, the antenna round 5.5) | 7.7; 42.1 (first route 27.8, the antenna round 8.2) |
| whole, wall / CPU (the bench's accounting) | 17.9 / 45.8 min | 22.7 / 53.9 min (the tenth run 18.5 / 51.9) |

The setup WNS at slow fell from +0.626 to +0.221 ns: the worst path is now pwrite → prdata[3] (a combinational APB
path between the 40 % budgets), where prdata's and2_1 drives the pin's wire (0.063 pF, 1.16 ns at ss) without its
output buffer, behind pwrite's hold buffer (1.18 ns); the row's figure, the worse of setup and hold, rose from +0.177
to +0.221 ns. The antenna round on stored access points cost 5.5 CPU-min where the stock round cost 8.2 (no pin
access), for 11 nets here against 3. The bench's CPU, 45.8 min, is below 48; measured once, at a lighter load than
CI's run.

Twelfth to fourteenth runs, the logic with the weights' high bits gated (RTL note, Lean logic, attempt 3; commit
de84fd4): the twelfth ended after its clock tree (its RTL text did not build in Icarus, and the committed text
gives another netlist); the thirteenth stopped in global route at 40 % (GRT-0183, heap underflow in the 3-D maze
route of the incremental route in the timing repair, on `clknet_0_u_regs.g_word[1].u_gate.gated_clk`; kept in
build/sim/flow-run3-grt-stop). Its clock tree's database with its own netlist's VCD read 2.953 mW against the
eleventh's 3.125 at the same stage. Fourteenth run (build/sim/flow-run4-weights; 00:31–00:54 UTC, load 2–4): that
RTL with the core at 38 % (cd45f45):

| figure | fourteenth run |
|---|---|
| violations | 0 (first route 4 429 → … → 0 in 10 passes; 12 antenna nets, 15 diodes; the round on stored access points left 1, the round's route with pin access again, a second round of 1 diode) |
| cells; core, utilisation | 9 618; 230 120 µm², 41.2 % |
| slow / fast worst slack | +0.219 ns (setup +0.259, hold +0.219) / +0.133 ns (setup +2.628) |
| power, tt, tracking / 10 % toggles | 3.022 mW (sequential 0.815, combinational 1.690, clock 0.517) / 4.97 mW |
| whole, wall / CPU | 21.9 / 65.5 min (detailed route 54.1: first route 31.8, antenna rounds 13.9) |

Not kept: 3.022 mW still misses 3 mW, and the cells (+112) and the bench's CPU (+19.7 min: a first route 9 CPU-min
dearer on the larger core, and the round that routed again with pin access for an antenna violation, which the next
round's repair would have taken on stored access points) went the wrong way. This configuration stays at 40 %;
what the gated high bits are worth (−0.16 to −0.17 mW) is in both comparisons above.

Not run: LVS, the layout's DRC by Magic or KLayout; a second run of the kept configuration for its CPU spread.

## The antenna rounds go on to the next repair (logic with the LMS's stage-use change)

The logic with the LMS's stage-use change (a stage on, or off, in every judged code of a window takes no step on the
error) through the bench as committed, `signoff sim signoff/sulvo.toml flow`, each run on four threads beside the
loop and DCO benches (load 5–9), 24 December:

| figure | rounds as before (`build/sim/flow-a3-first`) | leftover antenna to the next round (`build/sim/flow-a3b`) |
|---|---|---|
| first route | 4 561 → 2 361 → … → 0 in 10 passes, 24.5 min (78 CPU-min) | the same |
| antenna rounds | 13 nets: 13 diodes, 1 net left; then 1 diode a round twice; rounds 1 and 2 each routed again with pin access (3.4 and 3.1 min of pin access), leaving the same net | 13, 1, 1 diodes; rounds 1 and 2 go on to the next repair, round 3 clean on stored access points |
| detailed route, wall / CPU | 46.6 / 151 min | 32.9 / 102 min |
| whole, wall | 58.9 min | 44.5 min |
| violations; cells | 0; 9 704 | 0; 9 704 |
| slow / fast worst slack | +0.283 / +0.087 ns | the same |
| power, tt, tracking | 3.287 mW | the same |

A clean-clone CI run of this logic with the rounds as before stopped the bench at its 60 minutes in detailed route.
Routing again with pin access stays for a round's route that stops or leaves DRC entries, and for rounds that end
with antenna violations on stored access points (`flow/detail_route_post.tcl`).

Not run: LVS, the layout's DRC by Magic or KLayout.

## The flow ahead of the ngspice runs

A clean-clone CI run of 314bdaa stopped the flow bench at its 60-minute time-out, in detailed route; in the CI run
of 8f73907 it had taken 58.6 of its 60 minutes. There, on four threads at normal priority beside the loop bench's
nine decks (also at normal priority) and some twenty other decks at nice 10, global route took 8.0 min wall (1 021
CPU-s) and detailed route 41.3 min (6 294 CPU-s): about 2.5 cores.

Where the work goes: `signoff sim signoff/sulvo.toml flow --out build/sim/flow-a4-6t`, the bench as committed but on
six threads, the machine otherwise nearly idle (24 December, 22:00–22:42 UTC):

| step | wall, min | CPU, min |
|---|---|---|
| synthesis, floorplan, placement | 2.0 | 3.3 |
| clock tree | 0.7 | 1.3 |
| global route (its pin access 13.9 CPU-min) | 4.1 | 17.4 |
| detailed route: pin access 2.6 / 13.9; passes 0–3 3.1–6.2 min and 12.9–14.4 CPU-min each, 4–5 4.2 / 6.3 (4 022 → 2 362 → 2 053 → 452 → 89 → 0); antenna rounds 9.3 / 31.4 (15 nets, 22 diodes, 735 → … → 0 in 8 passes; 1 net, 1 diode, clean) | 32.5 | 111.0 |
| fill, final report, activity runs, sign-off STA | 2.3 | 2.4 |
| whole (the bench's accounting) | 41.6 | 135.4 |

Every figure and every pass count equals the CI run's on four threads: 0 violations, 9 641 cells, slow +0.1987 ns
(hold +0.3166), fast +0.0976 ns (setup +2.6161), 3.346 mW in tracking, 4.912 mW at 10 % toggles. The work is some
130 CPU-min whatever the threads; on four threads beside equal-priority decks it gets too few cores for its
time-out. The bench now runs on eight threads at normal priority, the loop's decks at nice 5 and every other
bench's at nice 10 (`sulvo/spice.py`), so the flow takes most of the machine while it runs and the loop, whose
time-out leaves the most room, yields to it. In the clean-clone CI run of 306c761 the bench took 45.3 min wall and
134.0 CPU-min on eight threads (global route 5.5 min, first route 22.6, antenna rounds 9.8), every figure and pass
count as above; in that of d0106fe (the logic unchanged, a day the machine ran an identical ngspice deck in 21 %
less CPU) 34.3 min wall and 99.9 CPU-min, every figure as above but the power, 3.308 mW (its activity from the model
on the new DCO).

Not run: LVS, the layout's DRC by Magic or KLayout; the flow on eight threads outside CI.
