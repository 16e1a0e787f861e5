# Loop logic (rtl/, cosim/, mk/cosim.mk)

Synthesisable SystemVerilog, one module a file, synchronous active-low `rst_n`, clock `clk` = the inverted
50 MHz reference (the logic acts on the reference's falling edge).

| module | job |
|---|---|
| `sulvo_logic` | top; one `dtc_map` per candidate aid jump, dc/df registered beside p |
| `sequencer` | state register RESET/SEARCH/ACQUIRE/TRACK; reset enters TRACK with the presets (band search and LMS come later) |
| `dsm` | first-order ΔΣ: modulus p, residue acc, formed for aid jumps −λ, 0, +λ |
| `dtc_map` | combinational: residue → DTC code dc/df |
| `bb_filter` | bang-bang PI on fine, two-step gain gear (four candidate steps) |
| `fa_filter` | frequency aid: coarse ±1 and a ±λ phase jump, then a two-cycle hold-off |
| `lock_detect` | locked, lol |

## Pipeline

```
ref edge k ──► early, dz_out, dz_sign ──► logic edge j (ref fall, +10 ns): codes, p, dc/df registered
                                              ├─ coarse, fine ──► DCO at once
                                              ├─ p ───► MMD loads on its next output edge   ┐ both act on
                                              └─ dc/df ► DTC loads on the next ckfb fall    ┘ feedback edge k+2
```

## Arithmetic (bit-true; model/loop.py follows it)

| block | rule |
|---|---|
| dsm | `sum = acc + fcw[19:0] + jump` (jump signed, aid ±λ plus the written step); `carry = floor(sum / 2^20)` (−2..3); `acc <= sum mod 2^20`; `p = clamp(fcw[24:20] + carry, 8, 31)`. Reset: acc = preset_acc, p = max(fcw_int, 8). |
| dtc_map | `taps = acc * gain_taps` (u5.31); `dc = taps >> 31`; `df = min(127, ((taps mod 2^31) * fine_per_tap + 2^35) >> 36)`. Uses the acc of this edge, so p and dc/df belong to the same step. |
| bb_filter | e = early ? +1 : −1; `integ = clamp(integ + α·e, 0, 0xFFFF)` (u8.8); `fine = clamp(((integ + 128) >> 8) + β·e, 0, 255)`. Gains: tracking when the registered gear flag is set and dz_out is 0 this cycle. The flag sets after `gear_cycles` consecutive cycles without dz_out (count saturates at 255) and clears on any dz_out. Holds while the sequencer is outside ACQUIRE/TRACK. |
| fa_filter | acts when `fa_enable & dz_out & holdoff == 0` and coarse can move that way (not up at 511, not down at 0): coarse ±1 (dz_sign = 1: +1), jump ±λ the same cycle; then holdoff = HOLDOFF (2; the counter is as wide as the parameter needs: the jump reaches the feedback two edges later). `fa_active` = acted, registered with coarse. |
| lock_detect | quiet = no dz_out and no aid action. `locked` sets on the 64th consecutive quiet cycle. Loss: while locked, the 8th dz_out within any 32 consecutive cycles (a 31-cycle history and its count), or `cal_error` at any time (no lock while it stands). `lol` sets on loss and holds until the next lock or reset; `error` (the user's flag) sets on loss and holds until reset or `clear_error`. |

## d_cosim wrapper (cosim/sulvo_cosim.sv)

| port | bits (MSB first) |
|---|---|
| `din[4:0]` | dz_sign, dz_out, early, rst_n, cklogic (inverted reference; the logic clocks on its rise) |
| `dcoarse[8:0]` | coarse |
| `dout[27:0]` | fa_active, lol, locked, df[6:0], dc[4:0], p[4:0], fine[7:0] |

vlnggen's shim hands each port to d_cosim MSB first, in its own port order (din; dcoarse, then dout):
mk/cosim.mk stops if that order changes. While rst_n is low the outputs show the presets (p = max(fcw_int, 8),
dc/df mapped from preset_acc), before any clock edge; hold rst_n low over at least two logic edges so the
registers hold the presets too.

`preset.hex`, read from the simulator's working folder, one hex word a line, each within its field width:
fcw, preset_coarse, preset_fine, preset_acc, gain_taps, fine_per_tap, alpha_acq, beta_acq, alpha_trk,
beta_trk, gear_cycles, lambda, fa_enable, kick_cycle, kick_value (21-bit two's complement). kick_value is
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

`python3 -m pytest -q tests/test_rtl.py tests/test_model_rtl.py tests/test_reset_bench.py tests/test_gain_sweep.py`.
tests/test_model_rtl.py runs `model/loop.py`'s `Logic` against sulvo_logic under Verilator (tests/rtl/tb_compare.sv)
on 8 fixed-seed random settings sets of 5000 cycles each (40 000 cycles), comparing every output on every cycle:
detector bursts that lock and lose lock, written phase steps every ~50 cycles, resets, presets at both coarse
rails. test_rtl.py (≈ 40 s from a clean build) runs seven Icarus benches (tests/rtl/tb_*.sv:
dsm, dtc_map, bb_filter, fa_filter, lock_detect, reset, logic), tb_logic again under Verilator, Verilator lint,
the d_cosim smoke deck against a Python rendering of the rules above and against `model/loop.py`'s `Logic`,
and the missing-preset abort. tb_reset checks the preset values and counts the output bits it examines ($bits).

## Reset test (bench `reset`, rows `logic_reset`, `logic_reset_checked`)

`sulvo/benches/reset.py` reads the port list of `sulvo_logic`'s header (an unparsed port line is an error),
writes an Icarus bench that drives every input to a known value (fixed-seed random), holds `rst_n` low over two
clock edges and runs 400 cycles after release; `unknown_outputs` counts output bits that were x or z after reset
or on any cycle after it, `outputs_checked` is the sum of the outputs' `$bits`. It stops with an error when
Icarus is missing, the build fails, the result line can't be read, or no output was unknown before the first
edge (a bench that can't see an unknown). `signoff sim signoff/sulvo.toml reset`: 0 unknown of 38 bits,
400 cycles (RTL, Icarus 13.0). Tests: tests/test_reset_bench.py.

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
Neither is built.

## Model sweep of the aid and bang-bang settings (`make model-sweep`)

model/gain_sweep.py runs the sampled model (model/loop.py, bit-true to the RTL) at 812.5 MHz with the loop bench's
setting rules (β·N·K_T = 20 ps, α = β/16, tracking gains a quarter, presets at the target codes, a linear DCO
whose coarse step is half the fine range as designed, K_T scaled from that) over coarse steps 0.2, 0.4, 0.6, 0.8,
1 % of f, τ_dz 250, 350, 450, 600 ps, K_T ×0.6, 0.8, 1, 1.3, 1.6 and start errors −3, −2.5, −2, −1.5, −1, +1,
+1.5, +2, +2.5 τ_dz: 900 cases for each aid jump. A case passes when `locked` is set by cycle 125 and never
drops after. Run of the committed sweep (model):

| aid jump λ1·T | passed | lock cycle | settled (last exit from the window) | aid actions |
|---|---|---|---|---|
| τ_dz (loop bench) | 894 of 900 | 63–111 | 0–93 | ≤ 42 |
| τ_dz/2 (plan) | 872 of 900 | 63–116 | 0–124 | ≤ 42 |
| 1.25, 1.5, 2 τ_dz (`--jump`) | 897 of 900 each | 63–117 | 0–54 | ≤ 42 |

The six failures at λ1·T = τ_dz are all at coarse step 1 %, τ_dz 250 ps: start +2.5 τ at every K_T up to ×1
(the aid hunts ±1 code, 12-cycle period, still at cycle 240) and −3 τ at K_T ×0.6–1 (settled at cycle 62–93, lock
after 125). A finer scan at step 0.8–1 % and τ_dz 250–320 ps passes every case where step·T_R ≤ ⅔·τ_dz.
`make model-sweep` exits 1 while a case at λ1·T = τ_dz fails, as it does now.

## Failures met

| symptom | cause | fix |
|---|---|---|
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

## Rules for the parts not built yet

- **lms, at a frequency-word change.** The gain g is the DCO period in DTC taps, so a new word leaves it wrong
  by N_old/N_new: from N = 10.25 to 19.75 at ff_hot (τ_dz 250 ps) the residue errors at q = 0, ¼, ½, ¾ are 0,
  235, 469 and 704 ps, a spread no ±250 ps window holds. If the LMS then freezes on every cycle outside the
  window (and 32 after), g never moves and the aid keeps stepping the coarse bank. So: at each word write, g
  (and the fine-per-tap ratio's use) is rescaled by N_old/N_new (a sequential divide, ~20 cycles, ahead of the
  word taking effect); and once the frequency has settled (aid idle for its hold-off, or the coarse code
  unchanged for 64 cycles) the LMS runs outside the window too, with the aid held, until the error is back
  inside. The logic bench's hop case must include fractional channels on both sides (e.g. N 10.25 → 19.75),
  not only integers, whose residue is constant.

## Not done

Band search, LMS, the regs block, loss-of-lock from `cal_error`; the flow and its timing closure (above).
