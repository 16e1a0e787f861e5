# The loop on a supply that moves: design notes

The supply rows (`supply_step_lock`, `supply_drift_lock`, `supply_ripple_spur`) run the sampled loop model on
this corner's measured supply transfers. The model is `model/supply.py`, the decks that measure the transfers
`sulvo/characterise/supply.py` (decks `benches/supply_*.sp`), the studies `sulvo/studies/supply_transfers.py`
(the decks at one corner, a bench of its own) and `sulvo/studies/supply_loop.py` (the scenarios on a model run's
blocks).

## Model
- **vdd**: sampled 20 times a reference cycle (1 ns): a step (30 mV up, 10 µs later down, 100 ns linear edges),
  a drift (from the corner's vdd at 180 mV/ms to the nearer end of 1.71–1.89 V, to the other end in 1 ms, back
  in 1 ms, back to the corner's vdd: 3 ms at tt, 2 ms at ss_cold and ff_hot), a sine (10 mV at 100 kHz, 1 MHz or
  10 MHz). Each starts after 5000 cycles at constant vdd (the cold start from reset in the shipped registers,
  locked at 812.5 MHz in 627 cycles at tt).
- **Rails**: u(t) = H * (vdd(t) − vdd(0)), applied by filtering in the frequency domain on the samples' grid
  (zero-padded to twice the length). H is the measured `.ac` table itself: between points log|H| and the
  unwrapped phase are linear in log f, below the first point |H| holds and the phase goes to the nearer of 0
  and π. No rational fit: a regulator's peaking and its decoupling's resonance would each need their own
  poles, and a fit's error would enter every figure; the table is the measurement. A table must cover
  10 kHz to 100 MHz, the waveforms' content; one that does not, or holds a non-finite or zero H, or falling
  frequencies, fails. A block on vdd takes H = 1.
- **DCO**: period T = t_dco + K_rail u. The divider edge after cycle k moves by
  (K_rail / t_dco) ∫ u dt over the cycle: the cycle's mean period change times its periods, so a 10 MHz sine is
  averaged over the 20 ns and not sampled (a 50 MHz sine gives none). Carried on by the divider (loop.Plant's
  `supply`, with the divider's and the DCO's edge).
- **Edges**: reference edge k later by K_ref u(kT) (the detectors' and the logic's clock); feedback edge k later
  by (K_retime + K_ckv) u(kT) + (a + b d) u_dtc(kT), d the delay the DTC's code adds above its zero code
  (a, b: least squares over the measured codes). The divider's edges lie 1–2 ns before the reference's: at
  10 MHz that is at most 0.13 rad of the sine's phase and nothing of its amplitude.
- **Figures**: lock-flag falls (`locked`, the logic model's lock detector, bit-true) from the disturbance's start
  to 30 µs after the step's fall (10 µs after the drift's end); the flag must stand when the disturbance starts,
  or the run fails. The spur: the output phase at the divider edges over 16 000 cycles (a whole number of
  periods of each sine), after 1000 cycles of the sine, read by `model/spectrum.py` as the spur bench reads
  it (Blackman-Harris, main lobe summed); the loop must hold the lock flag through the record with no aid
  action, or the figure fails. Worst of the three frequencies, each also printed (`supply_spur_100k_dbc`,
  `_1m_`, `_10m_`).
- **Cost**: 50 µs of Python a cycle here: the step 7 000 cycles (0.5 s), the drift 155 000 at tt (14 s), each
  sine 22 000 (1.5 s). The drift runs in full, so no shortening is needed.
- **Linearity**: each block's sensitivity is measured at +10 mV and used over the whole excursion (±90 mV at
  tt in the drift, on vdd; a regulator's output moves 30–50 dB less).

## Measured transfers (transistors)
Two instances of each block in one deck, one on the nominal supply and one 10 mV above, each driven by the
same real edges (bench inverters on vdd) and loaded by its next stage; read at the next stage's threshold,
vdd/2. DTC: codes (0, 0), (6, 0) (near the lock's mean, half a DCO period at 812.5 MHz at tt) and (31, 127),
ckdiv_rt's rise to ckfb's, BBPD and DZD loads, the drawn DTC's extraction. MMD + retime at N = 16 on one
812.5 MHz ckv, the retime output into the DTC's stated input size. Reference buffer from 50 Ω with 1 ns
edges, BBPD and DZD loads. Ring: both DCOs at the corner's band near 812.5 MHz at fine 128 from a supply ramp,
code drivers on vdd, each ckv into the divider's first cell and the corrector; period from the ring node's
edges over 10 periods after the drains' recovery, ring-to-ckv delay, the rail's current.

Today's DCO has no rail of its own: its ring, its code inputs and its ckv stage move together on vdd. Runs
`build/sim/supply_tt2`, `supply_ss_cold`, `supply_ff_hot` (bench `supply_transfers`), this branch's decks.
Change for +10 mV, in ps unless stated:

| block, edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| ring period (its rail) | −11.99 (−0.974 %) | −17.23 (−1.384 %) | −8.11 (−0.655 %) |
| at code, period | 100/128, 1231.3 | 34/128, 1245.3 | 193/128, 1238.1 |
| ring current | 4.40 mA | 3.17 mA | 5.65 mA |
| DCO ckv stage (ring node to ckv) | −2.14 | −3.25 | −1.37 |
| DTC (0, 0): t0 from ckdiv_rt | −9.80 | −25.36 | −5.15 |
| DTC (6, 0), delay above t0 | −15.84 (627.7) | −35.20 (972.5) | −7.85 (447.2) |
| DTC (31, 127), delay above t0 | −42.43 (3496.8) | −96.32 (5459.7) | −19.99 (2475.7) |
| DTC (31, 127) above (0, 0) | −32.63 | −70.96 | −14.84 |
| MMD, ckv to ckdiv | −2.23 | −5.40 | −1.58 |
| retime, ckv to ckdiv_rt | −0.50 | −0.62 | −0.35 |
| reference buffer, ref_in to ckref | −0.77 | −1.30 | −0.67 |

- The DTC's figure at its largest code above its zero code (−33 / −71 / −15 ps) is near the −28 / −60 / −15 ps
  given before for the same step; counted from ckdiv_rt, with its zero-code delay, it is −42 / −96 / −20. Its
  per volt is linear in its delay to 0.2 ps (tt: from (6, 0) and (31, 127) alone the zero code reads −10.0
  against −9.8), about −1 % of the delay for +10 mV.
- The MMD's own −2 to −5 ps does not reach the loop: retime takes its output on the next ckv edge. What the
  fixed path adds is the retime flop's −0.4 to −0.6 ps and the DCO's ckv stage's −1.4 to −3.3 ps.
- The retime flop into the real DTC (the first run at tt, `build/sim/supply_tt`, two extracted DTCs as loads)
  read −0.39 ps and the MMD −2.60; into the stated input size −0.50 and −2.23. The ring's figures moved
  0.2 % with its step (15 ps, then 50 steps a period).
- CPU (ngspice, the logs): tt 144 s (DTC 57, ring 70, retime 14, reference buffer 3), ss_cold 139, ff_hot
  155: about 2.4 CPU-min a corner against the 1.5 planned. The two extracted DTCs cost 20 ms a time point,
  the two rings their 65 ns of drain recovery from power-up; not cut further (open: the ring deck from the
  model bench's warm start at the same band, the drains' difference then settling from the warm point).

## The loop on these transfers (model study, tt)
Blocks from the model bench at tt of the clean-clone CI run of e848b44 (its `blocks.npz`: every code's
period, the DTC tables, the window, the retime lag) with the shipped registers and the presets at 812.5 MHz;
the transfers above (`supply_tt2`). The regulator is an assumption, flat in frequency (no regulator is in the
cells yet); these are study figures, never a row's. `python3 -m sulvo.studies.supply_loop BLOCKS TRANSFERS
--ldo-db ... --dtc-db ... [--fixed-db ...] [--alone] [--floor]`; the runs' output `build/study/tt_base.txt`,
`tt_ldo_sweep.txt`, `tt_dtc_sweep.txt` and the same for ss_cold and ff_hot (not committed).

The ring behind a flat −50 dB regulator, every other block on vdd:

| case | step drops, peak error | drift drops, peak error | spur 100 kHz / 1 MHz / 10 MHz (dBc) |
|---|---|---|---|
| all transfers | 0, 77 ps | 0, 21 ps | −30.4 / −37.6 / −53.5 |
| ring alone | 0, 21 ps | 0, 14 ps | −51.7 / −50.8 / −54.1 |
| DTC alone | 0, 54 ps | 0, 21 ps | −31.2 / −32.3 / −54.5 |
| retime + ckv stage alone | 0, 11 ps | 0, 13 ps | −43.3 / −42.8 / −55.0 |
| reference buffer alone | 0, 11 ps | 0, 13 ps | −54.3 / −53.4 / −59.4 |
| no ripple (the loop's own floor) | | | −73.5 / −70.0 / −76.4 |

- **Spur**: inside the loop's bandwidth the output follows every edge shift: an edge moved Δt peak gives
  sidebands (π f_out Δt)², −40 dBc at Δt = 3.9 ps a 10 mV ripple. The DTC near lock (−10 to −19 ps over its
  codes) sets the figure with the DTC on vdd, −30.4 dBc against −40: the DTC needs its own rail (the decision
  taken). With the ring's regulator at −50 dB, the DTC's rail at −10 / −20 / −30 / −40 dB gives −39.2 / −45.5 /
  −48.3 / −49.3 dBc (worst of the three). The retime flop and the ckv stage (−2.6 ps together) alone read
  −43 dBc; on vdd they partly cancel the reference buffer's shift (the reference edge and the feedback edge
  move the same way), which leaves −49 dBc with the DTC at −40 dB. The in-band rule reads the runs: the
  retime + ckv stage's 2.64 ps give −43.4 dBc (run −43.3), the buffer's 0.77 ps −54.1 (run −54.3). At 10 MHz,
  above the bandwidth, each block alone gives −54 to −59 dBc.
- **The ring's regulator** (DTC and the fixed stages at −40 dB): at 0 dB (today's DCO) the step and the drift
  each lose lock (2 and 8 falls), the 100 kHz and 1 MHz ripples break lock and 10 MHz reads −8.0 dBc; at −20 dB the step takes the aid twice, the
  100 kHz ripple breaks lock, 1 MHz reads −7.8 dBc; at −30 dB the step still takes the aid (7 dead-zone
  exits, one short of a loss of lock), the drift holds (13 ps); at −40 dB the step holds (256 ps peak) but
  1 MHz reads −26.6 dBc; at −50 dB −48.4 / −46.7 / −53.3 dBc and the step's peak error 24 ps. The 20 dB
  between −40 and −50 dB is not linear: at −40 dB a 10 mV ripple moves the ring's frequency by 97 ppm
  (1.9 ps a reference cycle) against the tracking proportional step's 0.83 ps a cycle (0.75 fine LSB x
  68.5 fs x 16.25), so the loop slews; at −50 dB (0.6 ps a cycle) it tracks. The regulator's rejection at
  100 kHz to a few MHz must keep K_rail |H| ΔV / t_dco below the bang-bang step's slope
  (β K_T N / T_ref, 41 ppm at tt): |H| ≤ −47.5 dB at tt for 10 mV, with margin the `ldo_psrr` rows' −50 dB.
  The drift needs little (its 180 mV/ms is slow for the loop; −30 dB held), the step's 100 ns edge about
  −40 dB over 1–5 MHz.

## The other corners (model study)
The same study on the CI run's ss_cold and ff_hot blocks (vdd 1.71 / 1.89 V) and this branch's
`supply_ss_cold` / `supply_ff_hot` transfers; every run held the lock flag through the step and the drift
(0 falls, no aid action). Spur 100 kHz / 1 MHz / 10 MHz in dBc:

| ring's regulator, DTC rail, retime + ckv stage | ss_cold | ff_hot |
|---|---|---|
| −50, DTC on vdd, on vdd | −22.4 / −35.3 / −50.8 | −34.5 / −38.3 / −55.5 |
| −50, −20, on vdd | −37.7 / −40.7 / −50.8 | −46.0 / −44.7 / −61.3 |
| −50, −30, on vdd | −42.3 / −48.0 / −51.0 | −47.3 / −42.5 / −61.2 |
| −50, −40, on vdd | −43.7 / −52.7 / −50.7 | −48.8 / −42.3 / −61.2 |
| −40, −40, −40 | −36.9 / −23.6 / −42.6 | −43.1 / −30.2 / −50.9 |
| −45, −40, −40 | −42.6 / −29.6 / −47.2 | −47.7 / −35.9 / −55.7 |
| −50, −40, −40 | −45.7 / −41.6 / −51.4 | −53.5 / −39.8 / −60.6 |
| −55, −40, −40 | −48.4 / −44.8 / −55.2 | −53.0 / −44.8 / −65.0 |

- The slope limit above, per corner (tracking step 0.83 / 1.07 / 0.74 ps a cycle from K_T 68.5 / 87.6 /
  60.4 fs at the preset bands; ring 0.974 / 1.384 / 0.655 % a 10 mV): |H| ≤ −47.4 / −48.3 / −45.0 dB at tt /
  ss_cold / ff_hot for a 10 mV ripple. 1 MHz, near the loop's bandwidth, is the worst frequency once the DTC
  is quiet: at −50 dB ff_hot reads −39.8 dBc with every edge on a quiet rail, −42.3 with the retime and ckv
  stage on vdd, whose shift then partly cancels the ring's; that cancellation follows the regulator's phase
  and is not to be counted on. At −55 dB both corners read −44.8 dBc.
- ss_cold: the DTC's 2.2x larger figure needs its rail at −30 dB or more (−42.3 dBc at 100 kHz); the retime
  and ckv stage alone (3.87 ps) read −40.1 dBc by the in-band rule, at the row's limit.

## What the transfers ask (today's blocks, model study)
- The ring's regulator: ≥ 55 dB at 100 kHz to a few MHz for margin at every corner with today's ring
  (0.65–1.38 % a 10 mV); the `ldo_psrr` rows' −50 dB at 1 MHz leaves ff_hot at −39.8 dBc. The ring on its
  1.5 V rail will have its own K_rail (this deck's third instance measures it and the ckv stage's vdd
  figure once the DCO has its `vdd_dco` port); the figure to hold is K_rail |H| ΔV / t_dco below the tracking
  step's slope, with some 5 dB to spare. The drift asks ≤ −30 dB at DC, the step about −40 dB at 1–5 MHz.
- The DTC's rail: ≥ 30 dB (ss_cold), 20 dB at tt.
- The retime flop and the DCO's ckv stage: on vdd they alone reach −40 dBc at ss_cold. They belong on the
  DTC's quiet rail (the retime flop is there by the decision taken), or the ckv stage needs a vdd figure
  under about 1 ps a 10 mV.
- The reference buffer (0.67–1.30 ps): −48 to −55 dBc alone; it can stay on vdd.
