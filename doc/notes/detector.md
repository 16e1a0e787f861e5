# Reference buffer, BBPD and DZD: design notes

## Blocks
```
ref_in ─► inv 2/4 ─► inv 5/10 ─┬─► ckref ──┬─► bbpd: inv ckfb → fbb ─► StrongARM (clock ckref, fbb vs vref = 2/3 vdd)
 (50 Ω, 1 ns)                  │           │          └─► NAND SR latch ─► inv ─► early
                               └─► inv 1/2 ─► cklogic
                                           └─► dzd:  UP flop (ckref), DN flop (ckfb), D = 1
                                                      rst = nor(b_up, b_dn) + 2 inv ─► out flop clock
                                                      rst_ff = rst + 2 inv ─► flop resets
                                                      first = UP or DN ─► inv ─► 28 kΩ high_po ─► 15 fF MIM ─► inv (LVT) ─► late
                                                      out  = late sampled on rst's rise (TSPC + keeper)
                                                      sign = DN sampled on ckref's rise (TSPC + keeper)
                                                      restart ─► ckref flop ─► hold: a_up, a_dn low (PFD cleared)
```

| block | MOSFETs | other devices |
|---|---|---|
| refbuf | 6 | wire load 6 fF on ckref |
| bbpd | 23 | 2 xhigh_po (70 k + 140 k), MIM 200 fF on vref, MIM 4.5 fF on fbb |
| dzd | 91 | 1 high_po (28 k), 1 MIM 15 fF |
| total | 120 | |

- BBPD: `early` = 1 when ckfb rose before ckref. The single inverter on ckfb keeps the comparator's
  kickback off ckfb, and its delay (set by the 4.5 fF MIM) cancels the comparator's aperture, so the zero
  sits near 0 ps. A 2/3-vdd reference gives the input pair ~0.3 V more overdrive than vdd/2: at ss_cold the
  vdd/2 version decided 160 ps late.
- DZD: out = 1 when the earlier flop's pulse, delayed by the window line, is already high when the reset
  fires: tau_dz ≈ line delay − reset-path delay. The window line is a poly-R/MIM RC (high_po has a positive
  tempco) read by an LVT inverter whose threshold sits on the RC's steep part; the reset path is gate delay.
  Their difference spreads 1.25:1 slow and 0.8:1 fast against tt.
- sign comes from DN at ckref's rise, so a cycle slip (two edges of one input between two of the other)
  keeps the PFD's sign.

## Restart (DZD)
The band search's `restart` (one logic cycle from the logic's edge at ckref's fall) clears the PFD so that the
edge it restarts on makes no comparison and the divider's first edge pairs with the next reference edge. The DZD
instances its own copy of the divider's cell restart_hold (circuits/restart_hold.spice: ckref flop, NAND and hold
driver): hold = restart · ~(restart at the last ckref rise). hold pulls a_up and a_dn low and cuts their precharge (a series pfet on top of each flop's
pull-up; the precharge has a whole low phase, so its speed is no one's path). UP and DN stay 0, no reset pulse
comes, so the out flop keeps its last decision and sign samples DN = 0 (late). hold falls 0.18–0.29 ns after
ckref's rise, with ckref high: a_up waits for ckref's fall to precharge, so that rise never sets UP; a_dn
precharges once the held divider's ckfb falls, long before its first edge (p + 1 ckv periods on).

```
ckref    ‾‾|__________|‾‾‾‾‾‾‾‾‾‾|__________|‾‾‾‾‾‾‾‾‾‾|____
restart  ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|________________________
hold     ____|‾‾‾‾‾‾‾‾‾‾‾|__________________________________   UP, DN cleared; no compare at this ckref rise
ckfb     _|‾|__|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________________|‾|_________   (held divider: high; first edge p + 1 periods on)
rst      _|‾|___________________________________|‾|_________   next comparison: this ckref rise with that edge
```

The BBPD is not restarted: at the restart edge it reads ckfb high (the held divider), i.e. early; the logic ignores
early during the search. The restart deck's figures are in the divider note (mmd.md, Restart): 0 comparisons
from restart's rise to a reference period after the release, the next one 0.14–0.22 ns after the later of its two
edges, sign low, at tt, ss_cold and ff_hot. Added: 27 MOSFETs (dzd 64 → 91), the flop clocked through two
minimum inverters (1.26 µm of gate on ckref).

With restart low, bench `detector` at tt (`signoff sim`, schematic; the tree before the restart run beside it on
this machine, and a trial with the restart flop's clock tied low):

| figure | before | flop on ckref | flop through the buffer (this tree) | flop's clock tied low (trial) |
|---|---|---|---|---|
| bbpd_zero_ps | −6.07 | −5.39 | −6.11 | −6.19 |
| tau_dz_ps | 380.55 | 386.51 | 386.40 | 380.56 |
| dz_lo_ps / dz_hi_ps | −381.60 / 379.49 | −384.15 / 388.87 | −384.55 / 388.25 | −381.73 / 379.40 |
| dzd_zero_ps | −1.05 | 2.36 | 1.85 | −1.16 |
| dz_hysteresis_ps | 15.7 | 11.1 | 13.0 | 15.7 |
| out_errors (of 132) | 2 | 0 | 0 | 2 |
| ckref 10–90 % rise, ps | 81.9 | 84.9 | 83.3 | 81.9 |

The buffer puts the BBPD zero back (it follows ckref's edge); the window's 6 ps wider τ_dz and 3 ps move of its
centre do not follow ckref's edge: they come with the flop clocking (gone with its clock tied low) and their path
is not found yet. The loop, model and spur benches measure the window at their own run, so they take it as it is;
the gate count of the window line was not touched to pull it back.

With the restart generator as the shared cell restart_hold (its hold driver 1.68/0.84, the divider's, where the DZD
had 0.84/0.42), bench `detector` at tt (`signoff sim -j 1`, schematic; runs detector_tt, and base_detector_tt on the
tree of 1efee37 the same day): bbpd_zero −6.1131 ps (−6.1134 before), dzd_zero 1.8461 (1.8457), τ_dz 386.40,
dz_lo / dz_hi −384.55 / 388.25, hysteresis 13.0 ps, 0 errors of 132 comparisons, ckref 83.27 ps, all as before;
124 ngspice CPU-s both. The restart deck (bench `divider`, tt): 0 of 4, the DZD's hold falls 223.2 ps after ckref
(219.3 before: the larger driver loads the NAND more than the DZD's four gates gain); mmd note.

## Measured (bench `detector`, schematic, wire loads as listed)
One transient of 63 comparisons (coarse: ±5 … ±800 ps, alternating sign), then one of 131 (fine: the BBPD
bracket at ~1.2–1.5 ps, each window edge ±14 ps at 2 ps, then each edge again at 4 ps with every probe
preceded by a comparison inside the window). Offsets are ckfb − ckref at mid-rail at the block pins.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bbpd_zero_ps (target ±5) | −0.7 | −4.8 | +11.2 |
| bbpd_resolution_ps | 1.2 | 1.5 | 1.2 |
| bbpd_clk_q_ns (≥ 10 ps from the zero) | 0.21 | 0.28 | 0.17 |
| decisions later than 1 ns (all within ps of the zero) | 0 | 2 (≤ 4.0 ps) | 0 |
| dz_lo_ps / dz_hi_ps | −380.3 / 397.1 | −462.5 / 498.8 | −300.6 / 322.1 |
| tau_dz_ps | 388.7 | 480.6 | 311.4 |
| dzd_zero_ps | 8.4 | 18.2 | 10.8 |
| dz_hysteresis_ps | 6.9 | 27.4 | 9.2 |
| sign_errors / out_errors / out=1 inside | 0 / 0 / 0 | 0 / 1 / 0 | 0 / 0 / 0 |
| ckref 10–90 % rise / fall, ps | 78 / 66 | 76 / 60 | 85 / 73 |
| cklogic 10–90 % rise / fall, ps | 51 / 41 | 54 / 40 | 53 / 43 |

The ss_cold out error is the hysteresis: a coarse comparison 13 ps outside dz_lo, right after one inside
the window, gave out = 0. The BBPD zero misses its ±5 ps target at ff_hot, likely because the fbb
inverter's delay shrinks more at ff_hot than the comparator's aperture does.
Not run: mismatch (offset from device area estimated below 1 ps: fbb slews ~15 mV/ps into the pair),
noise (refbuf's added jitter is left for the noise part), layout.

## Problems met
- BBPD zero +160 ps at ss_cold / comparator slow with ckfb against vdd/2 (0.2 V overdrive cold) /
  reference raised to 2/3 vdd; the zero now spans 16 ps over the three corners.
- BBPD zero −31 ps, then +19 ps / two-inverter data buffer too slow, one inverter too fast / one small
  inverter with a 4.5 fF MIM, compared on the other side of the pair.
- Window 0.61 to 1.79 of tt over corners (231–676 ps) with a four-inverter MIM-loaded line / gate delay
  throughout / RC line of high_po and MIM.
- RC line left out = 1 everywhere / three inversions from `first` to `late` / removed one inverter.
- RC line still spread 2.5:1 in its last stage / receiving inverter's low threshold on the RC's slow tail /
  4:1 LVT inverter (pfet_01v8_lvt needs l ≥ 0.35 µm: "could not find a valid modelname" at 0.15).
- Window edges 40 ps asymmetric at ss_cold / reset NOR's stacked pull-up: the last input to arrive saw a
  different path on each side / pull-up as two stacks in opposite order.
- out wrong 13 ps outside an edge when the previous comparison was inside the window (hysteresis) / the
  TSPC's last stage has to flip its state against the keeper in a short reset pulse while D is marginal /
  reset pulse widened (flops reset from rst_ff, two gates later), keeper l = 2 µm, stage-1 nfet 1 µm. The
  edge still depends on the previous decision (printed as `dz_hysteresis_ps`).
- Run stopped with "Timestep too small" on the ckfb source / a PWL breakpoint coincided with the ref
  PULSE's / PWL times moved by 0.37 ps.
- Fine pass missed the BBPD zero at ss_cold / the measured-to-intended offset is a few ps off its median
  where the two edges meet / fine offsets placed by interpolating the coarse pass's map.

Bench time at tt: 5.4 min (two transients, 196 comparisons) on a shared machine at load 6–8; ~3 min
unloaded for a shorter earlier version.

## Time step and the BBPD zero
The fine pass of the last sign-off run's model bench at tt (schematic), rerun with only the step control
changed (coarse pass as run). The BBPD zero is not converged at the bench's 20 ps largest step: most of
the move is in the measured ckfb - ckref offsets (the same source offsets read ~2 ps more negative).

| largest step, trtol | bbpd_zero, ps | dz_lo / dz_hi, ps | CPU of the fine pass, s (shared machine) |
|---|---|---|---|
| 20 ps, 7 (the bench) | −6.07 | −381.60 / 379.49 | 108 |
| 10 ps, 7 | −8.44 | −381.50 / 379.45 | 207 |
| 40 ps, 7 | −5.30 | −382.94 / 379.14 | 62 |
| 40 ps, 0.3 | −8.34 | −381.52 / 379.31 | 83 |
| 100 ps, 0.3 | −8.47 | −381.63 / 379.43 | 51 |

The bench keeps 20 ps: a 100 ps step with trtol 0.3 takes 0.47 of the fine pass's CPU (0.58 of the
coarse pass's) and lands within 0.03 ps of the 10 ps run, but moves the zero 2.4 ps from the figures the
loop, model and spur runs were set against.

The whole detector bench with that setting (`.option trtol=0.3`, 100 ps largest step), development runs of the merged
head on the schematic: tt BBPD zero −8.47 ps, 0 BBPD errors, τ_dz 380.66 ps; ss_cold −19.72 ps, 0 errors, τ_dz
480.75 ps; ff_hot 3.38 ps with 1 BBPD error (a decision on the wrong side more than 2 ps from the zero), τ_dz
312.36 ps. Not adopted: the wrong decision at ff_hot is not understood, and the loop, model and spur figures were
set against the 20 ps step's window.

The sweep deck saves only the six waves the bench reads (`.save`): the same points and values, bit for bit, 2.2 %
less CPU (119.6 against 122.3 s, the spur bench's coarse pass at tt, the two decks side by side); it runs in the
detector, loop, model and spur benches. A comparison costs ~1020 time points, nearly all at the 20 ps largest step,
so a deck's CPU follows its count of comparisons. Tried and not used: a stop in `.control` after the upper edge's
second outside comparison (the window's fine pass; stops on node levels and resumes, since a stop on time sets a
breakpoint) cut 10 % of the fine pass at tt and none in five of the record's eight spur runs, where the edge lies
at or past the last step; its first stop came back as "Too many iterations without convergence" and the run left
the record's values in the 10th digit 11 comparisons after a resume. Also tried (a trial script, not in the tree):
the loop's window from a coarse pass of 37 comparisons against 63 (no points past 600 ps, none from 40 to 225 ps)
took 70.3 s against the full pass's 95.7 s at tt, at about the same load, and left the BBPD zero 0.14 ps and the
window's edges under 0.001 ps from the record, yet the spur bench's model on the record's DTC tables then moved its
worst spur 0.9 dB (k4 8.7 dB) and the gain error from 0.0726 to 0.0639 %: not used.

In four of the eight spur runs of the CI run of 28b2bd3 (ff_hot, ss_cold, tt samples 1 and 4) the fine pass's
lower-edge steps all read outside the window: dz_lo rests on a coarse comparison, its bracket 23 ps wide (0.5–2 ps
at tt and samples 2, 3 and 5), so there dz_lo is known to ±12 ps, τ_dz and the window's centre to ±6 ps.
