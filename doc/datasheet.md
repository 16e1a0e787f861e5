# Sulvo datasheet

Integration data for Sulvo: pins, registers, modes, clocks and reset, and where each specification row stands.

## What it is

Sulvo is a fractional-N clock generator for SKY130 (1.8 V ± 5 %, −40 to 125 °C): a bang-bang digital PLL that
makes 500–1000 MHz from a 50 MHz reference (N = 10–20, 20 fraction bits), and 62.5–1000 MHz at `clk_out`
through a ÷1/2/4/8 post-divider. A dead-zone detector drives the coarse DCO bank through a second PI path (the
frequency aid), a DTC cancels the ΔΣ residue with an LMS-trained gain and stage weights, and a duty-cycle
corrector holds `clk_out` at 50 %. It comes as two tops: the analog blocks (`circuits/sulvo_analog.spice`,
transistor netlists, the DTC drawn) and the logic (`rtl/sulvo_top.sv`, SystemVerilog, APB registers).

```
 sulvo_analog                                                 sulvo_top (logic, clk = cklogic)
 ref_in ─► refbuf ─┬─ ckref ─┬─► bbpd ── early ─────────────► bang-bang PI ─────────► fine
  50 MHz           │         └─► dzd ─── dz_out, dz_sign ───► band search, aid PI ──► coarse
                   └─ cklogic ──────────────────────────────► clk   ΔΣ ─► p   LMS, stage map ─► dc, df
                                                                    registers (APB) ─► postdiv_sel
 dco (coarse, fine) ─ ckv ─┬─► mmd (p) ─ ckdiv ─► retime (ckv) ─ ckdiv_rt ─► dtc (dc, df) ─ ckfb ─► bbpd, dzd
                           └─► dcc ─► postdiv (postdiv_sel) ─► outbuf ─► clk_out (200 fF)
                                ▲ duty sensed at clk_out ◄────────────────────┘
```

Codes in parentheses come from the logic. The DCO runs at N·50 MHz, N = `fcw` / 2^20; `clk_out` = ckv / 2^`postdiv_sel`.

## Pins

Analog top, `sulvo_analog` (one supply; codes are 1.8 V CMOS levels from the logic, MSB the highest index):

| pin | dir | domain | what it does |
|---|---|---|---|
| `ref_in` | in | reference | 50 MHz square; the benches drive it through 50 Ω with 1 ns edges |
| `ckref` | out | reference | buffered reference, the detectors' clock (internal net on the port list) |
| `cklogic` | out | reference | inverted reference: the logic's `clk` |
| `early` | out | ckref rise | BBPD: 1 when ckfb rose before ckref; held by its latch until the next ckref rise |
| `dz_out`, `dz_sign` | out | ckref rise | DZD: phase error outside the dead zone τ_dz; its sign (1: feedback early) |
| `c0`–`c8` | in | cklogic rise | coarse bank, 9 bits; a 1 switches capacitance in (frequency falls); acts at once |
| `f0`–`f7` | in | cklogic rise | fine bank, 8 bits, same sense; acts at once |
| `p0`–`p4` | in | cklogic rise | divider modulus 8–31; the MMD loads it on its next output edge, for the period after it |
| `dc0`–`dc4`, `df0`–`df6` | in | cklogic rise | DTC coarse stages (1, 2, 4, 8, 16 taps) and fine code; latched at ckfb's next fall, when its path returns idle: the second feedback edge after a change takes them |
| `restart` | in | cklogic rise | one logic cycle high: holds the divider (in its state at an output edge, ckdiv high) and clears the dead-zone PFD from its rise; the next ckref rise releases both and is not compared; the divider counts from the first ckv edge more than ~0.44 ns (tt) after that rise, its first output edge p periods after that edge. Tie low where unused |
| `s0`, `s1` | in | any time | post-divider select 00, 01, 10, 11 = ÷1, 2, 4, 8; taken only in the all-zero count state, so a change cuts no pulse |
| `ckv` | out | DCO | DCO output (internal net on the port list) |
| `ckdiv`, `ckfb` | out | DCO | divider output; DTC output, the feedback clock (internal nets on the port list) |
| `clk_out` | out | DCO ÷ 1/2/4/8 | output clock, sized for 200 fF |
| `vdd`, `vss` | supply | — | 1.8 V ± 5 % |

Logic top, `sulvo_top` (all synchronous to `clk` except `rst_pin_n`):

| pin | dir | width | what it does |
|---|---|---|---|
| `clk` | in | 1 | inverted 50 MHz reference (`cklogic`): the logic acts on the reference's falling edge |
| `rst_pin_n` | in | 1 | reset, active low; asserts at once, releases on the fourth `clk` edge after it rises |
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | in | 1, 1, 1, 8, 32 | APB, no wait states, on `clk` (no clock crossing inside) |
| `prdata`, `pready`, `pslverr` | out | 32, 1, 1 | APB; `pready` is 1; `prdata` and `pslverr` registered at the end of the setup phase (a status word is read there); `pslverr` on an unmapped address, a write to a status word or a write out of range (nothing changes) |
| `early`, `dz_out`, `dz_sign` | in | 1 each | from the detectors |
| `coarse`, `fine` | out | 9, 8 | to `c`, `f` |
| `p` | out | 5 | to `p` |
| `dc`, `df` | out | 5, 7 | to `dc`, `df` |
| `postdiv_sel` | out | 2 | to `s1 s0` (register 24) |
| `restart` | out | 1 | band search: restart the divider and the dead-zone PFD on the reference; to `restart` |
| `locked` | out | 1 | lock flag: in tracking, 64 cycles without `dz_out` or aid action |
| `error` | out | 1 | sticky: a loss of lock since reset or the last clear; a hop whose phase excursion leaves the dead zone 8 times in 32 cycles (the 600 → 850 MHz hop does) sets it, and `lol` until the next lock: clear it with `clear_error` once `locked` is back |

## Registers

APB, 8-bit byte address, 32-bit words. RW = read and write, RO = read only (a write answers `pslverr`),
W1 = write 1 to act (reads 0). Fixed-point formats are uM.F (M integer bits, F fraction bits). A write with a
field outside its range (column "range") answers `pslverr` and keeps the whole old word.

| addr | fields | reset word | access | range | meaning |
|---|---|---|---|---|---|
| 00 | `fcw[24:0]` | 0x0104_0000 | RW | N 10.0–20.0 | division ratio N, u5.20 (reset 16.25: 812.5 MHz; 500–1000 MHz); a write while running is a frequency hop |
| 04 | `preset_coarse[8:0]`, `preset_fine[23:16]` | 0x0080_0100 | RW | | codes at reset (256, 128) |
| 08 | `preset_acc[19:0]` | 0 | RW | | modulator residue at reset, u0.20 |
| 0C | `gain_taps[15:0]`, `fine_per_tap[27:16]` | 0x08A2_5C7A | RW | each ≥ 1 | DTC gain at reset, u5.11 taps a DCO period (11.56); fine LSBs a tap, u7.5 (69.06) |
| 10 | `alpha_acq[11:0]`, `beta_acq[20:16]` | 0x001F_01F0 | RW | α ≥ 1 | bang-bang gains, acquisition: integral 496 (2^−8 LSB), proportional 31 LSB |
| 14 | `alpha_trk[11:0]`, `beta_trk_frac[15:12]`, `beta_trk[20:16]`, `gear_cycles[31:24]` | 0x4001_8018 | RW | α ≥ 1 | tracking gains: integral 24 (2^−8 LSB), proportional 1 + 8/16 LSB (the fine code's ΔΣ makes the fraction act); quiet cycles before them, 64 |
| 18 | `lambda[19:0]` | 0x0004_F276 | RW | | aid phase jump, u0.20 DCO periods (380.5 ps at 812.5 MHz); set λ·T = τ_dz |
| 1C | `mu_g[3:0]`, `mu_w[7:4]`, `lms_hp[9:8]` | 0x0000_0327 | RW | μ ≤ 12 | LMS steps 2^(μ−1) LSB, 0 = off (gain 7: 2^6 of 2^−8 LSB; weights 2: 2^1 of 1/16 LSB); gain LMS: 0 sign-sign, n sign-data on the residue high-passed at 2^−n (3) |
| 20 | `fa_enable[0]`, `lms_enable[1]`, `preset_start[2]`, `relock_enable[3]`, `carry_enable[4]`, `search_wait[15:8]` | 0x0000_201B | RW | `search_wait` ≥ 3 | enables 1, 1, 0, 1, 1; band search's cycles a step, 32 |
| 24 | `postdiv_sel[1:0]` | 0 | RW | | ÷1, 2, 4, 8 |
| 28 | `clear_error[0]`, `loop_restart[1]` | — | W1 | | clear `error` and `cal_error`; hold the loop logic in reset four cycles, registers kept |
| 2C | `locked[0]`, `lol[1]`, `error[2]`, `cal_error[3]`, `fa_active[4]`, `state[10:8]`, `coarse[24:16]` | — | RO | | status; `cal_error`: a calibration clamp since reset or the last clear; state 1 search, 2 acquire, 3 fraction, 4 track |
| 30 | `gain_now[15:0]`, `ratio_now[27:16]` | — | RO | | DTC gain and fine LSBs a tap in use |
| 34 | `fine[7:0]`, `p[12:8]` | — | RO | | codes in use |
| 38, 3C, 40 | `stage_weight0`–`4`, 16 bits each, two a word (40: one) | 0x08A2_0451, 0x2288_1144, 0x0000_4510 | RW | each ≥ 1 | DTC coarse stage weights at reset, u12.4 fine LSBs (2^k taps at 69.06 LSBs a tap) |
| 44, 48, 4C | weights in use, packed as 38–40 | — | RO | | |

The ranges are the loop's: N 10–20 keeps the divider's modulus (8–31) over the modulator's carry (−2..3), so the
word never clamps p while the accumulator carries; the band search needs three cycles a step (its restart, the
release and a comparison); a gain, ratio or stage weight of 0 sits below the LMS's clamp (1); a step of 2^11 LSB
(μ = 12) is a tap of g and the fine range of a weight.

The reset values are the state the IP ships in and every model and logic figure is measured in: an integrator
writes the word (00) and, from a characterisation, the presets (04–0C, 38–40), not the loop's settings (10–20).
The presets' reset values are the typical part's (the drawn DTC and the DCO at tt, model bench, clean-clone CI run
of 151f0fa: tap 106.5 ps, 69.06 fine LSBs a tap, K_T 69.1 fs, τ_dz 380.5 ps); the model benches write the corner's
measured presets, as a characterised part would, and the LMS learns the rest.

| register | shipped value | why |
|---|---|---|
| `alpha_acq`, `beta_acq` | 496, 31 LSB | the field's top, set when the fine gain was ~35 fs at tt (17.6 ps, the nearest to the rule's 20 ps); on this DCO (K_T ~42 / ~65 / ~29 fs at tt / ss_cold / ff_hot) 21.4 ps at the feedback edge at tt (32.7 / 14.5 ps at ss_cold / ff_hot), where 29 LSB would be the rule's 20 ps; at 18 LSB (10 ps then) integer-N acquisition hunted between two coarse codes and the logic bench's short-DTC case at tt (its time-out 2048 cycles after the fraction) was not flagged within its 2800 cycles (design notes) |
| `beta_trk` + `beta_trk_frac`/16, `alpha_trk` | 1.5 LSB, 24 | the DCO's fine gain is two coarse steps over 255 codes (K_T ~42 / ~65 / ~29 fs at tt / ss_cold / ff_hot): 1.5 LSB is 1.03 ps at the feedback edge at tt; 0.75 LSB read 0.98 / 1.16 MHz at ff_hot / ss_cold in the noisy model of this bank's first version, under the 1–5 MHz row; 1.5 LSB reads 4.46 / 1.85 / 2.29 MHz (CI run of d0106fe; design notes); a finer step slews under the DCO's own timing step, a coarser one widens the loop |
| `gear_cycles` | 64 | the lock flag's count: tracking gains only once inside the window |
| `lambda` | 380.5 ps at 812.5 MHz | τ_dz at tt; 0.79 / 1.24 of τ_dz at ss_cold / ff_hot |
| `mu_g`, `lms_hp` | 7, 3 | the gain LMS sign-data on the high-passed residue, its step over the weights' so that the scale settles first; the low-pass at 2^−3 (2^−2 before) takes the fine bank's bow out of the 1/64 channel's spur (a tt mismatch sample −42.8 → −45.4 dBc with the leak off, model; design notes); the logic steps it at μ_g + 1 for the first 1024 cycles with the fraction on (cold start: the gain register within −0.20 / +0.20 / +0.92 % of the period in 1500 cycles from a 20 % preset error, −0.24 / −0.40 / +0.46 % before the leak of the stages in use, model on the logic bench's parameter sets; the realised gain at ff_hot +0.031 %, `make model-calibration`) |
| `mu_w` | 2 (1/8 LSB) | the stage weights learn: the spur rows; a step of 1/8 LSB keeps their dither under the random error; a stage on in every judged code of the last 256 cycles, or off in every one, takes no step on the error (its delay is then in every edge alike); one update in eight is the leak's: the stages in use (bit on in a judged code over the last 256 cycles) step together toward their 2^k taps' sum, which pins the scale they share with the gain, a stage out of use toward its own 2^k taps, and one leak in four every stage toward its own (the logic; a leak of each stage toward 2^k taps at every leak held the seldom-turning stage at 1/64 against its mismatch: worst spur −40.6 → −47.4 dBc at ff_hot, design notes) |
| `fa_enable`, `lms_enable`, `relock_enable`, `carry_enable` | 1 | aid, calibration, reacquisition and the coarse carry on; a coarse step is 0.455–0.540 of the fine range over the pairs in 500–1000 MHz at the three corners (`dco` bench), so a carry (coarse one code, the integral 128 fine LSBs back) leaves the frequency within −0.047 … +0.038 of the fine range of where it was (≤ ~12 fine LSBs) |
| `preset_start` | 0 | cold start: band search, integer-N acquisition, fraction, tracking |
| `search_wait` | 32 | the band search's settling a step (≥ 3) |

## Modes

Every change of mode goes through `loop_restart` (28[1]) or reset, except a hop.

| mode | set | sequence |
|---|---|---|
| cold start | `preset_start` = 0 | search: 9 binary steps of coarse with fine at 64 at integer N (each restarts divider and PFD, waits `search_wait`, keeps the bit if the DCO is fast); acquire: aid and bang-bang at integer N until 64 quiet cycles; fraction: fraction and LMS on, aid blocked 32 cycles; track: `locked` after 64 quiet cycles |
| preset start | `preset_start` = 1, presets in 04–0C, 38–40 | reset enters tracking at once with the preset codes, residue, gain and weights, fraction on |
| frequency hop | write 00 while tracking (the word alone: the loop's settings stay at their reset) | the DTC gain is rescaled by N_old/N_new (18 cycles); at a fractional word the aid waits for 64 idle cycles, then is held until 32 cycles inside the window while the LMS works; no reacquisition during the change; a watchdog ends the wait and the hold 2048 cycles after the rescale (the aid and reacquisition return). A hop whose phase excursion leaves the dead zone 8 times in 32 cycles (the 600 → 850 MHz hop does, within about 40 reference cycles of the write) sets `error`, and `lol` until the next lock: clear `error` with `clear_error` once `locked` is back |
| loss of lock | — | the 8th `dz_out` in any 32 cycles, each calibration clamp (an LMS gain or weight at its limit, or a code past the DTC's reach with the fraction on: `cal_error` set), or no lock 2048 cycles after the fraction comes on: `error` set; in tracking, back to acquire if `relock_enable`; a lock is judged afresh after a clamp (64 quiet cycles), and both flags clear with `clear_error` |

A cold start spends 297 cycles in the search (9 steps of 33 at `search_wait` = 32) and took 10.9–12.1 µs to the
lock flag on the corners' blocks (`cold_start`, model). The transistor loop runs depart from the shipped state as
far as `d_cosim` carries the logic: the wrapper (`cosim/sulvo_cosim.sv`, `model.COSIM_TIES`) ties `preset_start` 1
(the 18–80 cycles on transistors start in tracking from the loop bench's codes: no band search fits them), LMS off
and μ 0 with the stage weights measured by the bench and the DTC gain preset (the gain LMS settles over ~1500
cycles, `cold_start`: 32–80 cycles would show a few per cent of its course), relock and carry off (one band). Every
gain comes from the wrapper's preset.hex, `beta_trk_frac` among them (word 10). The settling runs use the loop
bench's gain rules (acquisition β 31, α 496 at tt, as shipped; their whole-LSB tracking step is never reached: they end before the
gear shifts). The **tracking run** (tt, `tracking_*`) runs at the shipped tracking gains (β_trk 1 + 8/16, α_trk 24)
with two stated departures: `gear_cycles` 0 (its least: the gear takes the tracking gains after the first quiet
filter step) and, for that one step after the two held edges, the acquisition gains set to the tracking ones
(α_acq 24, β_acq 2, the whole LSB nearest 1.5); no phase step; the aid on. The benches write a hop's word alone on
`sulvo_logic` (the model bench's hop and the logic bench's cases), as an integrator does through APB.

## Clocks and reset

| clock | from | rate | use |
|---|---|---|---|
| reference | `ref_in` | 50 MHz | detectors compare ckfb with it at its rise |
| `cklogic` / `clk` | refbuf | 50 MHz, inverted | logic and APB; the detectors' outputs settle about 10 ns before its rise |
| ckv | DCO | 500–1000 MHz in use (the ring spans 191.8–1845.4 MHz at the three corners; its slowest code runs at 461.5 MHz at ff, 1.89 V, −40 °C, its fastest crossing) | divider, retime flop, corrector |
| ckfb | DTC | 50 MHz | feedback: ckdiv retimed on ckv, delayed by the DTC |
| `clk_out` | outbuf | ckv ÷ 1/2/4/8 | output |

The codes change about 0.5–0.6 ns after `clk` rises in the benches (`d_cosim` delay 500 ps); the DTC's latch
must be closed 1 ns before that (row `dtc_step_margin`, 1.02 ns at ss_cold). `rst_pin_n` asserts the reset at
once, with or without the reference running; the synchroniser releases the logic on the sixth `clk` rise after the
pin rises: the registers take their reset values at the first, the loop logic its presets through them at the
second, and the DTC map's two stages and dc/df are filled by the fifth (one edge to spare, shown with the clock
stopped while the pin pulses: reset bench). The modulus
and DTC code leave the logic two edges after the modulator's step (p and dc/df act on feedback edge k+4 of the
reference edge k whose comparison made them); the first two comparisons after a reset are held, since their
feedback edges run on the presets' modulus. The analog blocks have no reset: the DCO swings within 5.04 ns of the end of
a 5 ns supply ramp and the corrector's filter nodes start near vdd/2 from the ramp.

## Supplies

| rail | from | feeds | current |
|---|---|---|---|
| `vdd` | the SoC, 1.8 V ± 5 % | every block of `sulvo_analog` today, the logic, the reference and the regulator | analog blocks 13.01 mW at 1000 MHz, tt (`power`) |
| `vdd_dco` | the regulator `ldo` (1.25 × `vref`, 1.50 V) | the DCO's ring and banks, once the redesigned DCO is in the top (not yet: `circuits/sulvo_analog.spice` still feeds the DCO from `vdd`) | the ring's 3.19–3.52 / 2.44–2.71 / 3.92–4.34 mA at tt / ss_cold / ff_hot on 1.50 V (511/255, 0/0; `ldo` bench, CI run of d0106fe); the ring starts at code 0 on 1.455 V at ss_cold (first ckv rise at 7.7 ns, the 5 ns ramp from 0). On 1.50 V its code 0/0 runs at 1028 / 736 / 1332 MHz at tt / ss_cold / ff_hot (664 on 1.455 V, 808 on 1.545 V at ss_cold; 1058 on 1.71 V): this ring on its rail misses 1000 MHz at ss_cold, hence the redesign (schematic, a held-code deck of the DCO with the DCO bench's loads and vdd_dco changed, development runs by hand) |

The reference `vref` (`circuits/vref.spice`: a bandgap on the kit's pnp, 1.20 V, its output through a 16 MΩ /
10 pF filter whose resistor is shorted while it starts) and the regulator `ldo` (`circuits/ldo.spice`: a
one-stage amplifier onto a 12 000 / 0.5 µm PMOS pass device, ~2.5 nF of on-chip decoupling, 0.25 mm², the cell
~0.28 mm²) are blocks of their own, benched together (`ldo`) with the ring's measured current as their load.
The DTC, the retime flop and the DCO's output stage also need a quiet rail (the supply note's transfers: the DTC
moves −10 to −19 ps for +10 mV of vdd near lock at tt, −25 to −35 at ss_cold): a regulator of their own, not the
ring's, since the DTC's burst once a reference cycle on the ring's rail would be a code-dependent reference spur.
Not built yet (`signoff/pending`: `ldo_dtc`).

Regulator and reference, schematic, `ldo` bench (the clean-clone CI run of 8f73907; the load the DCO at code 0/0,
3.52 / 2.71 / 4.34 mA and 7.6 / 7.4 / 7.6 mS; the fault `ldo_damping` caught):

| row (own) | limit | tt / ss_cold / ff_hot | state |
|---|---|---|---|
| `ldo_output` | 1.455–1.545 V | 1.501 / 1.504 / 1.490 V (vref 1.200 / 1.202 / 1.191 V) | met |
| `ldo_line_regulation` | ≤ 5 mV over vdd 1.71–1.89 V | 1.05 / 0.04 / 0.41 mV | met |
| `ldo_psrr_100k`, `_1m` | ≤ −50 dB | −69.9 / −62.3 / −60.4 dB; −60.9 / −53.3 / −61.7 dB | met |
| `ldo_psrr_10m` | ≤ −40 dB | −34.4 / −32.5 / −35.6 dB | not met (pending; three attempts in the design notes) |
| `ldo_noise` | ≤ 50 µV rms, 10 kHz–25 MHz | 37.1 / 30.6 / 45.9 µV (estimates from `.noise`, reference included) | met |
| `ldo_startup` | ≤ 10 µs after a 1 µs vdd ramp | 4.70 / 5.58 / 4.36 µs | met |
| `ldo_load_settle` | ≤ 320 ns to 1 mV | 118 / 108 / 137 ns | met |
| `ldo_power` | ≤ 1.0 mW, regulator and reference | 0.64 / 0.50 / 0.79 mW | met |

The supply rows the loop must hold (`supply_step_lock`: a 30 mV step up and back; `supply_drift_lock`: 1.71 to
1.89 V and back in 1 ms each way; `supply_ripple_spur`: 10 mV at 100 kHz, 1 MHz and 10 MHz, ≤ −40 dBc) are not
built: the model takes supply transfers (`model/supply.py`), but the DCO on its rail is not yet in the benches.

## Figures

View: *schematic* = transistor netlists with estimated wire loads; *extracted* = the drawn DTC from its layout
(Magic, C only) with the other blocks' schematics; every bench that holds the DTC (`loop`, `model`, `spur`,
`power`, `divider`, `dtc`) runs its extraction. *model* = the sampled loop model on that corner's block
simulations; *RTL* = the logic in Icarus. The loop bench's figures are noiseless: its residual is the bang-bang limit
cycle, not random jitter; jitter and bandwidth are the model bench's noise estimates.

Run: figures are from the **clean-clone CI run of 82dc858** (`.ci/run` on a clean clone, 100.2 min on this
machine with nothing else running: `make test` 371 passed; `signoff run signoff/sulvo.toml` SIGNOFF OPEN, 48 of 52
rows met, the four flow rows (no CI bench) failing, on the pending list; faults `lms_sign`, `mmd_pbit_order` and
`dtc_fine_bits` caught; `signoff run signoff/sulvo_dtc.toml` SIGNOFF PASS, fault `dtc_fine_via` caught) unless a
row names another; the clean-clone CI run of a156b9e (115.3 min, on a day the machine ran 15-20 % slower) gave
all 53 figures equal to it; every row's figure there equals that of the CI run of eccff25 but `model_linear_check`, and
that run's equal those of the CI run of 28b2bd3 but the noise estimates (the kick runs' warm start). Noise figures are estimates from simulated sensitivities and device noise (the
model bench's noise part). The flow rows are the flow's fifth run by hand (equal to the third). Figures are tt / ss_cold / ff_hot unless
marked.

In the shipped state (the register reset of `rtl/regs.sv`: acquisition step 31 LSB, tracking step 1.5 LSB through the
fine code's ΔΣ, μ_g 7 (μ_g + 1 for the first 1024 cycles with the fraction on), μ_w 2 with the weights' leak, every
LMS on), from the **clean-clone CI run of d0106fe** (`doc/notes/ci.md`; the DCO on its 2.9 µm coarse unit); these rows supersede the same rows in the table
below, which keeps the figures from before the shipped state:

| row | limit | tt / ss_cold / ff_hot | view, bench | state |
|---|---|---|---|---|
| `hop_settling` | ≤ 30 µs | 11.68 / 8.26 / 16.52 µs (a cold start at 600 MHz, then the hop) | model, `model` | met |
| `cold_start` | ≤ 100 µs | 12.39 / 11.17 / 14.73 µs (gain presets 0.7, 1.0, 1.3) | model, `model` | met |
| `loop_bandwidth` | 1–5 MHz (own 1.5–3) | 4.46 / 1.85 / 2.29 MHz (estimates; noise part from a preset start, its DCO one band; own 1.5–3 missed at tt) | model on simulated noise, `model` | met |
| `jitter` | ≤ 12 ps (own ≤ 3 at tt) | 2.02 / 2.71 / 1.86 ps (estimates) | model on simulated noise, `model` | met |
| `model_linear_check` | ±20 % | −2.0 / −12.6 / +3.5 % | model, `model` | met |
| `fractional_spur` | ≤ −35 dBc (own −45) | −46.7 / −40.9 / −45.5 dBc (read after 32 768 settling cycles, from a preset start) | model, `spur` | met (own −45 missed at ss_cold) |
| `dtc_gain_error` | ≤ 1 % (own 0.5) | 0.009 / 0.094 / 0.010 % | model, `spur` | met |
| `fractional_spur_mismatch`, `dtc_gain_error_mismatch` | ≤ −35 dBc, ≤ 1 %, 5 samples at tt | −48.2, −46.5, −46.3, −41.6, −44.8 dBc; 0.001, 0.003, 0.019, 0.003, 0.010 % | model, `spur` | met (own −45 missed in samples 4 and 5) |
| `lock_*`, `lock_frequency`, `frequency_aid_acts` | locked; ±100 ppm; ≥ 1 | locked at every corner (80 / 18 / 18 transistor cycles), −12.6 / −8.8 / −8.2 ppm, 2 / 2 / 2 aid actions | extracted, `loop` (tt: the output path replaced by its measured load, a 9.2 fF kit MIM on ckv; corners: the stand-in's settling, then transistors with the whole top) | met |
| `model_agreement` | ≤ 20 % | 12.1 / 2.5 / 18.7 % (tt on the run without the output path; ff_hot 1.3 % from the row; the figure moves with single bang-bang decisions: ±1 ps of the BBPD zero gave 12.9–33.3 % on an earlier run, design notes) | model against `loop` | met |
| `power` | ≤ 35 mW at tt | 13.03 mW at 999.1 MHz, coarse 63 (analog blocks and outbuf); the logic beside it 3.31 mW (`logic_power`) | extracted, `power` | met |
| `duty_cycle` | 48–52 %, 10 mismatch samples | 40 % in: 49.89–50.37 / 50.81–51.03 / 49.74–50.20 %; 60 % in: 50.12–50.40 / 50.85–51.09 / 50.15–50.53 % (60 runs; every case but ss_cold at 40 % in from a known-good charge on the integrator, ss_cold at 40 % from the power-up preset); at the three sign-off corners only: at ff, 1.89 V, −40 °C (inside the stated supply and temperature) a 1000 MHz input of 60 % duty through a transistor driver, clk_out at ÷1 into 200 fF, fails, the corrector's control at the low end of its range, while the 40 % input and the DCO's own ckv are corrected there | schematic, `dcc` | met |
| `dcc_divided_duty_min`, `_max`, `dcc_return_duty` (own) | 45–55 %; 48–52 % | min 49.80 / 48.31 / 49.05 %, max 50.66 / 49.96 / 50.65 %; return 50.29 / 51.01 / 50.53 % (each case from its settled charge) | schematic, `dcc` (divided ratios) | met |
| `dcc_divided_ratio_errors`, `_checked`, `dcc_divided_vctl_excursion` (own) | 0, ≥ 1500; reported | 0 of 1530 / 1530 / 1529; 1.5 / 2.6 / 2.7 mV | schematic, `dcc` (divided ratios) | met; reported |
| `dtc_step_delay`, `dtc_step_margin` (own) | ≤ 5 ps; ≥ 1 ns | 1.52 / 1.97 / 1.71 ps; 2.065 / 1.019 / 2.584 ns (ckref rising with ckdiv's move before each ckv edge, nearer lock than before: ss_cold's margin 6.3 ps less) | extracted, `dtc` (code steps) | met |
| `logic_bench` | 0 failures | 0 failures in 9 cases (hops: worst integer 15.1 µs, the fractional 27.6 µs) | RTL, `logic` | met |
| `logic_reset` | 0 unknown | 0 of 73 (the clock-stopped run too) | RTL, `reset` | met |
| `tracking_transistors`, `tracking_inside`, `tracking_aid_idle`, `tracking_count` (own, tt) | ≥ 32 cycles; 0 outside; 0 actions; 0 errors | 32 cycles at the tracking gains (bb_filter's arithmetic replayed on the run's fine codes), all 32 inside the ±386.4 ps window, 0 aid actions, 0 ckv count errors in 34 divider cycles; residual 3.85 ps RMS about −18.09 ps | extracted, `loop` tracking run | met |
| `tracking_residual_agreement` (own, tt) | model − transistor residual RMS within ±1 ps | −0.17 ps (the model's DCO at the presets from the mean of the settled open-loop periods; the BBPD's zero of its own for one DTC code, 1.63 ps from the pooled one, no decision off) | model against `loop` tracking run | met |

Specification rows (`signoff/sulvo.limits.toml`):

| row | limit | figure | view, bench | state |
|---|---|---|---|---|
| `dco_range_low` | 100–500 MHz | 294.2 / 191.8 / 406.2 MHz (development runs `build/sim/dco-CORNER-a4`) | schematic, `dco` | met |
| `dco_range_high` | ≥ 1000 MHz | 1473.6 / 1058.2 / 1845.4 MHz (the same runs) | schematic, `dco` | met |
| `dco_band_overlap` | ≥ 30 % | 41.9 / 39.7 / 39.9 % (the same runs: the bank model's bow a quartic, residue 0.46 / 0.65 / 0.34 ps) | schematic, `dco` | met |
| `divider_moduli`, `_checked` | 0 errors; 24 moduli | 0, 24 at each corner (DCO at fmax; each modulus one period straight after p changed, 42 periods); with the static p register rerun at each corner (0, 24; runs divider_tt, divider_ss_cold, divider_ff_hot) | extracted, `divider` | met |
| `dtc_range` | ≥ 2.0 ns | 3.496 / 5.461 / 2.477 ns (tap 106.5 / 164.7 / 76.3 ps, fine LSB 1.56 / 2.84 / 0.91 ps) | extracted, `dtc` | met |
| `postdiv_ratios`, `_checked` | 0 errors; 4 ratios | 0, 4 at each corner | schematic, `postdiv` | met |
| `duty_cycle` | 48–52 %, 10 mismatch samples | 40 % in: 49.90–50.28 / 50.80–51.05 / 49.11–49.54 %; 60 % in: 50.15–50.43 / 50.86–51.10 / 50.22–50.56 % (60 runs; development runs `build/sim/dcc-CORNER` after the post-divider's select-latch change, not the CI run); on 30 samples of another draw at each corner and duty, 180 of 180 give a duty, 49.09–51.32 % (`make dcc-yield`); at the three sign-off corners only: at ff, 1.89 V, −40 °C (inside the stated supply and temperature) a 1000 MHz input of 60 % duty through a transistor driver, clk_out at ÷1 into 200 fF, fails, the corrector's control at the low end of its range, while the 40 % input and the DCO's own ckv are corrected there | schematic, `dcc` | met |
| `duty_cycle_uncorrected` | reported | 40 % in: 39.96 / 35.75 / 41.32 %; 60 % in: 60.85 / 72.91 / 61.29 % (development runs `build/sim/dcc-CORNER-ratios` after the select-latch change) | schematic, `dcc` | reported |
| `power` | ≤ 35 mW at tt | 10.27 mW at 1000.8 MHz, analog blocks and outbuf into 200 fF; logic beside it: 9.46 mW at tt, 50 MHz, every net toggling 10 % a cycle (sequential 3.51, clock 3.62, combinational 2.33; routed flow, third run, not in CI) | extracted, `power`; logic: flow | met |
| `lock_typical` | locked at 812.5 MHz, tt | locked; first edge 1195.7 ps late against the ±386.4 ps window (the two held edges before the start error), 2 aid actions, inside from 240 ns; the 0.5·τ_dz step at cycle 16 settled in 180 ns; 0 ckv count errors in 80 cycles | extracted, `loop`, every block transistors, logic in `d_cosim` | met |
| `lock_typical_transistors` | ≥ 80 cycles, tt | 80 | extracted, `loop` | met |
| `lock_corners` | locked at every corner | tt as above; ss_cold / ff_hot: stand-in run (DCO stand-in within 1.74 / 0.86 ps of the corner's DCO, the rest transistors) locked from 1352.8 / 1079.8 ps against ±480.6 / ±305.7 ps, then 18 cycles on every transistor from that lock (the two held edges left out of the correction figures): 0 count errors, a 240.3 / 152.8 ps step at cycle 3 corrected with the right sign (fine −25 / −26.75 LSB) | extracted, `loop` | met |
| `lock_corners_transistors` | ≥ 10 cycles | 80 / 18 / 18 | extracted, `loop` | met |
| `lock_frequency` | ±100 ppm | −16.4 / −4.6 / −19.4 ppm; residual −19.6 / −37.0 / +0.9 ps mean, 19.0 / 19.5 / 16.8 ps RMS (the acquisition gains' bang-bang limit cycle, noiseless) | extracted, `loop` (corners: the stand-in run) | met |
| `frequency_aid_acts` | ≥ 1 | 2 / 2 / 2 | extracted, `loop` | met |
| `model_agreement` | ≤ 20 % | 11.2 / 1.9 / 1.7 % (tt: the aid step 0.2 %, the bang-bang step 11.2 %) | model against `loop` | met |
| `hop_settling` | ≤ 30 µs | 11.58 / 7.84 / 18.24 µs (600 → 850 MHz) | model, `model` | met |
| `cold_start` | ≤ 100 µs | 12.91 / 17.87 / 13.47 µs (worst of DTC gain presets 0.7, 1.0, 1.3 of the measured) | model, `model` | met |
| `loop_bandwidth` | 1–5 MHz | 2.89 / 2.53 / 1.28 MHz, estimates (linear form 2.10 / 1.51 / 1.45); tracking step nearest 1 ps, β_trk 1 fine LSB at every corner. ff_hot is 0.28 MHz over the floor | model on simulated noise (DCO impulse sensitivity and `.noise`, detectors' `.noise`), `model` ([noise note](notes/noise.md)) | met |
| `jitter`, `jitter_stretch` | ≤ 12 ps; ≤ 10 ps, tt | 3.06 ps at tt, an estimate (linear 3.04 ps: DCO 2.63, bang-bang quantization 1.52, detectors 0.15; DCO L(1 MHz) −101.5 dBc/Hz); 3.54 / 4.26 ps at ss_cold / ff_hot | model on simulated noise, `model` | met |
| `fractional_spur` | ≤ −35 dBc | −44.4 / −46.6 / −43.4 dBc (stage weights' LMS at μ_w = 5) | model, `spur` | met |
| `fractional_spur_mismatch` | ≤ −35 dBc, 5 samples at tt | −42.7, −47.2, −44.5, −46.5, −42.4 dBc | model, `spur` | met |
| `fractional_spur_stretch` | ≤ −40 dBc | −44.4 / −46.6 / −43.4 dBc | model, `spur` | met |
| `dtc_gain_error` | ≤ 1 % | 0.073 / 0.004 / 0.041 % | model, `spur` | met |
| `dtc_gain_error_mismatch` | ≤ 1 %, 5 samples at tt | 0.114, 0.030, 0.082, 0.011, 0.072 % | model, `spur` | met |
| `logic_bench`, `_cases` | 0 failures; ≥ 6 cases | 0; 9; worst integer hop 15.2 µs, fractional hop 25.2 µs (development run `signoff sim logic` of 58250c4: the aid acts once in five cycles behind the map's stages) | RTL around the model, `logic` | met |
| `logic_short_dtc`, `logic_hop` | flagged; settled | 1; 1 | RTL around the model, `logic` | met |
| `logic_reset`, `_checked` | 0 unknown; ≥ 24 bits | 0 of 73 | RTL, `reset` | met |
| `logic_routed`, `_cells`, `logic_slack_slow`, `_fast` | 0 violations; ≥ 200 cells; slack ≥ 0 | 0 violations (detailed route 4 022 → 0 in six passes, two antenna rounds of 22 and 1 diodes routed on the first route's access points), 9 641 cells (43.3 % of a 219 941 µm² core); sign-off STA on the routed database and its SPEF, each Liberty alone, 5 % derate: slow +0.199 setup / +0.317 ns hold, fast +2.616 / +0.098 ns; the flow's nominal extraction, not max and min RC | routed layout, `flow` (CI run of 8f73907, [flow note](notes/flow.md)) | met |
| `logic_power` | ≤ 4 mW at tt (own target 3) | 3.31 mW at tt, 50 MHz, with the activity of the logic in tracking at 812.5 MHz (a VCD of the flow's gate netlist closed around the model's blocks, checked cycle by cycle against the RTL; 96.4 % of the routed pins annotated); 4.91 mW with every net toggling 10 % a cycle | routed layout and its SPEF, `flow` (CI run of d0106fe; the activity from the model of this DCO) | met (own 3 mW missed) |

The project's own rows (`signoff/sulvo.toml`):

| row | limit | figure | view, bench | state |
|---|---|---|---|---|
| `dco_coarse_monotonic`, `_steps_checked` | 0 wrong-sign steps; ≥ 10 | 0 of 10 at each corner (development runs `build/sim/dco-CORNER-a4`) | schematic, `dco` | met |
| `dco_step_half_fine`, `_checked` (own) | 0.45–0.55, the pair farthest from one half; ≥ 8 pairs | 0.474 / 0.455 / 0.540 (0.474–0.508 / 0.455–0.505 / 0.501–0.540 over 10 / 12 / 9 pairs: carries, five codes about 812.5 MHz and about 500 MHz; development runs `build/sim/dco-CORNER-a4`; ss_cold's worst, pair 128, just after its 500 MHz cluster's 127 → 128 carry) | schematic, `dco` | met |
| `dco_range_low_top` (own) | ≤ 500 MHz at ff, 1.89 V, −40 °C | 461.5 MHz (the slowest code in the whole analog top with every load of ckv; development run `build/sim/dco_top-ffc-a4`; 523.9 MHz on the 2.7 µm unit before) | schematic, `dco_top` | met |
| `dco_startup` | ≤ 20 ns | 4.76 / 5.04 / 2.50 ns (the same runs) | schematic, `dco` | met |
| `divider_loop_rate_errors`, `_checked` | 0; ≥ 44 periods | 0 of 48 at each corner, and in each of 5 mismatch samples at each corner; the p register static, its held outputs at the rails (lowest high 1.793 / 1.703 / 1.883 V, highest low 0.026 / 0.018 / 0.036 V; TSPC before: 1.04 / 0.93 / 1.05 and 0.12 / 0.04 / 0.68 V) | schematic, `divider_rates` (`signoff sim` runs rates_tt, rates_ss_cold, rates_ff_hot_mc and the _mc runs, mmd note) | met |
| `dtc_step_extra_edges`, `_missing_edges`, `_runts` | 0 | 0 at each corner | extracted, `dtc` (code steps) | met |
| `dtc_step_delay` | ≤ 5 ps | 1.47 / 1.65 / 0.98 ps | extracted, `dtc` (code steps) | met |
| `dtc_step_margin` | ≥ 1 ns | 2.07 / 1.03 / 2.58 ns | extracted, `dtc` (code steps) | met |
| `dtc_step_coverage` | ≥ 80 changes | 80 | extracted, `dtc` (code steps) | met |
| `dtc_step_aperture_mixes` | reported | 0 / 1 / 0 | extracted, `dtc` (code steps) | reported |
| `dcc_divided_duty_min`, `_max` | 45–55 % at ÷2–÷8 | 48.40 / 48.39 / 46.21 % min, 50.66 / 49.96 / 50.97 % max (development runs `build/sim/dcc-CORNER-ratios` after the select-latch change) | schematic, `dcc` (divided ratios) | met |
| `dcc_return_duty` | 48–52 % | 50.28 / 51.02 / 50.47 % (development runs `build/sim/dcc-CORNER-ratios` after the select-latch change) | schematic, `dcc` (divided ratios) | met |
| `dcc_divided_ratio_errors`, `_checked` | 0; ≥ 1500 | 0 of 1534 / 1534 / 1534 (development runs `build/sim/dcc-CORNER-ratios` after the select-latch change) | schematic, `dcc` (divided ratios) | met |
| `dcc_divided_vctl_excursion` | reported | 4.4 / 0.1 / 37.5 mV (over 300 ns of dividing) (development runs `build/sim/dcc-CORNER-ratios` after the select-latch change) | schematic, `dcc` (divided ratios) | reported |
| `model_linear_check` | within ±20 % | −8.9 / −14.1 / −6.0 % (sampled 1.17 / 2.50 / 1.47 MHz, linear form 1.07 / 2.15 / 1.38 MHz; K_bpd per modulator phase 0.098 / 0.080 / 0.054 /ps, the integral's rounding gain 0.12 / 2.54 / 3.00; seeded white jitter stimulus, not a noise estimate) | model, `model` | met (the third attempt: [design notes](design_notes.md)) |

The drawn DTC alone (`signoff/sulvo_dtc.toml`, `signoff/sulvo_dtc.limits.toml`; driven by the retime flop and
loaded by the BBPD and DZD from their schematics):

| row or check | limit | figure | view, bench | state |
|---|---|---|---|---|
| `dtc_extracted_range` | ≥ 2.0 ns | 3.496 / 5.464 / 2.477 ns | extracted, `dtc --drawn` | met |
| `dtc_extracted_fine_range` | ≥ 1.3 taps | 1.84 / 2.17 / 1.51 taps | extracted, `dtc --drawn` | met |
| `dtc_extracted_fine_weights` (own) | ≤ 8 fine LSB | 2.20 / 2.82 / 1.45 LSB: the worst fine bit's weight against binary (codes 1, 2, 8, 32, 64 at tap 0, in mean fine steps); the fault `dtc_fine_bits` (bits 5 and 6 swapped) read 34.1 / 35.0 / 33.3 by hand on a patched copy, caught in CI | extracted, `dtc --drawn` | met |
| `dtc_extracted_lsb`, `_inl` | reported | 1.56 / 2.84 / 0.92 ps; 0.63 / 0.61 / 0.63 % | extracted, `dtc --drawn` | reported |
| `dtc_area` | reported | 13 313 µm² (116.2 × 114.6 µm) | layout | reported |
| DRC, LVS, extraction | clean, matched | no violation (antenna rules not run, density rules not asked for); 387 devices and 16 ports match; 1262 fF of wiring, C only | layout | pass |

## Plots

| plot | what | made from |
|---|---|---|
| [`dco_tuning.png`](dco_tuning.png) | DCO frequency against coarse code at fine 0 and 255, three corners | schematic, the `dco` bench's band runs (development runs `build/sim/dco-CORNER-a4` of the DCO as committed), `doc/plot_dco.py` |
| [`lock_transient.png`](lock_transient.png) | phase error, fine and coarse codes of the tt loop run, 80 cycles on transistors | the `loop` run at tt of the clean-clone CI run of eccff25 (DTC extracted, the rest schematic), `doc/plots.py` |
| [`hop.png`](hop.png) | the 600 → 850 MHz hop | model, the `model` run at tt of the clean-clone CI run of eccff25 (DTC extracted), `doc/plot_hop.py` |
| [`dtc_layout.png`](dtc_layout.png) | the drawn DTC | the GDS of 61b40c5 (`make layout`; the later changes to `layout/dtc.py` write the same Magic script, by their commit records), `doc/plot_layout.py` |

| [`phase_noise.png`](phase_noise.png) | phase noise by source at tt: the noisy run, the free-running DCO, each source through the loop (linear) | model on simulated noise, the `model` run at tt of the clean-clone CI run of eccff25 (its noise part), `doc/plot_noise.py` |

## Open items

From `signoff/pending`:

| item | reason |
|---|---|
| `supply_step_lock`, `supply_drift_lock`, `supply_ripple_spur`, `supply_transfer_check`, `dco_range_high_margin` | not built: the DCO redesigned for its regulated rail is not yet in the benches; the model's supply transfers are built but not yet printed |
| `ldo_psrr_10m` | −34.4 / −32.5 / −35.6 dB against −40 (three attempts): above the regulator's ~3.5 MHz crossover the pass device's conductance and drain junction against the output's admittance |
| `ldo_dtc` | the quiet rail's regulator for the DTC, the retime flop and the DCO's output stage: not built |

Not on that list, for the integrator:

- Logic timing: the DTC map now runs in two register stages, so p and the DTC code leave two edges after the
  modulator's step and the aid's jump reaches the feedback four edges after its decision (hold-off 4): the aid
  acts at most once in five cycles, and the hops take 1.5-1.7 times as long as before (logic bench). Routed (the
  `flow` bench in CI), the logic closes at 50 MHz with +0.199 ns setup and +0.317 ns hold at the slow corner,
  +0.098 ns hold at the fast one (5 % derate, the flow's nominal extraction, not max and min RC); 9 641 cells,
  22 gated clocks (the kit's sky130_fd_sc_hd__dlclkp), 3.31 mW in tracking. The flow bench took 34.3 of its 60
  minutes in the CI run of d0106fe (CI note). The outputs leave unbuffered,
  each from its own flop or gate, timed into 0.01 pF (`flow/sulvo_top.sdc`): a longer wire at the integration needs a buffer.
- Reset: the loop logic needs four edges in reset with its settings known (the loop restart gives four, the
  pin six through reset_sync, the registers' own edge among them); the first two
  comparisons after a reset are held, since their feedback edges still run on the presets' modulus and code.
- Only the DTC is drawn: the other blocks are schematics with estimated wire loads.
- The loop at the shipped tracking gains on transistors is shown at tt only (32 cycles from the stand-in's lock,
  `tracking_*`), with the wrapper's ties (preset start, LMS off, relock and carry off) and the run's two departures
  (Modes). The tracking chain runs beside the settling run and is now the longer of the two at
  tt (19.4 against 15.8 min wall; design notes).
- The project's own targets in the shipped state (CI run of 3ddd99b): jitter 2.90 ps at tt (target 3 ps, set at tt;
  3.25 ps at ss_cold), the worst spur −50.0 / −48.2 / −47.4 dBc and −45.9 dBc at worst in the mismatch samples
  (target −45; −43.5 / −41.8 / −40.6 and −37.6 dBc before the leak of the stages in use and `lms_hp` 3), the
  bandwidth 1.58 MHz at ss_cold (target 1.5–3). The logic bench's fractional hop settles in 25.3 µs against its
  30 µs judge (29.4 µs before the leak change).
