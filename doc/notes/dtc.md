# DTC: design notes

## Structure
```
ckdiv_rt ─inv─ s0 ─┬─[1 pair]──e0─┐        ... s4 ─┬─[16 pairs]─e4─┐
                   └──────────────┴TG mux─inv─ s1   └───────────────┴TG mux─inv─ s5 ─pre─ fa driver
                      stage 0 (dc0)                    stage 4 (dc4)          │
   fa (idle low, timed rise): 7 bits of MIM + nfet_lvt to vss, 2^b units      ▼
   fb (idle high, timed fall): 7 bits of MIM + pfet to vdd, 2^b units    fa ─ fb driver ─ fb ─ inv ─ ckfb
   e4 ─ inv ─ pulse (NOR with a 3-inverter delay) ─ lat/lat_b ─ 12 latches: entry inv, TG, inv, weak keeper
```
- Coarse: 31 inverter pairs as binary stages (1, 2, 4, 8, 16 pairs), each bypassed or taken by a TG 2:1 mux.
  A 32:1 tree (124 MOSFETs in TGs, or a decoder for a NAND mux) did not fit the ~250 budget; five 2:1 muxes
  cost 30. Every line node carries the fine unit's MIM, 1.04 µm square against the unit's 1 µm to set the
  tap (R10). Both nodes of a pair are loaded alike, so a pair delays either edge by the same amount and
  the inverting muxes may alternate the edge.
- Chain-end trims: a chain end drives a TG instead of a next inverter; its MIM is enlarged (1.07–1.26 µm)
  so each stage adds 2^k taps and not 2^k taps plus a stage constant (see the problems below).
- Fine: a scaled pair. One LSB is one unit on fa and one on fb, so the fine delay, like a tap, is one
  nfet-driven fall plus one pfet-driven rise. Fine range in taps: 1.36–1.51 over the corners. With the
  whole bank on one node, its delay spread 2.6–3.1× over the corners against the tap's 2.3×.
- Off-switch drains: fa's nfet drains rest at vss and swing up only; fb's pfet drains rest at vdd and swing
  down only. Neither can forward-bias, and no bias resistor is used: a resistor would hold the drain's mean,
  not its rest level, and at 25–50 % duty put the rest level past the rail (R6).
- Register: one pulsed latch a bit, opened for ~1 ns (1.1 ns at ss_cold) when e4, the end of the longest
  path, returns idle, so no node of the line is mid-edge when a select or switch moves (R11). Edge-equivalent
  to a flop on that edge. dc latches hold x with a weak keeper; df latches hold x dynamically (rewritten
  every reference cycle) and drive the pfet switches from a second inverter.

## Timing of the code update
Latch opens at ckdiv_rt's fall + (dc mod 16)·tap + 16·tap·(1 − dc4) + ~0.4 ns, relative to ckref
≈ H + 16·tap·(1 − dc4) − 0.3 ns (H = ckdiv high time). Worst case, ss_cold at 500 MHz (H = 6 ns):
≈ 8.7 ns after ckref (tap 187 ps), so ~1.3 ns before the logic's code change at ~10 ns; the pipeline is that of a
register on ckfb's fall (the new code reaches the next-but-one feedback edge).

## MOSFET count
| part | MOSFETs |
|---|---|
| input inverter, 31 pairs | 126 |
| 5 muxes (TG pair + inverter) | 30 |
| fine pre-driver, drivers, output | 8 |
| fine switches (m-copies) | 14 |
| latch pulse | 14 |
| 12 latches | 96 |
| total | 288 |

## Bench
`sulvo/benches/dtc.py`: ckdiv_rt from a 50 MHz PULSE (10 ns high, 50 ps edges) through an inverter; codes from
PWL sources through inverters, changed 5 ns after each ckdiv_rt rise (the latch is shut then); ckfb loaded
with one bbpd and one dzd. 24 codes in one 500 ns transient. Figures from a least-squares fit
delay = t0 + dc·tap + df·lsb over all codes; `inl_pct` is the worst residual over the measured span
(lowest to highest delay). Step control: trtol = 0.2 with 400 ps maximum step; against a 5 ps fixed-step
run the delays agreed within 0.3–4.5 ps, mostly as a gain, at ~4× less time. Run time at tt: 7.6 min
with the machine's load near 10, 5.3 min at lower load.

## Results (bench `dtc`, same netlist at each corner)
| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| range_ns | 3.663 | 6.094 | 2.434 | ≥ 2.4 at ff_hot (row ≥ 2.0) |
| tap_ps | 112.9 | 187.4 | 75.25 | |
| fine_lsb_ps | 1.266 | 2.209 | 0.803 | ≤ 2 |
| fine_range_taps | 1.433 | 1.514 | 1.364 | ≥ 1.3 |
| inl_ps | 6.08 | 22.0 | 2.83 | |
| inl_pct | 0.166 | 0.362 | 0.116 | ≤ 0.3 |
| t0_ns | 0.815 | 1.203 | 0.610 | |
| power_mw | 0.140 | 0.142 | 0.165 | < 1 |

Not met at ss_cold: LSB 2.21 ps and INL 0.36 %. The tap is 2.5× slower there than at ff_hot, so a tap
long enough for 2.4 ns at ff_hot and a fine range ≥ 1.3 taps at ff_hot leave ~2.2 ps an LSB at ss_cold.
The INL there is half coarse (chain-end trims set at tt leave each lower stage 4–10 ps long) and half
fine bow (−13 to +5 ps: the fine delay grows faster than linearly with load). Next steps: a dummy
inverter gate at each chain end in place of the MIM trim (+8 MOSFETs), so the ends load like inner taps
at every corner; a fixed load on fa/fb to straighten the fine curve.

## Problems met
| symptom | cause | fix |
|---|---|---|
| bench delays 12 % long at 100 ps maximum step | edges inside the line taken in one or two steps | trtol = 0.2 (LTE sets the edge steps), 400 ps maximum step for idle |
| 46-code bench ran 11 min at tt | every code costs one 20 ns period at ~20 ms a time point (288 + 80 load MOSFETs) | 24 codes: every coarse carry from all-ones, the fine carries at 32/63/64, mixed codes |
| coarse INL ±17 ps, sawtooth on dc[2:0] | each stage added 2^k taps − 6.5 ps: a chain end lacks the next inverter's gate load | chain-end MIM enlarged, tuned at tt: 1.2 µm (1.26 in stage 2; 1.07 in stage 4, whose end also drives the pulse inverter) |
| fine range 1.8 taps, LSB 1.5 ps at tt | fine drivers too weak | fa pfet 27.5 µm, fb nfet 9.6 µm |
| ss_cold: df6 1 → 0 not taken, later codes off by 64 LSBs, INL 168 ps | x of df6 carried 64 pfet switch gates (~45 fF): the TG charged it to 0.8 V in the 1.1 ns pulse against the keeper, which then won | df switches driven from q and an inverter of q; df x left dynamic, no keeper |
| ff_hot range 2.34 ns (< 2.4) with tap 72.6 ps | taps 2.4× faster at ff_hot than at ss_cold | line pfet 0.78 µm (gave only +0.4 % at ff_hot), line MIM 1.04 µm |
| pfet_01v8_lvt switch: "could not find a valid modelname" | that model starts at l = 0.35 µm | fb switches are pfet_01v8 at l = 0.15 |
