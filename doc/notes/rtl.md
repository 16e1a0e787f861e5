# Loop logic (rtl/, cosim/, mk/cosim.mk)

Synthesisable SystemVerilog, one module a file, active-low `rst_n` (synchronous in the loop logic, asynchronous in
the register block, from reset_sync's flop), clock `clk` = the inverted 50 MHz reference (the logic acts on the
reference's falling edge).

| module | job |
|---|---|
| `sulvo_top` | the product: `reset_sync`, `regs`, `sulvo_logic`; a loop restart from the control register keeps the settings |
| `reset_sync` | asserts with the pin, releases on the sixth edge after it (the registers, the loop's presets through them, the DTC map's stages and dc/df fill in reset, one edge to spare) |
| `regs` | APB, 8-bit address, 32-bit data, no wait states; map in the file's header; pslverr on unmapped addresses, writes to status and values out of range (nothing changes), judged at the setup phase's end and registered |
| `sulvo_logic` | the loop logic; one `dtc_map` on the registered residue, p and the residue's top bits waiting two edges beside it; the first two comparisons after reset held. The d_cosim wrapper instances it alone |
| `sequencer` | SEARCH → ACQUIRE (integer N, aid and bang-bang) → FRACTION (fraction and LMS on, aid blocked 32 cycles) → TRACK; loss in TRACK → ACQUIRE if `relock_enable`; `preset_start`: reset enters TRACK with the presets |
| `band_search` | 9-step binary search of coarse with fine at 64 (25 %): each step restarts MMD and PFD (`restart`, a flop), waits `search_wait` cycles, keeps the bit if dz_sign says fast; the first trial is offered with start |
| `lms` | LMS of the DTC gain g (sign-data on the high-passed residue, or sign-sign: `lms_hp`) and sign-sign LMS of the coarse stage weights w_k; the word in use, rescaled g at a word change, the aid hold after it with its watchdog; a one-cycle flag for each clamp |
| `dsm` | first-order ΔΣ: modulus p, residue acc, formed for aid jumps −λ, 0, +λ |
| `dtc_map` | two register stages: gain × ratio (its top 18 bits) and the weights held (edge j), the residue's top 15 bits × that → desired delay in fine LSBs, the weights held again (j+1), dc and df by `dtc_search` (j+2) |
| `dtc_search` | the successive approximation in two levels: stages 4–3 against their three sums, then 2–0 against seven on what is left; df the rounded remainder |
| `clock_gate` | latch and AND (behavioural; the flow takes the kit's `sky130_fd_sc_hd__dlclkp_1`, flow/clock_gate.v): the configuration bank a word at a time, the read word, the rescale's registers |
| `arith` | package: a ripple-carry add and subtract (one full-adder cell a bit) for sums with time to spare |
| `bb_filter` | bang-bang PI on fine, two-step gain gear (four candidate steps); loaded with 64 during the search; the coarse carry near the fine bank's rails |
| `fa_filter` | frequency aid: coarse ±1 and a ±λ phase jump, then a two-cycle hold-off; loaded with the search's trial code |
| `lock_detect` | locked, loss, lol, error, cal_error (sticky), the lock time-out |

Cold start, the sequence (cycles at the reset values, 812.5 MHz; model run of tests/test_model_cold_start.py):

```
reset ─► SEARCH  9 × (restart, 32 cycles, read dz_sign)        cycles 0–297   coarse = trial, fine = 64, N = 16
      ─► ACQUIRE aid + bang-bang at integer N until locked        e.g. to 368    fraction off, LMS frozen
      ─► FRACTION fraction and LMS on, aid blocked 32 cycles      to 400         lock judged afresh
      ─► TRACK   aid, bang-bang, LMS (frozen 32 after each aid action); locked after 64 quiet cycles
           └─ loss (8 outside in any 32, a calibration clamp, or no lock 2048 cycles after FRACTION) ─► ACQUIRE
```

## Pipeline

```
ref edge k ──► early, dz_out, dz_sign ──► logic edge j (ref fall, +10 ns): coarse, fine, acc, p_step registered
                                              ├─ coarse, fine ──► DCO at once
                                              └─ acc ──► dtc_map: j+1 delay D, j+2 dc/df; p_step waits j+1, j+2
                                                   ├─ p ───► MMD loads on its next output edge   ┐ both act on
                                                   └─ dc/df ► DTC loads on the next ckfb fall    ┘ feedback edge k+4
```

The map's two stages cost the aid's jump (and a written phase step) two feedback edges: the aid holds off four
cycles (HOLDOFF = 4). After reset the modulus and code in flight are the presets', so feedback edges 1-3 each
count the preset modulus (N = 16 against 16.25 drifts T/4 an edge); the logic's first two comparisons after reset
are held (no bang-bang, aid or LMS step; dz_out not counted). The loop logic's reset must cover four edges with
its settings known: the loop restart (control register 28) and the benches give four; from the pin, reset_sync
gives six, since the registers take their own reset values at the first.

## Arithmetic (bit-true; model/loop.py follows it)

| block | rule |
|---|---|
| dsm | `sum = acc + fcw[19:0] + jump` (jump signed, aid ±λ plus the written step); `carry = floor(sum / 2^20)` (−2..3); `acc <= sum mod 2^20`; `p = clamp(fcw[24:20] + carry, 8, 31)`. Reset: acc = preset_acc, p = max(fcw_int, 8). |
| dtc_map | `D = ((acc >> 5) * ((gain_taps * fine_per_tap) >> 10)) >> 17` (u12.4 fine LSBs; within 0.14 fine LSB of `acc * gain_taps * fine_per_tap >> 32` at any gain and ratio, 0.03 at the presets), with acc registered at edge j and the gain and weights in use before it; for k = 4..0: `dc[k] = rem >= w_k`, `rem -= w_k` if taken (in hardware two levels: D against w_4, w_3 and w_3 + w_4, then what is left against the seven sums of w_2..w_0, each level's decisions a mux on the compares); `df = min(127, (rem + 8) >> 4)`; `over` when `(rem + 8) >> 4 > 191` (1.5 fine ranges); out at edge j+2 with the p of the same step. |
| bb_filter | e = early ? +1 : −1; `integ = clamp(integ + α·e, 0, 0xFFFF)` (u8.8); `level = clamp(integ + P·e, 0, 0xFFFF) + residue`, P = β·256 in acquisition and β_trk·256 + β_trk_frac·16 in tracking (2^−8 LSB); `fine = min(level >> 8, 255)`, `residue = level & 0xFF` (a first-order ΔΣ: the code's mean is the level, so a step below one LSB acts on average; the residue clears at reset and at the search's load). Gains: tracking when the registered gear flag is set and dz_out is 0 this cycle. The flag sets after `gear_cycles` consecutive cycles without dz_out (count saturates at 255) and clears on any dz_out. Holds while the sequencer is outside ACQUIRE/TRACK. | Carry (`carry_enable`, running, not loading; from registers only): integ < 16·256 and coarse ≠ 0 → coarse −1 and the filter steps from integ + 128·256; integ > 240·256 and coarse ≠ 511 → coarse +1 and integ − 128·256 (128 LSBs is the specification's coarse step, half the fine range: the DCO steps 0.471–0.540 of its fine range over the pairs in 500–1000 MHz at the three corners, so a carry leaves the frequency within −0.031 … +0.038 of the fine range, ≤ ~10 fine LSBs, of where it was; DCO bench, row `dco_step_half_fine`).
| fa_filter | coarse_base = coarse ± the bang-bang filter's carry. The aid acts when `fa_enable & dz_out & holdoff == 0` and coarse_base can move that way (not up at 511, not down at 0): coarse ±1 (dz_sign = 1: +1), jump ±λ the same cycle; then holdoff = HOLDOFF (4; the counter is as wide as the parameter needs: the jump reaches the feedback four edges later). `fa_active` = acted, registered with coarse. |
| lock_detect | quiet = no dz_out, no aid action and no clamp. `locked` sets on the 64th consecutive quiet cycle. Loss: while locked, the 8th dz_out within any 32 consecutive cycles (a 31-cycle history and its count); each clamp (lms's one-cycle flag) at any time; or `timing` (fraction on) for 2048 cycles without a lock. `lol` sets on loss and clears on a lock while timing (an integer-N lock in ACQUIRE is not the user's); `error` (the user's flag) sets on loss and holds until reset or `clear_error`; `cal_error` (the user's, this cycle's clamp or any since) likewise on a clamp, a clamp beating a clear of its cycle. `restart` (the move to FRACTION) clears the lock, its counts and the time-out. The top's `locked` is lock_detect's while in TRACK. |
| band_search | trial = result \| (1 << bit) while busy, 256 (the first trial) with start, else result; restart: a register loaded with busy & count == 0 & count < search_wait, so high while count == 1 (the trial code was registered at the edge before, so the divider restarts with it in place); count runs 0..search_wait (≥ 3); at count == search_wait: bit kept if dz_sign, next bit; after bit 0: done for one cycle. A step lasts search_wait + 1 cycles, a search 9 of them. |
| sequencer | state after reset: TRACK if preset_start else SEARCH. search_start = SEARCH & !busy & !done; ACQUIRE on done; FRACTION on lock (lock_restart that cycle); TRACK 32 cycles later; ACQUIRE on loss in TRACK if relock_enable. frac_on: FRACTION, TRACK; loop_on: ACQUIRE, FRACTION, TRACK; aid_on: fa_enable & (ACQUIRE or TRACK) & !aid_hold; lms_on: lms_enable & frac_on. |
| lms | e = early ? +1 : −1, with q = acc[19:12] and dc of the code registered one edge before the last (the code of this feedback edge): lms_hp = 0: g += 2^(mu_g−1)·e·sgn(q − ½); lms_hp = n > 0: {g, g_frac} += e·(q − LP(q))·2^(mu_g−1) in 2^−8 LSB (mu_g + 1 for the first GAIN_GEAR = 1024 cycles with the fraction on, in both modes: the gain settles before the weights take its error up), LP(q) += (q − LP(q))·2^−n each edge (u8.8, below); w_k −= 2^(mu_w−1)·e·sgn(dc_k − ½) for each stage that was on in one judged code and off in another over the last whole window (`stages_varied`; a stage held on or off through it holds: its delay is the same in every edge, which the loop's phase takes up), but on every eighth edge (a free-running 8-bit count from reset, its low three bits) the leak's step instead: the stages in use (`stages_used`: a bit on in dc_d over the last whole window of 256 edges, all after reset) step 2^(mu_w−1) together toward the sum of their references, (r << k) >> 1 each, and hold at it, and each stage out of use steps toward its own reference and holds there; on every 32nd edge every stage steps toward its own reference (`WEIGHT_LEAK`, `WEIGHT_PIN`, `USE_WINDOW`: the gain and the weights share a scale that a channel of few residues leaves free; a leak of each stage toward its own reference held a seldom-turning stage against its mismatch, design notes); mu = 0 leaves that one. r is held at its preset from reset. No update while the aid acts or FREEZE cycles after, at integer N, rescaling, or not run. A step past a clamp (g 1..0xFFFF, w 1..0xFFFF) clamps and sets `cal_error`; so does a registered code with `over` while the fraction is on, LMS running or not: each for one cycle (the flag is set again at each clamping edge). After a fractional word's rescale: hop 1 until 64 cycles without an aid action, then hop 2 (aid held) until 32 cycles inside the window; both end HOP_LIMIT = 2048 cycles after the rescale (watchdog). |

## d_cosim wrapper (cosim/sulvo_cosim.sv)

| port | bits (MSB first) |
|---|---|
| `din[4:0]` | dz_sign, dz_out, early, rst_n, cklogic (inverted reference; the logic clocks on its rise) |
| `dcoarse[8:0]` | coarse |
| `dout[28:0]` | restart, fa_active, lol, locked, df[6:0], dc[4:0], p[4:0], fine[7:0] |

The wrapper ties `preset_start` = 1, `lms_enable` = 0, `relock_enable` = 0 (mu_g, mu_w 0; lms_hp 2, the reset's,
with no effect while the LMS is off; so preset.hex has no word for it) and leaves error, cal_error, state and
the gains unconnected. `restart` goes out on dout's MSB to the analog top's `restart` pin through the same DAC
bridge as the codes (loop bench, `DOUT`); with the preset start it stays 0 (the long run checks it), so the
transistor run tracks from the presets as before. Shown by
test_cosim_smoke (ngspice, 20 cycles) and test_cosim_wrapper_long_preset_run (the wrapper under Verilator,
4000 cycles of random detector outputs and the cycle-16 phase step, against the rules written apart in
tests/test_rtl.py).

vlnggen's shim hands each port to d_cosim MSB first, in its own port order (din; dcoarse, then dout):
mk/cosim.mk stops if that order changes. While rst_n is low the outputs show the presets (p = max(fcw_int, 8),
dc/df mapped from preset_acc), before any clock edge; hold rst_n low over at least two logic edges so the
registers hold the presets too.

`preset.hex`, read from the simulator's working folder, one hex word a line, each within its field width:
fcw, preset_coarse, preset_fine, preset_acc, gain_taps, fine_per_tap, alpha_acq, beta_acq, alpha_trk,
beta_trk, gear_cycles, lambda, fa_enable, kick_cycle, kick_value (21-bit two's complement), stage_weight0 ..
stage_weight4 (u12.4; the loop bench measures them, LMS off in the wrapper). kick_value is
added to the modulator at logic cycle kick_cycle (cycle 0 = first edge with rst_n high; ffff = no kick).
A missing, short or out-of-range file prints `ERROR: sulvo_cosim: preset.hex ...` and aborts ngspice (exit 134).

Build: `make cosim` (or `make -f mk/cosim.mk cosim`) → `build/cosim/sulvo_cosim.so`, about 22 s. The instance
and bridges that work (tests/rtl/cosim_smoke.sp):

```
aadc [sign dz early rstn ckl] [d_sign d_dz d_early d_rstn d_ckl] adc1
alogic [d_sign d_dz d_early d_rstn d_ckl]
+ [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+  d_fa d_lol d_lock d_df6 d_df5 d_df4 d_df3 d_df2 d_df1 d_df0 d_dc4 d_dc3 d_dc2 d_dc1 d_dc0
+  d_p4 d_p3 d_p2 d_p1 d_p0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] logic
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="../sulvo_cosim.so" delay=500p)   $ about a flop's clock-to-output
```

`delay` is d_cosim's output delay (500 ps, about a flop's clock-to-output); measured clock crossing to code
crossing: 0.55 ns. A deck elsewhere gives the library's absolute path.

## Tests

`make test` runs them all. Of the logic's:

| test | what |
|---|---|
| tests/test_rtl.py | thirteen directed Icarus benches (tests/rtl/tb_*.sv: dsm, dtc_map, bb_filter, fa_filter, lock_detect, band_search, sequencer, lms, regs, reset, recovery, logic, top), tb_logic again under Verilator, restart's driver a flip-flop (Yosys), Verilator lint of sulvo_logic and sulvo_top, the d_cosim smoke deck (ngspice) against a rendering of the preset start's rules written apart from the model and against `model/loop.py`'s `Logic`, the wrapper over 4000 cycles under Verilator against the same rules, the missing-preset abort |
| tests/test_model_rtl.py | `model/loop.py`'s `Logic` against sulvo_logic under Verilator (tests/rtl/tb_compare.sv), every output on every cycle: 12 fixed-seed random settings sets × 5000 cycles = 60 000 cycles. Sets 0–3 preset start without LMS (presets at both coarse rails), 4–5 preset start with LMS and reacquisition, 6–11 cold start; lms_hp = set mod 4, so each gain LMS mode runs with the LMS on in two sets; stimulus with quiet spells that lock, bursts near 8 in 32, written phase steps, resets of 2–4 cycles, new words (a fifth of them integer). Every state, the aid hold, rescales, cal_error and its clears, and one lock time-out are reached; a 13th run, a fractional word change with dz_out every third cycle after it, reaches the hop's watchdog (the aid back, a reacquisition) |
| tests/test_model_cold_start.py | closed loop in the model (linear DCO, 0.6 % coarse step, τ_dz 350 ps, 60 ps taps): cold start at 812.5 MHz, search code, lock, g within 2 % of the DCO period from presets at 0.7, 1 and 1.3 of it (mu_g = 6, lms_hp = 2, 5000 cycles); a DTC of 30 ps taps where 60 ps were set raises `error` at the time-out; the 35 ps case (lock within the time-out, then g's clamp and cal_error) is a listed miss since the restart counts from the first DCO edge after its release: it locks at cycle 2820, after the time-out has raised the error |
| tests/test_reset_bench.py | the reset bench: known counts, an unreset register, an output unknown only after release, a failed build, an unparsed port, a bench that can't see an unknown, a garbled result line, a missing Icarus |
| tests/test_gain_sweep.py | the sweep's judge: a case that locks, the aid's limit cycle, the half jump, no jump |
| tests/test_model_hop.py | word changes in the model, seven cases with the carry, and the case that fails without it |
| tests/test_logic_bench.py | the logic bench's judges on known signals (settling in both signs, 30 µs), its figures from case results (missing, failed and short cases), unreadable results, a missing Icarus, and the whole bench on the RTL |

## Reset test (bench `reset`, rows `logic_reset`, `logic_reset_checked`)

`sulvo/benches/reset.py` reads the port list of `sulvo_top`'s header (an unparsed port line is an error),
writes an Icarus bench that drives every input to a known value (fixed-seed random, APB included), holds the
reset pin low over five clock edges (the registers take their reset values at the first, the loop's presets
come through them, then the DTC map's two stages fill; in the product reset_sync adds six edges after the pin) and runs 400 cycles after release. A second run of the same bench (`+clock_stopped`) pulses the pin with the
clock stopped, then starts the clock and checks every output on each cycle from the edge at which reset_sync's
output (`rst_n`, inside the top) rises; it must rise within 16 edges. `unknown_outputs` counts output bits that
were x or z after reset or on any cycle after it in either run, `outputs_checked` is the sum of the outputs'
`$bits`. It stops with an error when Icarus is missing, the build fails, a result line can't be read, no output
was unknown before the first edge (a bench that can't see an unknown) or the release never comes. Tests:
tests/test_reset_bench.py (known answers on a synchroniser of one and two stages before three register levels).

## Timing (estimate, not the flow)

early, dz_out and dz_sign are latched at the reference's rise and reach the logic 10 ns before its edge, so
every sum they steer is formed for each of their values from registers and they only drive the last mux
(dsm and its three maps: jump −λ, 0, +λ; bb_filter: early × gear). Quick check: Yosys 0.69 (`synth -booth`,
Kogge-Stone adders, abc -D 10000) and OpenSTA on the bare netlist (no placement, no resizing), inputs at
10 ns, 20 ns clock:

| Liberty | worst register path | slack | inputs to register | area |
|---|---|---|---|---|
| tt_025C_1v80 | 17.5 ns | +2.3 ns | 1.8 ns | 70 100 µm², 9 000 cells |
| ss_100C_1v60 | 36.6 ns | −16.9 ns | 3.5 ns | same |

Before the late select: 28 700 µm², and dz_out → dc/df 16.5 ns at tt (−6.6 ns against its 10 ns). The
register path is accumulator add → acc·gain_taps → remainder·fine_per_tap → round, one cycle, as the
pipeline asks (p and dc/df of edge j act on feedback edge k+2). The slow corner needs it cut: a two-stage
lookahead (five residue candidates and the first product one cycle ahead, the second product in the next;
a written phase step then needs two cycles' notice), or keeping the residue in taps (T = acc·gain_taps updated
by adding products registered from the settings; an LMS step of a power of two on the gain is a shift of acc).
Neither is built. Built instead: the map in two register stages on the registered residue, p waiting beside it
(Pipeline above), which serves one map where three were and costs the aid's jump two feedback edges; the flow
note has its timing.

Second quick check, before and after the sequencer, band search, LMS and lock time-out (sulvo_logic alone, Yosys
0.69 `read_slang; synth -flatten -booth`, `abc -D 10000` on tt_025C_1v80 cells, OpenSTA, 20 ns clock, no
placement; not the script above, so its figures differ from the table's):

| | worst register path, tt_025C_1v80 | ss_100C_1v60 | cells, area |
|---|---|---|---|
| before (the first loop's RTL) | 19.49 ns, from acc | 40.73 ns | 8 256, 66 750 µm² |
| after, fraction masked in the adder | 20.95 ns, from the word in use (fcw_active) | 43.56 ns | 11 567, 92 640 µm² |
| after, fraction registered (frac_word) | 20.74 ns, from acc | 44.11 ns | 11 745 cells |
| final (with the fine bank's carry, counter widths from parameters) | 19.78 ns, from acc | 41.25 ns | 11 737, 93 350 µm² |

The worst path is the same chain (modulator sum → acc·g → remainder·r → round → dc/df). With the word in use a
register and frac_on a decoded state, the fraction's mask sat in front of the adder (0.9 ns over the path
from acc); it is now a register (frac_word, loaded with frac_on and the word as they will be after the edge,
so the behaviour is unchanged). The path from acc reads 0.3–1.25 ns longer at tt than before over three
syntheses of the same chain (abc maps it afresh each time; the gain now comes from a register of fanout 3
multipliers where it was an ideal port); not placed or sized, so not separated further. The rescale's g·N_old product and the LMS adds are register to
register and shorter (8.6 ns slack at tt). The slow corner's cut above is still needed.

## Logic bench (bench `logic`, rows `logic_bench`, `logic_bench_cases`, `logic_short_dtc`, `logic_hop`)

sulvo/benches/logic.py runs sulvo_logic in Icarus through cocotb (sulvo/logic_cocotb.py), closed around
model/loop.py's Plant with the blocks of each corner's parameter set (tests/cases/logic_CORNER.json, written by
tests/cases/make_logic_cases.py from the dco, dtc and detector benches' schematic figures: DCO range at all bits 0
and all bits 1, DTC tap and LSB, τ_dz, BBPD zero; the bank as equal relative coarse steps spanning that range).
model/loop.py's Logic runs in step on the same detector outputs, so every case is also a closed-loop bit-true
comparison. Cases (sulvo/logic_cases.py): cold start at 812.5 MHz with the DTC gain preset 1.2× (locked
over the last 64 of 1500 cycles, no error, g within 2 %) at each corner; cold start at 600 MHz, then the word for
850 MHz with its gains at cycle 1200 (settled within 100 ppm, 16-cycle mean of the feedback period, within 30 µs,
relocked) at each corner; a DTC of a quarter of tt's tap (32 taps span 0.9 ns of a 1.23 ns period): error
raised, no lock; at ff_hot (smallest tap and window), cold start at N = 10.25, then the word for 19.75 with its
gains at cycle 1200, LMS on: settled within 30 µs, the gain's first change within 32 cycles of the write equal to
g_old·N_old/N_new within 0.5 %, the LMS stepping after it, g within 1 % of the new period at the end, no
cal_error, tracking throughout (no reacquisition), relocked over the last 64 of 3000 cycles.

`signoff sim signoff/sulvo.toml logic` (RTL in Icarus closed around the model, gain LMS at lms_hp = 2; development
run logic-after on ce11408, the review's traps fixed): failures 0, cases 9, short_dtc_flagged 1, hop_settled 1,
hops settled in 13.06 / 12.00 / 15.20 µs (tt / ss_cold / ff_hot); the fractional hop settled in 29.06 µs (25.18 µs
on 1efee37, before the search's first trial moved: the hop's settling spreads 25–29 µs with the write cycle in the
model, 1100–1300, so 30 µs is close), the rescale −0.0018 % against g_old·N_old/N_new (the divider's floor),
+0.31 % off the new period after the LMS; stage_weights_tt's code error 32.0 → 9.7 ps. The
loss of lock during the change raises the sticky error flag (a real loss); cal_error stays 0. With
tests/faults/lms_sign.patch (the sign-data step's sign flipped) applied to a copy, the bench fails 11 checks: the
cold starts end with g 57 / 89 / 45 % high (tt / ss_cold / ff_hot), the fractional hop 38 % high, and RTL and
model part in every case with the fraction on.
Tests: tests/test_logic_bench.py. The bench imports cocotb (2.1 here).

## Model sweep of the aid and bang-bang settings (`make model-sweep`)

model/gain_sweep.py runs the sampled model (model/loop.py, bit-true to the RTL) at 812.5 MHz with the loop bench's
setting rules (β·N·K_T = 20 ps, α = β/16, tracking β for the step nearest 1 ps (2 ps before the DTC map's two stages), at least one LSB, with the same ratio, presets at the target codes, a linear DCO
whose coarse step is half the fine range as designed, K_T scaled from that) over coarse steps 0.2, 0.4, 0.6, 0.8,
1 % of f, τ_dz 250, 350, 450, 600 ps, K_T ×0.6, 0.8, 1, 1.3, 1.6 and start errors −3, −2.5, −2, −1.5, −1, +1,
+1.5, +2, +2.5 τ_dz: 900 cases for each aid jump. A case passes when `locked` is set by cycle 125 and never
drops after. Run of the committed sweep (model):

With the DTC map's two stages (aid hold-off 4, the start error on the first edge the logic reads; `make
model-sweep` on the head with the tracking step nearest 1 ps): 852 of 900 with λ1·T = τ_dz (lock at cycle 63–118,
aid actions ≤ 25), 830 with τ_dz/2; the misses are coarse steps of 0.8–1 % with τ_dz 250–350 ps, the aid hunting
one code at its hold-off's pace. Before them:

| aid jump λ1·T | passed | lock cycle | settled (last exit from the window) | aid actions |
|---|---|---|---|---|
| τ_dz (loop bench) | 894 of 900 | 63–111 | 0–93 | ≤ 42 |
| τ_dz/2 (plan) | 872 of 900 | 63–116 | 0–124 | ≤ 42 |
| 1.25, 1.5, 2 τ_dz (`--jump`) | 897 of 900 each | 63–117 | 0–54 | ≤ 42 |

The six failures at λ1·T = τ_dz are all at coarse step 1 %, τ_dz 250 ps: start +2.5 τ at every K_T up to ×1
(the aid hunts ±1 code, 12-cycle period, still at cycle 240) and −3 τ at K_T ×0.6–1 (settled at cycle 62–93, lock
after 125). A finer scan at step 0.8–1 % and τ_dz 250–320 ps passes every case where step·T_R ≤ ⅔·τ_dz.
`make model-sweep` exits 1 while a case at λ1·T = τ_dz fails, as it does now.

## Traps of the built specification's review (B5–B10)

Each kept as a failing case first (run on the RTL before its fix), then fixed; every case stays in and passes.

| trap | case (where) | before the fix | fix | after |
|---|---|---|---|---|
| B5: one `cal_error` parked the loop at integer N for good: the flag was sticky in `lms`, `lock_detect` made it a loss every cycle (over `clear_error`), TRACK → ACQUIRE needed a lock that could not come, and with the fraction off the LMS could not run | tb_recovery, first part: preset start at 16.25 with g preset 1 (its first downward step clamps in TRACK), the gain LMS then off, 20 000 quiet cycles, two `clear_error` writes | state 2 (ACQUIRE), `locked` 0, `error` 1, `cal_error` 1 after both clears; p = 17 on 0 of 64 cycles (N = 16) | `lms` raises its flag one cycle for each clamping edge; `lock_detect` makes each a loss, restarts the quiet count (lock judged afresh) and keeps the user's sticky `cal_error`, cleared with `error` (a clamp beats a clear of its cycle) | back in TRACK and locked by itself before the first clear; after them state 4, `locked` 1, `error` 0, `cal_error` 0, p = 17 on 16 of 64 cycles |
| B6: the aid's hold after a word change had no bound (hop 2 ended only after 32 cycles without `dz_out`, hop 1 after 64 without an aid step; no reacquisition while hopping) | tb_recovery, second part: 16.25 → 16.75 written over APB, quiet until the hold, then `dz_out` every third cycle for 20 000 cycles | 20 000 cycles held, 0 aid actions, 10 losses (time-outs), 0 reacquisitions | watchdog in `lms`: both hop states end HOP_LIMIT = 2048 cycles after the rescale (41 µs, past the hop's 30 µs) | 1982 cycles held, 3003 aid actions, 2 losses, 1 reacquisition |
| B7: `restart` was a decode of the band search's counter (busy & count == 1), which the divider and the dead-zone PFD take asynchronously from its rise | tests/test_rtl.py::test_restart_from_a_flop (Yosys `prep`: is the port's driver a flip-flop; a decoded output fails the check) | driver `$and` (the decode) | `restart` a register loaded with busy & count == 0 & count < search_wait: high in the same cycles (count == 1, the trial code registered the edge before); model alike (`BandSearch.restart_flag`) | driver a flip-flop; tb_band_search's counts (9 restarts a search, steps of search_wait + 1) and every search result unchanged by it |
| B8: at every cold start coarse sat at 0 for one cycle before the search began | tb_top: coarse on every cycle of the search from the registers' reset values | coarse 0 on the first edge of the search (1 cycle) | the band search offers its first trial (256) with start | coarse 256 from reset through the first step, 0 on no cycle |
| B9: no range checks on register writes: a word past the divider's range clamped p while the accumulator still took the carry (a silent phase error); `search_wait` < 3 gave no restart | tb_regs: a write of each out-of-range value (fcw 9.99…, 20.000001, 31.25, 0; search_wait 2, 0; μ 13, 15; gain, ratio, α_acq, α_trk, each stage weight 0) and of each bound (10.0, 20.0, 3, 12, 1) | 17 of 68 checks fail: every such write taken, no `pslverr` | `regs`: `pslverr` and the old word kept for fcw outside N 10.0–20.0, search_wait < 3, μ > 12, a gain, ratio, α or weight of 0; the error judged at the setup phase's end and registered (no path from the pads to `pslverr`); datasheet register table and the map in regs.sv | 68 of 68 |
| B10: reset had no margin: five register levels (registers, the loop's presets through them, the map's two stages, dc/df) against four reset edges | reset bench, its `+clock_stopped` run: the pin pulses with the clock stopped, then the clock runs; every output checked from reset_sync's release on | 12 bits unknown (dc 5, df 7) on the cycle after the release at edge 4 (`signoff sim reset` on 1efee37's RTL with the new bench: row `logic_reset` missed, 12 bits) | reset_sync releases on the sixth edge (five suffice: one to spare) | 0 unknown of 73, release at edge 6 (`signoff sim reset`, run reset-after) |

Benches on the RTL (Icarus), before (1efee37) and after (ce11408): `logic` failures 0 → 0, cases 9 → 9,
short_dtc_flagged 1 → 1, hop_settled 1 → 1, worst hop 15.2 → 15.2 µs, fractional hop 25.18 → 29.06 µs (the first
trial's move, above); `reset` 0 → 0 unknown of 73 bits over 400 cycles (with the clock-stopped run added, 12 on the
old RTL). The band search's model cases (the logic bench's parameter sets in the model) find the same band but at
tt (198 → 199) and in ss_cold's hop case (174 → 173): with the first trial one cycle earlier the restarts meet the
DCO at another phase, and the last step's sign reads the fixed delay's bias (Limits of the LMS, last item).

## Failures met

| symptom | cause | fix |
|---|---|---|
| The logic bench's ff_hot parameter set could not reach 512.5 MHz (N = 10.25): its bank ran 563–1901 MHz at fine 128. | Typed from an earlier DCO; the DCO bench now gives 453–1776 MHz at ff_hot (all bits 1 / 0), and the other corners had moved too (tt 382–1515 → 313–1462, ss_cold 227–1064 → 194–1080 MHz). | make_logic_cases.py takes the dco bench's all-0 and all-1 figures and solves the coarse step that spans them (tested against both ends); the 600 → 850 MHz hops now settle in 8.42 / 8.60 / 9.00 µs (were 12.06 / 8.60 / 11.60). |
| The band search in the model read 264 where 259 was the highest fast code; the first comparison after each restart was 10–15 ns early. | The restart came in the cycle the trial code was registered, so the divider restarted on the reference edge before the DCO had the new code. | restart one cycle into the step (count == 1); search_wait ≥ 3. |
| A hop of 10.25 → 19.75 in the model: the aid walked the coarse code past the band and never settled. | The model's detectors paired feedback edge k with reference edge k however far apart: tens of ns of lost phase to unwind. A flip-flop PFD slips a cycle and keeps the sign. | simulate() slips the pairing at one reference period (cleared at a restart); the sequencer no longer reacquires during a word change. |
| After the integer hop 12 → 17 (0.6 % step, τ_dz 250 ps, model) the aid hunted coarse 342/343 for 5000 cycles with fine clamped at 0. | The fine integral ran to its rail while the right frequency lay a code away; only the aid moved coarse, and only on dz_out. | Coarse carry: near a fine rail, coarse one code toward it and the integral back by 128 LSB, decided from registers (`carry_enable`, on at reset in the registers, off in the d_cosim wrapper). |
| A DTC of 30 ps taps where 60 ps were set (model): the loop never locked, the aid acted 1889 times in 8000 cycles, and no error came. | Loss of lock needed a lock first, and the LMS, frozen after every aid action, never reached its clamp (cal_error). | Lock time-out: 2048 cycles with the fraction on and no lock is a loss (lol, error). |
| At N = 16.25 the fine-ratio LMS walked r from 768 to 5 and the loop lost lock (model, gain preset 0.8). | Four residues give tap remainders all below ½: sgn(rem − ½) is constant, so r follows the bang-bang sign. | mu = 0 turns a gain's LMS off (step 2^(mu−1)); r off at reset. |
| After a loss, lol cleared at the integer-N lock in acquisition (tb_lock_detect). | Any lock cleared it. | lol clears on a lock with the fraction on only. |
| The reset test of sulvo_top found p, dc and df unknown (17 bits) after two edges with the pin low. | The loop's reset values come through the register block and the LMS's copies of the word and gain, one edge each. | The pin is held over three edges (the reset bench does; the requirement is in the reset test's paragraph). |
| A preset start written over APB was lost at the reset that should take it (tb_top). | The pin resets the registers too. | A loop restart bit in the control register holds the loop logic in reset two cycles and keeps the settings. |
| tb_compare under Verilator read past the stimulus. | Verilator is two-state: the x end marker read as 0. | The cycle count travels in the settings file. |
| ngspice aborted with "free(): double free" at the first time point. | vlnggen's shim (`Cosim_setup`) frees its VerilatedContext on return; Verilator's `$fopen` keeps its file table there. | No `$fopen`: `$readmemh` into marker-filled words, then check each word's width. |
| A missing preset.hex hung ngspice instead of stopping it. | `$fatal` locks the freed context's mutex. | Print the ERROR line, `$fflush`, then libc `raise(SIGABRT)` imported through DPI-C. |
| With one 37-bit output vector, df[6:4] and the three flags read back wrong (df 48 where 0 was due). | The shim tests bit i with the int `1 << i`: above bit 31 of a 64-bit port it aliases to bit i−32, and bit 31 reads any of bits 31–63. | Two outputs of at most 32 bits (dcoarse, dout); mk/cosim.mk checks the shim's port order. |
| vlnggen wrote its library as the hidden file `.so` in the folder it ran in. | It names the output after the first `.v` argument; the sources are `.sv`. | mk/cosim.mk renames it to build/cosim/sulvo_cosim.so and fails if it is missing (vlnggen exits 0 on errors). |
| tb_dtc_map: df 0 where 127 was due (fine ratio 127.97, remainder ≈ 1). | The rounding add wrapped in the product's width. | Round in one bit more than the product. |
| tb_dsm: p 31 where 15 was due (carry −1). | The carry was taken as a part-select of the signed sum, which is unsigned, so the cast zero-extended it. | `$signed()` on the part-select. |
| dz_out → dc/df took 16.5 ns at tt against 10 ns. | The aid's jump entered the accumulator add ahead of both multiplies. | Sums and maps formed for −λ, 0, +λ; the detector only selects (same for early and the gear in bb_filter). |
| The aid flag (fa_active) rose at coarse 0 or 511 with no code change; the loss-of-lock count missed 8 misses split over two aligned 32-cycle blocks (up to 14 passed). | The aid's action ignored the clamp; the count was reset on a free-running 5-bit counter. | The aid does not act toward the rail (no jump either); a 31-cycle history with its count gives 8 in any 32 (tb_lock_detect, from seven offsets). |
| The hold-off counter was `2'(HOLDOFF)`: a HOLDOFF above 3 wrapped. | A fixed 2-bit width. | Width from the parameter ($clog2). |
| model/loop.py gave p = fcw's integer in reset where the RTL gave max(8, it). | The model's preset skipped the divider's clamp. | Clamped; found by the random model-vs-RTL comparison (tests/test_model_rtl.py). |
| RTL and model/loop.py disagreed on the aid's cycles, on jumps over one period and in df's last bits. | The model has the two-cycle aid hold-off from the loop study (doc/design_notes.md) and the map at full precision; the RTL had no hold-off, saturated the jump and truncated acc to 16 bits. | RTL changed to match; a test now runs the model's `Logic` on the smoke stimulus against d_cosim. |

## Stage-weight calibration (dtc_map, lms)

The DTC's coarse stage k is nominally 2^k taps; its mux and bypass miss that by 5–30 ps under mismatch (spur
bench, doc/notes/dtc.md), which a map that assumes 2^k taps turns into a periodic error and spurs. The map now
searches the learned weights instead:

```
acc ─► D = acc·g·r (u12.4 LSBs) ─► k = 4..0: take stage k if rem ≥ w_k, rem −= w_k ─► dc ; round(rem) ─► df
```

The search needs redundancy: the remainder it leaves is below the largest carry step (w_k less the stages
below it, or w_0), < 1.3 taps with the measured errors, and the fine range is 1.36–1.51 taps. The margin is
thin: at tt sample 5 the learned stage 3 carry step reached 127.4 LSBs (1.44 taps) at cycle 752 of k1 while the
weights converged, so df clamps there without a flag. A remainder past 1.5 fine ranges (gain or weights grossly
off) sets cal_error: a gain twice too large, whose error pattern the saturated line keeps inside the window, now
reads unlocked (the old map wrapped dc mod 32 and left the window; tests/test_loop_bench.py).

| address | field | reset |
|---|---|---|
| 1C[7:4] | mu_w: weight step 2^(mu_w−1) of 1/16 LSB, 0 off (was the fine ratio's mu_r) | 0 |
| 38 | stage_weight0[15:0], stage_weight1[31:16] (presets, u12.4 fine LSBs) | 384, 768 |
| 3C | stage_weight2[15:0], stage_weight3[31:16] | 1536, 3072 |
| 40 | stage_weight4[15:0] | 6144 (2^k taps of 24 LSBs) |
| 44, 48, 4C | weights in use (read), packed as 38, 3C, 40 | |

LMS signs: e = +1 when the feedback is early, i.e. the DTC delay was short. With stage k on, the stage is
shorter than w_k claims: w_k down; with it off, the stages taken and the fine code carried the delay, so w_k up
(regressor dc_k − ½). Flipping that sign lost lock on every spur channel in the model (tt sample 1). The code
of this feedback edge is the one registered two edges ago, the pipeline the gain already uses.

r keeps no LMS: with the weights learned only g·r sets D, and a ratio LMS on the remainder's half moved the
k16 gain by up to 14 % in the model (ss_cold, μ_r = 3) without better spurs. Reset keeps mu_w = 0: with the
weights on, the cold starts from a 1.2× gain preset ended 5–9 % off in gain at 1500 cycles (the weights take a
share of the scale), against the cases' 2 %; the spur bench writes mu_w = 4.

Model figures (`make model-spur-tables SPUR_RUN=...`: the spur bench's channels on the DTC tables that the
clean-clone CI run of 4919906 recorded, its spec/spur/*/blocks.npz; 4000 settling cycles, 2^14 recorded,
noiseless; worst dBc over k1, k4, k8, k16, k32 and the tap channel, and the LMS gain error at k16):

| table | 2^k weights, no LMS | 2^k presets, μ_w = 4 | measured presets, μ_w = 4 | measured, no LMS | fine made linear, μ_w = 4 | coarse made linear, μ_w = 4 | fine INL (ps) | linear DTC (μ_w 0 / 4) |
|---|---|---|---|---|---|---|---|---|
| tt | −32.9, +0.17 % | −36.1, +0.18 % | −35.6, +0.44 % | −42.1, +0.40 % | −43.5, −0.17 % | −35.4, +0.33 % | 6.3 | −32.4 / −37.8 |
| ss_cold | −26.3, −0.12 % | −27.2, −0.12 % | −27.1, +0.43 % | −27.5, +0.83 % | −44.5, −0.53 % | −27.1, +0.69 % | 16.4 | −37.8 / −43.2 |
| ff_hot | −41.4, +0.31 % | −43.9, +0.29 % | −42.8, +0.28 % | −36.3, +0.29 % | −44.2, −0.08 % | −42.9, +0.28 % | 2.0 | −35.3 / −46.0 |
| tt sample 1 | −19.6, +2.45 % | −37.4, +0.69 % | −36.6, +0.52 % | −41.9, +0.44 % | −50.4, +0.36 % | −35.7, +0.36 % | 6.2 | −29.9 / −43.8 |
| tt sample 2 | −20.5, +1.29 % | −42.6, +0.91 % | −42.5, +0.34 % | −39.5, +0.49 % | −42.2, +0.32 % | −35.4, +0.44 % | 6.2 | −32.5 / −45.7 |
| tt sample 3 | −27.8, −1.04 % | −33.8, −1.27 % | −34.6, −0.44 % | −32.7, +0.26 % | −41.6, −0.87 % | −34.6, +0.54 % | 6.0 | −33.0 / −49.1 |
| tt sample 4 | −28.1, −3.21 % | −41.2, −2.29 % | −41.6, −0.23 % | −40.1, +0.38 % | −41.4, −1.87 % | −36.8, +0.11 % | 6.3 | −30.7 / −43.9 |
| tt sample 5 | −19.5, +1.86 % | −37.2, +0.09 % | −37.1, +0.12 % | −38.7, +0.21 % | −43.0, −0.53 % | −37.5, +0.58 % | 6.2 | −32.1 / −42.2 |

Presets from 2^k taps or from the table end within 1 dB: the LMS does the work, as it must on a chip with no
bench. What the weights leave is the fine stage's own INL: with the fine section made linear (coarse as
measured, weights learned from 2^k) every table reaches −41.4 dBc or below; with the coarse made linear and the
fine as measured, −27.1 dBc at ss_cold (16.4 ps fine INL) and −34.6 to −37.5 dBc at tt (6.0–6.3 ps). The weights' dither also breaks the limit cycle's lock to the modulator pattern, so the linear DTC's
floor falls 5–16 dB with μ_w = 4. μ_w 2, 3 and 4 were swept; 4 was best or within 2.5 dB on every table.

Open, and why mu_w resets to 0: the weights and g share one scale that only the fine stage sees, and at
few-residue channels the sign-sign pair drifts along it. Tt sample 3 at k8 (model, same tables): g 22 026 → 33 002
(+50 %) and w_3 +455 ps (2^k-proportional with the others) by the end of the bench's 20 384 cycles, the spur still
−55.2 dBc; dz_out from cycle ~30 000 of a 40 000-cycle run, and with 12 000 settling cycles the run leaves the
window (the bench's check fails). At tt sample 1, k8: w_3 −400 ps over 20 000 cycles. At k16 and the tap channel
the remainders do not spread and the scale is not observable at all. Tried in the model and left out: g's
regressor moved to the remainder's half (g random-walked to −9 % at tt k16); the old ratio LMS beside the weights
(k16 gain off by 8–14 % at tt and ss_cold); the weights' update projected off the 2^k direction (sample 3 left the
window at k4 within 4000 cycles); stages 0–3 held to a fixed sum (no drift over 30 000 cycles where run, but −26.3
to −29.7 dBc at ff_hot and samples 1, 2 and 5: the free scale was also fitting the fine stage's own slope). A
bounded scale (the fine LSB learned on its own, with the scale held where the remainders do not spread) is the
next attempt.

## Gain LMS (lms, `lms_hp`)

With the sign-sign gain LMS the loop's own floor (linear DTC) was −30 … −38 dBc: at slow fractions the loop
tracks the residue's ramp, and its integral path's recovery after each wrap flips decisions in step with q ≥ ½,
so g settled 0.9–2.5 % off T_DCO/tap (doc/notes/model.md, spur floor). The gain LMS now correlates the decision
with the residue less its low-pass, which the loop (≈ 2.4 MHz, ~3 cycles) cannot track:

```
q_d    <= acc[19:12]                                   the code this edge's sign judges (was q_half_d)
x       = q_d − q_lp[15:8]                             9-bit signed
q_lp   <= q_lp + (({q_d, 8'b0} − q_lp) >>> lms_hp)      u8.8, every edge
{g, g_frac} += (early ? x : −x) <<< (mu_g − 1)          2^−8 LSB; past 1 or 0xFFFF: clamp, g_frac 0, cal_error
```

| address | field | reset |
|---|---|---|
| 1C[9:8] | lms_hp: 0 sign-sign, g += 2^(mu_g−1)·e·sgn(q − ½) (q_d[7]); n = 1–3 sign-data on q − LP(q), LP of pole 1 − 2^−n | 3 (2 before the leak of the stages in use: design notes) |

Sign: early means the code came short, so g rises where x > 0 (the residue above its recent mean). Pipeline: q_d
is the register q_half_d was, one edge older than the code just registered, as dc_d for the weights. g_frac
clears whenever g loads other than by a sign-data step: a clamp, a sign-sign step, a rescale's quotient. Its step
is at most the sign-sign one (|x| < 256). Cost: 32 flops (q_d, q_lp, g_frac), a 17-bit and a 26-bit adder.

Reset 2: the reset state runs the gain LMS (mu_g = 6), so it is the mode without the bias. n = 1 settled the
cold-start gain at ss_cold only at 99.8 µs and lost lock at k8 on samples 1, 2 and 5 with the weights' LMS
(doc/notes/spur_floor.txt). n = 3 reads −32.8 dBc worst against n = 2's −32.0 (ff_hot −51.6 against −42.2) and
its k16 gain misses 1 % at two tables, not three (trials below), with the cold-start gain 0.5–1.4 µs slower;
without the weights' LMS (the register's reset) the two are within 0.3 dB. A BBPD zero moved by a few ps moves
these noiseless figures by more (1.4–10 dB, doc/notes/model.md), so n = 2, the study's choice, stays. 0 keeps
the old LMS.

Model figures (`make model-spur-tables` on the spur tables of the clean-clone CI run of 4919906,
/tmp/ciroot/main/build/signoff/sulvo/spec/spur, 100 s; the bench's channels, noiseless; worst dBc, k16 gain
error against T_DCO/tap). The bench runs the first column; the second is the table above (sign-sign):

| table | lms_hp 2, 2^k presets, μ_w = 4 | lms_hp 0, same | lms_hp 2, μ_w = 0 | lms_hp 2, measured presets, μ_w = 0 | linear DTC, μ_w 0 / 4 |
|---|---|---|---|---|---|
| tt | −37.7, +0.55 % | −36.1, +0.18 % | −40.6, +0.28 % | −42.0, +0.51 % | −49.9 / −48.8 |
| ss_cold | −36.3, **+2.55 %** | −27.2, −0.12 % | −38.8, +0.36 % | −38.5, +2.92 % | −60.2 / −51.4 |
| ff_hot | −42.2, +0.29 % | −43.9, +0.29 % | −40.3, +0.24 % | −45.5, +0.15 % | −51.7 / −46.3 |
| tt sample 1 | **−32.0**, +0.34 % | −37.4, +0.69 % | −27.4, +0.76 % | −42.3, +0.39 % | −52.9 / −44.5 |
| tt sample 2 | −40.9, +0.72 % | −42.6, +0.91 % | −33.7, +0.47 % | −41.7, +0.49 % | −51.3 / −46.3 |
| tt sample 3 | −38.4, **+10.27 %** | −33.8, −1.27 % | −36.0, −0.70 % | −37.7, +0.18 % | −54.6 / −48.0 |
| tt sample 4 | −38.6, **+1.84 %** | −41.2, −2.29 % | −30.3, −1.24 % | −44.1, +0.26 % | −57.2 / −41.5 |
| tt sample 5 | **−32.9**, −0.44 % | −37.2, +0.09 % | −27.2, −1.38 % | −42.2, +0.33 % | −51.6 / −46.0 |

As the bench runs it every corner meets −35 dBc (ss_cold −27.2 → −36.3) and three samples of five; samples 1 and
5 miss by 3 dB. The k16 gain misses 1 % at ss_cold, where it settles at +2.55 % within 6000 cycles with the
weights still at their presets, and in samples 3 and 4; in sample 3 it is the shared scale: g climbs
+0.6 → +16.8 % over 20 480 cycles (2048-cycle means) while the sign-sign g holds at −1.3 %. With measured presets
and the weights' LMS off every table meets −35 dBc, but ss_cold's gain reads +2.9 %.

With the fine section made linear (the coarse as measured, the column of the table above) lms_hp = 2 reads
−39.1 dBc or below on every table and the k16 gain −1.14 … +0.32 % (ss_cold −53.7 dBc, −0.18 %); with the coarse
made linear, −34.8 dBc and +5.63 % at ss_cold: what it leaves is the fine stage's INL (16.4 ps at ss_cold).

The gain row reads g against T_DCO over the fitted tap; with learned weights that is no longer the delay's scale.
At the run's end at N = 16.25 the codes that g and the weights give miss q·T_DCO (q = ¼, ½, ¾) by at most 2.4–6.9
ps at every table with lms_hp = 2, g +2.69 % at ss_cold and +17.8 % in sample 3 included, against 3.0–26.3 ps
with the sign-sign LMS (26.3 ps at ss_cold, where its g reads +0.47 %; doc/notes/spur_floor.txt, section 4). The
row is judged as it stands. Trials on the same tables
(model, not committed): μ_w 2 or 3 and lms_hp 3 leave samples 1 and 5 at −31.8 … −33.7 dBc and ss_cold's gain at
+2.5 … +2.7 %; α_trk / 2 meets −35 dBc everywhere (−36.6 worst, doc/notes/spur_floor.txt) with ss_cold's gain
+2.7 % and sample 3's +20.9 %.

## Limits of the LMS (model runs)

- The fine-ratio LMS r (removed with the stage weights) was identifiable only where the tap remainders fall on
  both sides of ½. At N = 16.25 the four residues give remainders 0, .15, .3, .45 at 20.5 taps a period: sgn(rem −
  ½) is constant, r random-walks (768 → 269–1484 in 3000 cycles in the model) and took the loop out of lock from a
  0.8 gain preset. So mu_r = 0 (r left at its preset) was the reset value; mu_r > 0 was for fractions whose
  remainders spread.
- g from ±30 %: within 0.9 % after 5000 cycles at mu_g = 6 with lms_hp = 2 (0.3 % with the sign-sign LMS;
  model, 812.5 MHz, τ_dz 350 ps, tests/test_model_cold_start.py's loop). A residue error over
  the window makes the aid act and freezes the LMS (32 cycles after each action): a DTC far too short never
  drives g to its clamp, so the lock time-out (2048 cycles) raises the error instead of cal_error. A recoverable
  preset error whose residue leaves the window (a narrow τ_dz) can also time out once: error then stays set until
  cleared, while the loop relocks.
- Word changes (tests/test_model_hop.py, model, constant relative coarse steps, 75 ps taps, the bang-bang
  gains and λ written with the word): 10.25 → 19.75 and back, 12.25 → 16.75, 12 → 17 settle within 100 ppm in
  7–14 µs, g within 0.7 % of the new period; loss of lock during a change does not send the sequencer to
  acquisition (the aid takes the band). Without the fine bank's carry, 12 → 17 at a 0.6 % step and τ_dz
  250 ps failed: the aid hunted 342/343 with the fine integrator clamped at 0 and the loop never relocked; with
  it every case passes (6–12 µs). λ is in DCO periods, so it is rewritten with the word (λ·T = τ_dz). On the RTL,
  the logic bench's case `frac_hop_ff_hot` runs 10.25 → 19.75 (above).
- Band search at integer N (the plan's order) finds the band for ⌊N⌋·50 MHz; the fraction then moves the
  frequency by frac/N (1.5 % at 16.25, up to 5 % at 10.5) and the aid walks the rest in TRACK (coarse 258 → 256
  at 812.5 MHz in the model run). The fixed delay after a restart (0.5 ns) biases the search's sign toward slow:
  in the model the code came out one below the highest fast code.

## Lean logic (design review B17): cells, clock gating

Synthesis with the flow's own recipe: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk
WORK_HOME=DIR synth` (slang, `-noabc` with the flow's final abc, Kogge-Stone adders), per module with
`SYNTH_HIERARCHICAL=1` added (every module kept), the top's count flat as the flow runs it. Cells from
`synth_stat.txt`, clock gates included (one cell each); flops are dfxtp, edfxtp, dfrtp and dfstp.

| module | before (bf9058d) | after | what changed |
|---|---|---|---|
| dtc_map + dtc_search | 8 758 | 1 440 + 1 551 | two-level search; the 32 registered code sums gone (the weights held a second edge instead); the residue's product 15 × 18 bits |
| lms | 6 709 | 4 409 | the rescale's 16 × 25 multiplier and 43-bit divider replaced by the gain's own two adders over its 18 steps (the LMS is frozen then); one adder each way for both gain LMS; the weights' steps as increments above the step bit; clamps against 1 as zero tests; the rescale's, the freeze's, the hop's and the gear's registers clock-gated |
| regs | 1 901 | 867 | the bank clock-gated a word at a time and reset asynchronously (no hold or reset gate per flop); the read word gated |
| bb_filter | 1 427 | 1 290 | the level as integ ± (α + P) clamped once, beside the integral's own step (a ripple adder); the residue added to the low byte alone; carry tests as bit tests |
| dsm | 827 | 827 | |
| fa_filter, lock_detect, band_search, sequencer, sulvo_logic, reset_sync, top | 835 | 878 | coarse, the lock window's history, the band search and the fraction word clock-gated |
| clock gates (22) | | 22 | |
| **sum of modules** | 20 457 | 11 284 | |
| **top, flat (the flow's count)** | 19 196 (1 558 flops) | 10 497 (1 032 flops, 22 gates) | |

The review's 17 671 was the RTL of 5ca43aa; the shipped state added the fine code's delta-sigma, the leak and the
gain's gear since. The target of 8 000 is not met: what is left is mostly adders (about 930 half-adder and 600
full-adder cells, the Kogge-Stone prefix cells around them, some six cells a bit) and 480 buffers of the flow's
abc; ripple adders (one cell a bit) fit only single adders of up to about 14 bits (1 ns a bit at ss_100C_1v60).

OpenSTA on the synthesis netlist (ideal clock, no wires, the flow's SDC with its 5 % derate): ss_100C_1v60 worst
setup +1.01 ns (the gain's LMS step), the rescale +1.60 ns, hold +0.07 ns; ff_n40C_1v95 +3.57 / +0.03 ns; the
clock gates' enable checks +3.45 ns setup, +0.44 ns hold at ss. Not placed: the flow's figures decide. Power by
the flow's own assumption (every net 10 % a cycle, tt, no clock tree or wires) on the same netlists: 5.17 mW
before, 3.44 mW after; the routed figure with the tracking activity is the flow's.

Clock gates (rtl/clock_gate.sv behavioural; flow/clock_gate.v, the kit's sky130_fd_sc_hd__dlclkp_1, takes its
place in the flow's file list): the 13 configuration words and the read word (regs), the rescale's registers,
the freeze count, the hop's registers and the gear count (lms), the lock window's history (lock_detect), the band
search, coarse (fa_filter), the fraction word (sulvo_logic). Each gate's enable holds wherever the register's
next value could differ (so no behaviour changes) and in reset. Left on the free clock: the ratio and the word in
use (gated, a bench whose clock starts high at time zero read the map a cycle late), and what moves every cycle in
tracking (the weights, the gain, the map's stages, the modulator, the filter).

Equivalence (what was proven, over which inputs):

- `dtc_search` against the 32-way search it replaced (tests/rtl/dtc_search_reference.sv, the old code verbatim):
  Yosys `miter -equiv -flatten` and `sat -verify -prove-asserts`, all 2^96 inputs (the 16-bit delay and five
  16-bit weights): dc, df and over equal, 12 s. A mutant (one decision's index) fails the proof.
- `bb_filter` against its form at bf9058d: `equiv_make`, `equiv_simple -seq 2`, `equiv_status -assert`: every
  output and every register's next state (228 points) equal for all inputs and states. A mutant fails.
- The rescale: not proven (a bounded check over 24 steps from reset with a free clock found only traces the clock
  never runs like that; a multiplier against a serial one is hard for SAT). tb_lms runs 300 random words and gains
  from reset against g·N_old / N_new and its clamps, the old and the new RTL alike, and the model (unchanged)
  matches the RTL in tests/test_model_rtl.py.
- The narrowed product is a change of the arithmetic, not an equivalence: model and RTL changed together
  (model/logic_blocks.py `gain_lsbs`, `map_delay`; the d_cosim wrapper's reset-time code too);
  tests/test_model_rtl.py (Verilator, 60 000 random cycles and the watchdog run) and tb_dtc_map hold it bit-true.

What the model changed: the map's delay only (`D` above). At the presets (g 23 674, r 2 210) `D` differs from
the exact product on 13 % of residues by one u12.4 step (1/16 LSB), so df moves by one LSB on a few of them.

Logic bench (`PYTHONPATH=. python3 -m sulvo.benches.logic`, 9 cases): before failures 0, hop_settle_worst_us
19.02, frac_hop_settle_us 25.34 (frac_hop gain error −0.122 %, stage weights' code error 6.88 ps); after failures
0, 19.02, 25.34 (gain error +0.125 %, code error 7.66 ps: the narrowed product). A rescale over 25 cycles (tried
first) moved hop_ss_cold to 28.02 µs and frac_hop to 30.14 µs, past its 30 µs: design notes.

## Logic power in tracking, second attempt (row `logic_power`)

How measured (development runs in build/pw/, not the flow bench): the stock flow to the clock tree (`make -f
$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=DIR cts`, 3 threads); the flow bench's activity run
(sulvo/benches/flow_activity.py: a cold start at 812.5 MHz closed around the model's blocks at tt, 2 048 cycles,
every register at its reset value, locked from cycle 613 through the 512-cycle window in every run below) on each
run's own synthesis netlist; OpenSTA on the clock tree's database at tt_025C_1v80 with `estimate_parasitics
-placement` (placement-estimated wires, not routed), `read_vcd`, `report_power` and `report_power -instances`
grouped by register name and cell type. Slack: OpenSTA on the synthesis netlist (ideal clock, no wires) and on the
clock tree's database (propagated clock, placement wires, after the flow's repair), both with the flow's SDC and its
5 % derate. Cells: the flow's synth_stat, flat. For scale: the flow's seventh run, routed, gave 4.71 mW on the logic of
79fdb11 (10 703 cells, a step before the first row; the flow note's "Seventh run").

| step | cells | flops | total | sequential | combinational | clock | slack ss, synthesis / clock tree (hold) |
|---|---|---|---|---|---|---|---|
| lean logic (4a67b7e) | 10 497 | 1 032 | 4.866 mW | 1.409 | 1.704 | 1.753 | +1.012 / +0.044 (+0.156) ns |
| the map's copies of the weights gone (d620f2e) | 10 377 | 872 | 4.204 | 1.038 | 1.767 | 1.399 | +0.255 / +0.034 (+0.172) |
| clock gates on registers idle in tracking (2d8024d) | 10 343 | 872 | 3.898 | 0.893 | 1.761 | 1.244 | +1.835 / +0.068 (+0.312) |
| trial: Han-Carlson adders, high-pass registered | 9 308 | 881 | 3.909 | 0.920 | 1.681 | 1.309 | −0.248 / −0.037 |
| trial: Kogge-Stone, high-pass registered, the clock tree's options below | 10 435 | 881 | 3.780 | 0.930 | 1.779 | 1.072 | +0.717 / −0.005 |
| Han-Carlson, the gain's shifter without its adder (358bb4f) | 9 375 | 881 | 3.791 | 0.920 | 1.672 | 1.200 | +1.277 / +0.001 (+0.200) |
| and the clock tree without dummy loads or delay buffers (flow configuration) | 9 375 | 881 | 3.604 | 0.921 | 1.666 | 1.017 | +1.277 / +0.044 (+0.182) |

By kind, first and last row (report_power -instances): clock tree buffers 1.724 → 0.983 mW (272 → 154 buffers),
flops 1.409 → 0.921 mW, synthesis cells 1.611 → 1.493 mW, buffers of the placement's and clock tree's repair
0.093 → 0.173 mW, clock gates 0.028 → 0.034 mW (22 → 26). Registers clocked every cycle: 377 (after the first
step) → 301 + 9. With every net at 10 % toggles a cycle (the flow bench's second figure) on the same databases:
6.90 → 5.79 mW.

By module (hierarchical synthesis, `SYNTH_HIERARCHICAL=1`, the activity run on that netlist, OpenSTA on the
netlist: no wires and no clock tree, so the sums are 2.733 → 2.130 mW), flops / the rest:

| module | first row | last row |
|---|---|---|
| dtc_map (with dtc_search) | 0.483 / 0.653 mW | 0.125 / 0.590 |
| lms | 0.478 / 0.554 | 0.462 / 0.500 |
| bb_filter | 0.108 / 0.160 | 0.091 / 0.132 |
| dsm | 0.056 / 0.043 | 0.056 / 0.032 |
| sulvo_logic's own registers | 0.062 / 0.004 | 0.062 / 0.004 |
| lock_detect | 0.045 / 0 | 0.008 / 0 |
| sequencer, fa_filter, reset_sync, regs, band_search | 0.048 / 0.010 | 0.024 / 0.008 |
| clock gates | 0.029 | 0.034 |

Flop groups left, last row (mW, bits): the stage weights 0.247 (80: each steps every update in tracking), the gain
0.067 (16), the map's gain × ratio 0.065 (18: the gain moves on most cycles, 346 of 512 for its busiest bit), the
residue 0.053 (20), the map's delay 0.051 (16), the high-pass 0.051 (16). Each register on the free clock costs
some 5 µW (its clock pin and its share of the tree).

What changed:

- The map searched against two registered copies of the weights (weights_held, weights_search, 160 flops on the free
  clock, both moving every cycle with the weights): the search now reads the LMS's weights in use before the code's
  own edge, two edges newer. The model's map changed with it (model/loop.py: no weights among the map's
  stages); tb_dtc_map checks the new latency. Timing: the weights' registers drive the search directly; the worst
  path stays in the gain LMS.
- Clock gates, each enabled wherever the register's next value can differ and in reset (bit-true; the model is
  unchanged): the lock detector's quiet and wait counts (saturated or at rest while locked), the bang-bang filter's
  quiet count and gear flag (saturated in tracking), the sequencer's state and block count (held in tracking until
  it leaves), the aid's hold-off and flag (on coarse's gate, widened), the word in use (loads in reset and at the
  rescale's end). The ratio stays on the free clock: gated, a bench whose clock starts high at time zero (the
  logic bench) reads unknown codes after its four reset edges, as before.
- The gain LMS's high-passed residue hp is a register formed from the residue and the low-pass's next value (9
  flops), and its step is shifted by mu_g then halved where the gear is off, with no adder ahead of the shifter
  (mu_g = 0 leaves the gain unused, so its step may differ there). Both bit-true; they shorten the gain's one-cycle
  path by about 3 ns at ss, which lets the flow's Han-Carlson adders close.
- Flow configuration (two settings): Han-Carlson carry lookahead for the stock Kogge-Stone (1 060 cells fewer;
  Brent-Kung, 9 322 cells, missed ss by 1.24 ns on the gain's path even so); the clock tree without dummy loads at
  its leaves and without delay buffers balancing the gated clocks' latency (154 buffers for 238; hold repair put in
  124 buffers either way).

Not kept: two more gates, on the LMS's stages in use (10 flops: they fill within a few cycles of the window's wrap)
and the settle count (2), bit-true and the logic bench unchanged, came out at 3.715 mW, 9 485 cells (+110), 170
clock buffers and 149 hold buffers against 154 and 124: the clock tree's two new branches and the placement's
spread cost more than the 12 registers' clock pins save. Operand isolation of the weights' leak sums (the weights move a few low bits each cycle, so zeroing them
off the leak's cycle and loading them on it toggles about as many bits); gating the map's gain × ratio (it moves on
most cycles). Not done: the routed flow on this RTL (the flow bench decides the row); a slower weights' LMS (every
other cycle) would halve most of what is left in the weights but changes the model and its spur figures.

Logic bench (`PYTHONPATH=. python3 -m sulvo.benches.logic`, 9 cases) before: failures 0, hop_settle_worst_us 19.02,
frac_hop_settle_us 25.34 (gain error +0.125 %, code error 7.66 ps); after (each of the three RTL commits): failures
0, 19.02, 25.42 (gain error +0.136 %, rescale error −0.0024 %, stage_weights_tt's code error 32.0 → 9.28 ps). The
move comes from the weights two edges newer in the search; the gates and the gain's path change no figure.

## Lean logic, attempt 3: where the cells and the power go, the weights' high bits gated

Cells by module (synthesis with the flow's recipe, `SYNTH_HIERARCHICAL=1`, the RTL of 78ca758; 9 375 flat):
lms 4 006, dtc_search 1 255, dtc_map 1 254, bb_filter 1 061, regs 840, dsm 627, lock_detect 219, fa_filter 196,
sulvo_logic 177, band_search 174, sequencer 63, 27 clock gates. Worst setup paths at ss_100C_1v60 on the flat
synthesis netlist (OpenSTA, ideal clock, the flow's SDC): the map's search +1.28 ns (weights → the sum of stages 3
and 4 → the high level's take → the low level → df), the weights' enables +1.42 ns (dz_sign → the aid's step →
update), the gain +1.66 ns; the bang-bang filter's fine +4.39 ns, dsm +3.9 ns, the map's products +6.0 / +6.5 ns.

Power by instance group on the routed layout of the CI run of e848b44 (OpenSTA at tt on its SPEF and VCD, 3.686 mW):
the clock tree 0.926 mW in 152 buffers, every one clkbuf_16; the stage weights' flops 0.245; the repair's buffers
0.113 and its slew buffers 0.085 (on the eleventh run's layout the costliest of them sit on the weights' step bit,
bit 1 of each, which moves at every update and fans out to the search, the leak's sum and the steps); gain 0.069, gain × ratio 0.066, residue 0.053, the rest of
the flops 2–50 µW a group; the combinational cells 1.52 mW.

Weighed and not kept (synthesis, cells of the flat netlist or of the module):

| lever | figure | why not |
|---|---|---|
| the leak's sum of the stages in use (10 operands, 20 bits) | 380 cells of the LMS | it runs once in 8 updates, but the weights move between: a running sum needs the clamps' jumps, and the references' part (fixed between window wraps) as a register and a serial adder saves about 50 cells (estimate, not built) |
| the residue added after the filter's four-way select (one 8-bit adder and increment for four) | bb_filter 1 061 → 916 | fine −1.23 ns at ss: early selects at 12 ns + its buffers |
| a third level in the search (stages 2–1, then 0: 5 adders where 11 are) | about 450 cells (estimate) | the search is the critical path (+1.28 ns) and a level is a subtraction and a mux more; the carry-save form was tried before (80 cells, its proof did not end) |
| the multipliers' low product bits (only their carry) on a ripple chain | about 120 cells (estimate) | 17 bits at ~0.5 ns a bit take 8.5 ns of the product's 6 ns slack |
| abc's area script (`ABC_AREA`) | 11 268 cells | 1 910 inverters |
| the word's range test as bit tests | regs 840 → 890 | abc's spread on a change is ±50 cells; compares with constants fold already |
| reset-free flops | — | those examined (the LMS's q_d, hp, dc_d; p_wait, residue_wait) are read after a reset of 2–4 cycles (tests/test_model_rtl.py), so their reset values reach the outputs; the bank's asynchronous resets are one cell each either way (not built) |

Tried, bit-true, not kept in the shipped RTL (commit de84fd4): the weights' bits from 5 up (11 a weight, 55 flops)
on five clock gates (`WEIGHT_LOW` in lms.sv). The next weight is the weight, its step up or down at bit s = mu_w − 1
(the leak's and the pin's steps too), 0xFFFF or 1: the bits from 5 up change only by a carry through bits s..4 (all
set), a borrow (all clear), or a step at s ≥ 5; the clamps load 0xFFFF where bits s..15 are all set and 1 where they
are all clear or the weight is 2^s, so those bits do not change there either. Each gate's enable is that test on the
weight's own bits 4..0 and mu_w, from registers only (no late detector input), and reset. The registers take the
same values on every edge (the model unchanged). At mu_w = 2 (the reset's) a random walk of bit 1 reaches bits 4..1
all set or all clear about one update in eight. Cells +39 at synthesis (9 414 flat); slack at ss +0.94 ns (the
weights' low enables), against +1.28. At the clock tree's stage (OpenSTA at tt, placement parasitics, each run's own
netlist and VCD): 3.125 → 2.953 mW (sequential 0.929 → 0.816, combinational 1.673 → 1.631, clock 0.524 → 0.505);
routed, with the core at 38 % (the flow stopped in global route at 40 % on it), 3.022 mW, 9 618 cells and 65.5
CPU-min for the flow bench against 3.183 mW, 9 506 cells and 45.8 CPU-min without it (flow note, attempt 3): it does
not reach 3 mW and costs the flow's CPU target, so the shipped RTL stays as it was. With it: tests/test_rtl.py and
tests/test_model_rtl.py 35 passed (the model against the RTL under Verilator, every output on every cycle),
`make test` 474 passed and 3 listed misses, the logic bench 0 failures of 9 cases, hop_settle_worst_us 19.02,
frac_hop_settle_us 25.42.

The shipped RTL is 78ca758's, unchanged; on it with this flow configuration: `make test` 474 passed and 3 listed
misses, the logic bench (`make logic`, build/sim/logic) failures 0 of 9 cases, hop_settle_worst_us 19.02,
frac_hop_settle_us 25.42.

## Not done

The flow and its timing closure (the map now adds a 48-bit product and five 16-bit compare-subtracts in series
on the dz_out → dc/df path: not timed); a bound on the weights' and gain's shared scale at few-residue fractions.
