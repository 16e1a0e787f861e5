# MMD and retime: design notes

## Chain
```
ckv ─► cell1 ─q1─► cell2 ─q2─► cell3 ─q3─► cell4 (extension)
  ▲      ▲ m2=ckdiv  ▲ m3      ▲ m4 ◄─ held at m4 = 1 while p4 = 0
  │      p0          p1        p2        p3, ~p4
  └ retime (TSPC on ckv) ◄─ ckdiv ─► p register (5 static flops on ckdiv's rise)
```
Each cell is two TSPC flops clocked by its input: A keeps the output state q, B keeps the mod state m.

| flop | next state |
|---|---|
| A (q) | ~(q \| m·p) |
| B (m) | q · mod_in (cell 4: q \| ~p4) |
| A, cell 4 | ~(q \| m·p3) · p4 |

Period = 2^n + Σ p_i·2^i over the active cells (n = 4 with p4 = 1, n = 3 with p4 = 0): N = p for 8–31
(with p4 = 0, p3 is 1 for every N in range and cell 4 ignores it).
With p4 = 0 cell 4 is loaded with (q = 0, m = 1) on every clock, so cell 3 sees mod-in high and is the
last cell; when p4 rises, cell 4 starts from the state it has in the active cycle of a 4-cell pass, so the
first 4-cell period is already right (15 → 16 needs no settling period).

## Restart
The band search restarts the divider at each of its 9 steps (`restart`, one logic cycle, from the logic's edge
at ckref's fall). The cell restart_hold (circuits/restart_hold.spice, shared with the dead-zone detector, which
instances its own) holds a ckref flop (TSPC with a keeper) that samples restart, and
hold = restart · ~(restart at the last ckref rise): it rises with restart and falls one flop delay after the
next ckref rise. restart's own fall, half a reference period later (the same edge at which cklogic rises), finds
hold already low, so it can't glitch; hold's rise is 10 ns from any ckref rise.

```
ckref    ‾‾‾‾|____________|‾‾‾‾‾‾‾‾‾‾‾‾|____________|‾‾‾‾‾‾‾‾
restart  ______|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________   (logic edge + 0.6 ns)
hold     ______|‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________________________   (falls 0.25-0.40 ns after ckref)
ckdiv    __|‾|___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__ ... __|‾|___             (forced high; next rise after p + 1 counted edges)
ckv      |‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|    cell 1 stopped while hold; counts again from the first edge after it
```

Held state (the chain's state at a ckdiv rise): q1 = 0, m1 = 0, q2 = 1, m2 = ckdiv = 1, q3 = 0, m3 = 1, q4 = 0,
m4 = 1. A cycle-level model of the chain gave it as the only state with cell 1 stopped (q1 = m1 = 0) from which
the first ckdiv rise comes a fixed count after the first q1 rise for every N of 8–31 (at ckv edge p + 1, edge 1
being the first counted) and every period after divides by p. The forcing stays off ckv:

| where | devices | why |
|---|---|---|
| cell 1, flop A | 3.36 µm series pfet (gate hold) on top of the stage-1 pull-up, 0.42 µm nfet c1A_a → vss | c1A_a low: q1 falls at the next ckv high and stays low; the wide pfet adds ~1/6 to the stack's resistance |
| cell 2 | pfet q2 → vdd, nfet mb2 → vss | its clock q1 is low, so stage 3 floats: no fight once q1 stops |
| cell 3 | nfets on both stage-1 nodes, pfets on both stage-2 nodes | its clock q2 is held high: its own stage 3 then drives q3 = mb3 = 0 |
| cell 4 | nfets q4 → vss, mb4 → vss | its clock q3 is low |
| control (cell restart_hold) | ckref buffer (two minimum inverters) 4, ckref flop + keeper 13, NAND 4, hold driver 2 | 23 MOSFETs, with the forcing devices 33 (mmd 163 → 196 when built in the mmd), wires 3 + 2 + 2 fF in the mmd; 1.26 µm of gate on ckref |

ckdiv forced high loads p into the register at hold's rise; p must be steady there (the search runs at integer N).
The release is asynchronous to ckv: the first counted edge is the first ckv rise more than ~0.44 ns (tt) after
ckref's rise (hold's fall, then enough of a ckv low phase for cell 1's stage 1). So the divider can't count from
the reference edge itself; the model (model/loop.py, `Plant`, `Blocks.restart_delay`) counts from the first
DCO edge later than restart_delay after the reference edge, ckdiv rising p periods after that edge and retime
taking it one edge on (tests/test_model_restart.py). restart_delay is 0.44 ns, from a development run of the
restart deck at tt with 14 restarts at N = 16 and ckv's phase to ckref stepped 30 ps a restart (ckv 812.8 MHz):
a ckv rise 454 ps or more after ckref's rise was counted, one 424 ps or less was not; every first period came
out p + 1 or p + 2 rises and every next one p (the first edge 20.44 → 21.64 ns across the step), no runt or
wrong count at the step at that resolution (with the flops on ckref itself, before their buffer: 361 / 329 ps). Finer than 30 ps it was not probed.

With restart low the circuit changes only by the series pfet in cell 1's pull-up and the forcing devices'
junctions; what that moved is under the bench table below.

Restart deck (`benches/divider_restart.sp`, run by the `divider` bench, figures printed, no row): refbuf from 50 Ω
with 1 ns edges, ckv a 60 ps pulse through two inverters at 820 MHz (its phase to ckref moves 0.6 T a restart),
mmd, retime, the DTC's input size and a driver into bbpd and dzd; four restarts timed as the logic makes them,
N = 16, 21, 9, 17 set one logic cycle before each. Each restart is checked: first output edge after p + 1 or p + 2
ckv rises from the release, the next period p, no dead-zone comparison from restart's rise to one reference period
after the release, the next comparison pairs the first feedback edge with the next reference edge, sign low.
Development runs of that deck alone (`signoff sim` on a scratch configuration of the five cells, schematic),
105–158 s of ngspice CPU at tt (as loaded), with the flops clocked through their ckref buffer (this tree):

| corner | restart_errors | first edge, N = 16, ns | beyond N periods, ns | hold falls after ckref, ps | dzd's, ps | first ckv rise after ckref: counted / not |
|---|---|---|---|---|---|---|
| tt | 0 of 4 | 21.21 | 0.97–1.94 | 300 | 219 | 0.66, 1.15 / 0.17, 0.42 |
| ss_cold | 0 of 4 | 21.25 | 1.01–1.98 | 398 | 293 | 0.61, 1.10 / 0.13, 0.37 |
| ff_hot | 0 of 4 | 21.17 | 0.68–1.65 | 248 | 182 | 0.43, 0.67, 1.16 / 0.18 |

With the flops on ckref itself (the first version) the same runs gave 0 of 4 at each corner and hold 73–107 ps
earlier (226 / 291 / 191 ps).

"Beyond N periods" is the first edge less N ckv periods: the wait for the first counted edge (up to one period and
a bit) plus ckdiv's delay from its clock edge.

The whole bench with the restart in (`signoff sim signoff/sulvo.toml divider`, schematic, the DTC extracted, two
ngspice at once, nothing else on the machine):

| corner | ckv MHz | modulus errors | moduli | periods | retime errors | loop-rate errors / periods | held high / low, V | restart errors | ngspice CPU-s (restart deck) | wall min |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 1776.3 | 0 | 24 | 42 | 0 | 0 / 48 | 1.054 / 0.679 | 0 of 4 | 1537 (138) | 13.1 |
| ss_cold | 1080.7 | 0 | 24 | 42 | 0 | 0 / 48 | 0.930 / 0.044 | 0 of 4 | 1419 (122) | 12.8 |

Both are this tree (the flops behind their ckref buffer); the machine was loaded by other work during the ss_cold
run, so its CPU and wall time are high. Against the first version (flops on ckref itself: ff_hot 1378 CPU-s,
ss_cold 902) every figure other than the restart deck's and power (ff_hot 0.3299 against 0.3297 mW) came out
digit for digit. The restart deck's figures in the bench are those of the
development runs above, digit for digit. Against the tree before
the restart (the loop-rate decks alone, ss_cold, both trees on this machine): the held-high register output's dip at
ckdiv's rise at 1000 MHz went from 0.983 to 0.930 V (pr2; mid-rail is 0.855 V), at 500 MHz from 1.093 to 1.166 V;
ckv to ckdiv went from 390 to 397 ps (the forcing devices' junctions on q2 and mb2). Every period still divides by
the N held. Not run with the restart in: tt.

With the static register, cell 4's keepers and the restart generator as the cell restart_hold (`signoff sim -j 1`,
schematic, the DTC extracted, two ngspice at once beside other work; the first row the tree of 1efee37, the same
machine and day):

| corner | ckv MHz | modulus errors | moduli | periods | retime errors | high, low min ns | mmd+retime mW | restart errors | first edge N = 16, ns | hold / dzd hold fall after ckref, ps | ngspice CPU-s | wall min | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, before | 1461.8 | 0 | 24 | 42 | 0 | 1.377–2.072, 4.093 | 0.2216 | 0 of 4 | 21.209 | 299.65 / 219.34 | 311 | 3.1 | base_divider_tt |
| tt | 1461.9 | 0 | 24 | 42 | 0 | 1.383–2.075, 4.088 | 0.2319 | 0 of 4 | 21.195 | 299.66 / 223.21 | 316 | 3.1 | divider_tt |
| ss_cold | 1080.7 | 0 | 24 | 42 | 0 | 1.869–2.807, 5.533 | 0.1458 | 0 of 4 | 21.235 | 398.07 / 297.97 | 289 | 2.7 | divider_ss_cold |
| ff_hot, before | 1776.3 | 0 | 24 | 42 | 0 | 1.136–1.707, 3.365 | 0.3299 | 0 of 4 | 21.165 | 248.37 / 181.81 | 328 | 3.3 | base_divider_ff_hot |
| ff_hot | 1776.3 | 0 | 24 | 42 | 0 | 1.140–1.709, 3.362 | 0.3450 | 0 of 4 | 21.154 | 248.38 / 185.53 | 332 | 3.3 | divider_ff_hot |

The static register costs 4.6 % more power in the divider at 1776 MHz (0.330 → 0.345 mW, ff_hot) and 4.6 % at tt.
ckdiv comes 11–14 ps earlier (beyond-N 0.955–1.926 ns at tt against 0.968–1.940): the register's clock load on it
fell from 12.6 to 8.8 µm of gate. The DZD's hold falls 4 ps later: the shared cell's 2:1 hold driver (the divider's
load) loads its NAND more than the DZD's 0.84/0.42 driver did. ss_cold has no run of the tree before on this day.

## Output and p timing
- ckdiv = m2: high for one cell-1 cycle, 2 ckv periods (3 when p0 = 1).
- The swallow decisions of one pass (cell 1, 2, 3, 4 in that order) all fall after m2's rising edge and
  before the next one, so p registered on ckdiv's rise sets the length of the period that edge starts.
- Critical path: ckv → q1 → m2 → p register → cell 1's flop A before the ckv edge 2 periods after m2's
  clock edge.

## Size and budget
| part | MOSFETs |
|---|---|
| code drivers (p0..p3 one inverter, p4 two) | 12 |
| p register, 5 static flops (14 each) and ckdiv's inverter | 72 (45 as TSPC) |
| cells 1–3 (13 + 11 + mod-out inverter) | 78 |
| cell 4 (16 + 12 + 2, with the stage-2 keepers) | 30 |
| restart: the restart_hold cell 23, forcing devices 10 | 33 |
| retime (TSPC + output inverter) | 11 |
| **total** | **236** (207 with the TSPC register; budget about 150) |

## Measured (bench `divider`)
Driven by the dco cell, all codes 0 (its highest frequency):

| corner | ckv MHz | modulus errors | moduli | retime errors | retime clk-q into DTC ps | ckdiv high ns | low min ns | mmd+retime mW |
|---|---|---|---|---|---|---|---|---|
| tt | 1515 | 0 | 24 | 0 | 64 | 1.33–2.00 | 3.95 | 0.23 |
| ff_hot | 1901 | 0 | 24 | 0 | 54 | 1.06–1.60 | 3.14 | 0.35 |
| ss_cold | 1064 | 0 | 24 | 0 | 83 | 1.89–2.85 | 5.62 | 0.13 |

Bench time with the dco cell: 11.3 min at tt, 12.9 at ff_hot, 12.6 at ss_cold (two ngspice at once, shared host).
With the loop-rate decks added (`signoff sim`): 7.6 min at tt, 8.6 at ss_cold, 8.4 at ff_hot, the figures above
unchanged (ckv 1514.7 / 1064.2 / 1900.6 MHz, 0 modulus and retime errors, 24 moduli, 102 periods).
With the loop-rate decks beside the DCO pre-run and their pulse pre-runs at T/40 (`signoff sim`, tt, load 6–9): 7.7 min against 8.3 before, ngspice CPU 843 against 852 s (DCO pre-run 75, stepped decks 268 and 310, DTC deck 65–81, loop-rate decks 108), figures identical (ckv 1462 MHz). The stepped decks' output edges run 0.61 ns off plan by their end at tt: the pre-run's 12 ps step reads ckv at 684.0 ps, their T/40 at 684.6 ps.

42 periods, from 102 (`signoff sim`, development runs divider-tt, divider-ss_cold and divider-ff_hot, schematic):
each of 8–31 for one period, straight after p changed from the modulus before (8–25 in one deck,
26–31 in the other, with the pairs), the three pairs 6 periods each (10 before), the pre-run 120 ns (160 before; the
period it reads over 60–120 ns came within 0.03 % of the 120–160 ns one in the sign-off run of 1497f5f). Stepped
decks 394–396 ns at tt (786 and 875 before), 483–486 at ss_cold, 342–344 at ff_hot. ngspice CPU of the bench
against that sign-off run:

| corner | CPU-s, run → cut | at the run's CPU a time point | changed decks' time points | wall, cut (load ~6) |
|---|---|---|---|---|
| tt | 2355 → 1096 | 1429 (−39 %) | 110 817 → 56 451 | 10.2 min |
| ss_cold | 2212 → 1079 | 1290 (−42 %) | 105 286 → 52 176 | 10.2 min |
| ff_hot | 2430 → 1189 | 1492 (−39 %) | 114 736 → 59 077 | 11.3 min |

The raw CPU fell further than the time points because this machine was less loaded than in CI: the decks left as
they were (loop rates, their pre-runs, the DTC deck; the same time points) ran at 0.78–0.82 of that run's CPU.
Figures: 0 modulus errors, 24 moduli, 42 periods, 0 retime errors at each corner; ckv 1461.8 / 1080.7 / 1776.3 MHz
(1462.0 / 1080.9 / 1776.4 from the 160 ns pre-run); the loop-rate and DTC figures identical to that run's. The
p changes lay at least 2.68 / 3.62 / 2.24 ns from an output edge, against the 1 ns guard.

The stepped decks and the retime-into-DTC deck from the pre-run's last point (a warm start: every node of the
pre-run at 120 ns as `.ic`, the DCO's supply steady, the DTC's nodes, which the pre-run does not hold, from the
`.ic` operating point; the pre-run writes its vectors once, binary, and the bench reads their last point and deletes
the file): the DCO's start-up and drain settling is simulated once instead of four times. The first p change lies
at least 0.5 ns past the warm point (one START_N period later where it would fall before it); the DTC deck goes to
N = 8 at the stepped decks' first change and is judged from 10 ns after it over 30 ns (70–100 ns from power-up
before). Runs `signoff sim signoff/sulvo.toml divider --corner C --out build/sim/divider-C-warm` (tt: `-warm`, the
stepped decks only, and `-warm2`, the DTC deck too; ss_cold the same; ff_hot: `-warm`, all) against the
clean-clone CI run of e848b44:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| stepped decks, time points | 23 497 / 23 581 → 16 476 / 16 560 | 21 278 / 21 368 → 16 726 / 16 811 (the first change one START_N period later) | 24 811 / 24 895 → 16 279 / 16 363 |
| stepped decks, CPU-s side by side (by hand, sign-off's `.spiceinit`, two at once, load 6–8) | 103.5 → 74.6, 96.4 → 67.2 | | |
| DTC deck, time points | 5 866 → 2 640 | 4 343 → 2 308 | 7 124 → 2 922 |
| pre-run, CPU-s side by side (load 3–8) | 43.6 → 46.4 (writing 109 MB; its waves byte for byte) | | |
| modulus errors, moduli, periods, retime errors | 0, 24, 42, 0: equal | equal | equal |
| retime lag (ps) | 71.289 → 71.238 | 90.253 → 90.329 | 61.360 → 61.381 |
| retime into the DTC (ps) | 78.847 → 78.904 | 100.478 → 99.765 (`-warm2`) | 68.119 → 68.052 |
| ckdiv high min–max, low min (ns) | 1.38298–2.07513 → 1.38301–2.07516, 4.0880 → 4.0875 | 1.86858–2.80651 → 1.86864–2.80588, 5.5327 → 5.5286 | 1.14041–1.70875 → 1.14047–1.70875, 3.3615 → 3.3611 |
| mmd + retime power (mW) | 0.231941 → 0.231867 | 0.145798 → 0.145806 | 0.344945 → 0.344913 |

ckv (the pre-run) and the restart deck's figures equal at each corner. The timing figures move by up to 4 ps and
the power by 0.03 %: the decks now run on from a state the pre-run reached at its 12 ps step, where before they
ran the same 120 ns at their own T/40 (the DTC deck: its DTC from an operating point, then 10 ns). The lag into
the DTC is the median of 3–4 edges whose lags alternate between two levels about 4 ps apart at ss_cold (97.5–98.0
and 101.4–101.6 ps in both runs; the T/40 step is 23 ps there): its −0.71 ps there is that scatter.

Driven by a pulse through two inverters (`DIVIDER_PULSE_MHZ`), for margin and before the dco cell was in:

| corner | ckv MHz | modulus errors | moduli | retime errors | retime clk-q into DTC ps | ckdiv high ns | low min ns | mmd+retime mW |
|---|---|---|---|---|---|---|---|---|
| tt | 1100 | 0 | 24 | 0 | 67 | 1.83–2.75 | 5.44 | 0.16 |
| ss_cold | 1100 | 0 | 24 | 0 | 86 | 1.83–2.75 | 5.44 | 0.14 |
| ss_cold | 1500 | 0 | 24 | 0 | 87 | 1.34–2.02 | 3.98 | 0.19 |
| ff_hot | 1800 | 0 | 24 | 0 | 56 | 1.12–1.68 | 3.32 | 0.33 |
| ff_hot | 2500 | 0 | 24 | 0 | 56 | 0.81–1.22 | 2.39 | 0.45 |
| ff_hot | 450 | 0 | 24 | 0 | 59 | 4.46–6.68 | 13.3 | 0.09 |

102 output periods each: 8–31 held 3 periods, then 15/16, 16/17, 20/21 alternating every period (10 each).
450 MHz at ff_hot checks the dynamic nodes: the p register floats for up to 60 ns (N = 31) while ckdiv is low.

## At the loop's rates (bench `divider_rates`)
The DCO decks run ckdiv at 4–16 ns periods; in the loop ckdiv runs at 50 MHz, and the p register holds its
outputs through most of each period (up to 22 ns at N = 11, 500 MHz): dynamically while it was TSPC. Two
more decks step p every output period at the loop's rates: 10/11 at 500 MHz and 20/21 at 1000 MHz, 24
periods each, the clock from a PULSE (60 ps edges) through two inverters (2/1 µm, then 4/2 µm), p from
PWL sources through minimum inverters, changed mid-period, retime loaded by the DTC's input size. p0
toggles every period; p1..p4 are held, high at one rate and low at the other, so every register bit is
held in both states. Each period is counted against the N the register held (`loop_rate_errors`, own row
max 0; `loop_rate_periods`, own row min 44 of 48 planned, a planned period not checked counting as an
error). The held outputs' extremes are reported (`register_held_high_min_v`, `register_held_low_max_v`).

With the TSPC register (the tree before the static one): schematic, bench `divider` (`signoff sim`) at each
corner; tt's held levels re-read from that run's waves after a fix to the window they are read over (from the
first edge that loads the stepped pair):

| corner | loop_rate_errors | loop_rate_periods | held high, lowest V | held low, highest V | bench minutes |
|---|---|---|---|---|---|
| tt | 0 | 48 | 1.04 (pr2, 1000 MHz) | 0.12 | 7.6 (machine's load ~8) |
| ss_cold | 0 | 48 | 0.98 | 0.04 | 8.6 (load ~15) |
| ff_hot | 0 | 48 | 1.06 | 0.68 (pr1, 1000 MHz) | 8.4 (load ~20) |

Every period divided by the N held, but the margins were thin: a held-high output dipped to 0.93–1.06 V for
~40 ps at each ckdiv rise (the stage-3 race of a TSPC flop whose input stays 1; 0.930 V at ss_cold with the
restart in), and at ff_hot a held-low output, floating while ckdiv was low, leaked up to 0.68 V by the end of a
20 ns period, against the cells' nfet thresholds of ~0.4 V at 125 °C. One wrong p bit is a phase step of a whole
DCO period.

### Static register
Each bit is a master-slave flop on ckdiv's rise, inverting, so the code drivers stay as they were (pr0..pr3 = p0..p3,
pr4b = ~p4): master, a clocked inverter from the driver, open while ckdiv is low, kept by a weak inverter while it
is high; slave, a transmission gate from the master's inverter, open while ckdiv is high, an output inverter and a
weak inverter keeping its input while ckdiv is low. One inverter (1.68/0.84) gives ckdivb for the ten clocked
gates. Every node is driven or kept through the whole period, so a held output sits at its rail (within 7–36 mV
in the runs below: the cells' switching couples in). 14 MOSFETs a bit,
72 with the clock inverter (45 as TSPC); wires 1–1.5 fF on each output, 2 fF on ckdivb.

Keepers: pfet w 0.42 l 1, nfet w 0.42 l 2. With l = 1 for both the nfet won the write-high fights at ss_cold: a DC
deck of each fight (kit models, scratch) read the master's pull-up (two 0.84 pfets in series) at 0.53 V and the
slave's (a 0.84 pfet through the gate) at 0.62 V against it, under the next inverter's threshold; with l = 2 both read
1.35 V (tt 1.53, ff_hot 1.68), and the pull-downs reach 0.04–0.08 V against the l = 1 pfet at every corner.

The register's load time, ckdiv's rise to pr0's (the 1000 MHz deck's waves, 23 loads, read by a one-off script, no
figure of the bench): 177–266 ps at tt (74–109 ps as TSPC, run base_rates_tt on the tree of 1efee37), 143–201 ps at
ff_hot, 248–457 ps at ss_cold (the write-high against the keeper). Cell 1 takes pr0 at the second ckv edge after the
one that raised ckdiv: at the DCO's highest frequency that leaves ~0.88 ns after ckdiv's rise at ff_hot (1776 MHz,
ckv to ckdiv 0.24 ns) and ~1.47 ns at ss_cold (1081 MHz, 0.39 ns). The divider bench at the DCO's highest frequency
(codes 0) counts every modulus right at tt and ff_hot (table below).

With the static register, cell 4's flop A ran wrong at ff_hot, which the TSPC register had hidden: N = 16 at
500 MHz alternated 16 / 8 ckv periods (the 500 MHz pre-run, not judged, in the nominal run; restarted by hand from
the held state, the same), and mismatch sample 2 of five at ff_hot miscounted 14 of 24 periods at 1000 MHz (20 / 21
read 12 / 13). While q3 is high (4 ckv periods, 8 ns at 500 MHz) c4A_a, cut from its pull-up, leaked to ~0.5 V and
drained the floating c4A_b, so q4 rose (probe of the 500 MHz pre-run at ff_hot, scratch). Its pull-down n1e has
pr4b on its gate: the TSPC register's held-low pr4b leaked to 0.25–0.30 V there and kept c4A_a down; the static
pr4b sits at 0 V. A weak pfet (w 0.42, l 1) keeps c4A_b high while q4 is low, and c4B_b while mb4 is low (+2
MOSFETs); with them the nominal pre-runs read 16, 16, 16 and all five ff_hot samples 0 of 48.

Schematic, bench `divider_rates` (`signoff sim -j 1`, two ngspice at once, other work on the machine), this tree:

| corner | loop_rate_errors | loop_rate_periods | held high, lowest V | held low, highest V | ngspice CPU-s | run |
|---|---|---|---|---|---|---|
| tt, TSPC (tree of 1efee37) | 0 | 48 | 1.064 | 0.119 | 81.7 | base_rates_tt |
| tt | 0 | 48 | 1.793 | 0.026 | 89.9 | rates_tt |
| ss_cold | 0 | 48 | 1.703 | 0.018 | 86.0 | rates_ss_cold |
| ff_hot | 0 | 48 | 1.883 | 0.036 | 84.7 | rates_ff_hot_mc (nominal) |

Mismatch (`--samples 5 -j 1`, seeds 1–5, runs rates_tt_mc, rates_ss_cold_mc, rates_ff_hot_mc): 0 errors and 48
periods in every sample at each corner; held high at least 1.7926 / 1.7026 / 1.8826 V and held low at most
0.0272 / 0.0205 / 0.0363 V at tt / ss_cold / ff_hot; every pre-run's periods at 16 after its first (14–18, start-up).
Before cell 4's keepers ten tt samples read 0 errors each (a run that started its eleven runs at once).
The fault mmd_pbit_order on a patched copy of this tree, `divider_rates` at tt: loop_rate_errors 48 (all 40 periods
checked wrong, 8 planned not checked), loop_rate_periods 40 (run fault_rates_tt).

The loop-rate decks from their pulse pre-run's last point (a warm start, as the divider bench's stepped decks: every
node of the pre-run as `.ic`; the pre-run writes its vectors once, binary, and the bench reads the last point and
deletes the file). The pre-run is 56 periods of its pulse (112 ns at 500 MHz, 56 ns at 1000 MHz), so the pulse runs
on in the same phase from the deck's t = 0; a warm point off the pulse's period is refused. The first p change is
the same as before (126.4 / 63.4 ns at tt, past the warm point by more than 0.5 ns). Runs `signoff sim
signoff/sulvo.toml divider_rates --corner C --out build/sim/rates-C-before` (this tree before the change) and
`rates-C-warm`, one after the other, load 1.2–2.2:

| | tt | ss_cold |
|---|---|---|
| stepped decks, time points (500 / 1000 MHz) | 18 222 / 29 636 → 15 127 / 26 727 | 17 043 / 29 295 → 14 075 / 26 383 |
| ngspice CPU-s, the four decks | 92.9 → 81.3 (stepped decks 30.7 / 51.0 → 26.5 / 43.5) | 98.0 → 87.8 (31.3 / 51.8 → 27.2 / 47.1) |
| loop_rate_errors, loop_rate_periods, register_held_high_min_v | 0, 48, 1.79268: equal | 0, 48, 1.70321: equal |
| register_held_low_max_v | 0.0257744 → 0.0257745 | 0.0182747 → 0.0182746 |

The pre-runs' points are equal (2 918 / 3 109 at tt). The fault mmd_pbit_order on this tree (the patch applied
in place, `divider_rates` at tt, run `fault-rates-tt-warm`, 84.4 CPU-s): loop_rate_errors 48, loop_rate_periods
40, as before. ff_hot after the change only (`rates-ff_hot-warm`, load 1.3–1.7): 17 690 / 29 539 → 14 662 / 26 627
time points against the CI run of e848b44 (whose decks and points the runs before the change repeat at tt and
ss_cold), every figure equal to that run's (1.88307 and 0.0355589 V), 78.2 CPU-s against that run's 84.1 at its
load. The mismatch samples were not run.

## Problems met
| symptom | cause | fix |
|---|---|---|
| pre-run counted 32 ckv edges a period at N = 16 (tt) | the dco placeholder ran at ~3.9 GHz with a 0.72–1.6 V swing, outside any divider's range | developed against a pulse through two inverters (`DIVIDER_PULSE_MHZ`), 1.1 GHz at tt and ss_cold, 1.8 GHz at ff_hot; the final runs use the dco cell once it was in |
| 40 ns pre-run took 2.5 min | the dtc cell (371 MOSFETs, 84 R/C) costs ~40 ms a time point against 5.6 ms without it | dtc loads retime in one 40 ns deck at N = 8; the long decks use its stated input size (inverter 1/2 µm) |
| tt bench 7 min | main decks kept the pre-run's 12 ps step cap | step T/40: periods are counted from interpolated edges, not timed to the ps |
| `register_held_high_min_v` read −0.44 V at tt | the held levels were read from the first p change, before the register loaded the stepped pair, so they took bits still switching from N = 16 | read from 1 ns after the first output edge that follows the first change |
| With the instanced DCO bank the divider bench's DTC deck ran 26 minutes at tt for 40 ns and did not finish (ss_cold and ff_hot ran as before). | The deck started the DCO from `.ic v(xdco.n1)=0`, which is no operating point of the ring. | The DCO starts on its own supply's 5 ns ramp; the pre-run lasts 160 ns and reads the period from 80 ns, after the bank's drains settle; the DTC deck runs 100 ns and is judged from 70 ns. |
| The bench cost ~39 ngspice CPU-minutes a corner in the sign-off run of 1497f5f, 71 % in the two stepped decks. | Each modulus held 3 periods (one after the change, two reloading the same p), 10 periods a pair, and every DCO deck runs the 160 ns pre-run's start again. | One period a modulus, 6 a pair, a 120 ns pre-run: 42 periods, −39 to −42 % CPU at the run's cost a point; rows met at each corner (table above). |
