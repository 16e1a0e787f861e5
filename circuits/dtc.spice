* dtc: ckfb = ckdiv_rt delayed by t0 + dc*tap + df*lsb; binary-stepped line of 31 inverter-pair taps and a
* two-node switched-MIM fine stage; dc/df latched by a pulse when fb, the end of the whole path, returns
* idle, with stages 3 and 4 held idle while bypassed, so no node is mid-edge when a code moves (R11).
* The line's cells and the code-latch bit are subcircuits named as the layout's cells, with the same ports.
* Line MIMs list vss first: it is the top plate (met4), the node is the met3 bottom plate in the layout.

* line inverter, also the input stage and the mux inverters of stages 0-3: 2x the min pair (two fingers) for
* the node's ~1.8 fF of wiring; with the MIMs it sets the tap (31 taps >= 2.4 ns at ff_hot)
.subckt dtc_line_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* stage 4's mux inverter: drives the pre-driver
.subckt dtc_line_inv_out a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* mux switch: s to m while n is high and p low
.subckt dtc_line_tg s n p m vdd vss
xn s n m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp s p m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* stage 3's first inverter, a NAND with en (dc3_q): held at its idle high while bypassed
.subckt dtc_line_nand in en y vdd vss
xp_a y in vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ the tallest pfet the row holds
xp_g y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static hold only: minimum
xn_a y in n_g vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ in series with a static 1.68: 0.67 of the line pull-down, as much as the row holds
xn_g n_g en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static: wide at no load on the stage input
.ends

* stage 4's first inverter, a NOR with en (dc4_xb): held at its idle low while bypassed
.subckt dtc_line_nor in en y vdd vss
xp_g p_g en vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18  $ static, so wide at no load on the stage input
xp_a y in p_g vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ in series with 6.3: pulls up like the line pfet
xn_a y in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ line pull-down
xn_g y en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static hold only: minimum
.ends

* tap: in -> a -> out through two inverters; a's MIM here, out's with the next node (trimmed at a chain end),
* so both nodes are loaded alike and the pair delay is the same for either edge
.subckt dtc_line_tap in out vdd vss
x1 in a vdd vss dtc_line_inv
x2 a out vdd vss dtc_line_inv
xc_a vss a sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04  $ the fine unit's MIM (4 % larger, sets the tap) on every line node: taps track the fine LSB (R10)
.ends

* stage 3's first tap: the NAND's en holds it idle while the stage is bypassed
.subckt dtc_line_tap_nand in en out vdd vss
x1 in en a vdd vss dtc_line_nand
x2 a out vdd vss dtc_line_inv
xc_a vss a sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
.ends

* stage 4's first tap: the NOR's en holds it idle while the stage is bypassed
.subckt dtc_line_tap_nor in en out vdd vss
x1 in en a vdd vss dtc_line_nor
x2 a out vdd vss dtc_line_inv
xc_a vss a sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
.ends

* Code latch bit: entry inverter, TG open during lat, x = not d, q = d, xb = not d driven from q. x feeds
* only q, so every bit is taken at the same instant, and is held from xb through ~100 kohm of poly-R: the loop
* x-q-xb regenerates a half-written x, and the TG overrides the resistor 20:1. A dc bit's xb drives the mux
* TGs' other gates.
.subckt dtc_latch_bit_dc d lat lat_b q xb vdd vss
xp_in i d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ entry driver; also writes x through the TG
xn_in i d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_tg i lat x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_tg i lat_b x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_q q x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_q q x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_xb xb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the mux TGs' other gates
xn_xb xb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_hold x xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14  $ ~100 kohm at 2 kohm/sq: holds x; RC with x ~0.5 ns
.ends

* fine bit: its q and xb inverters drive a bank's switch gates
.subckt dtc_latch_bit_df d lat lat_b q xb vdd vss
xp_in i d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ entry driver; also writes x through the TG
xn_in i d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_tg i lat x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_tg i lat_b x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_q q x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives up to 64 nfet switch gates
xn_q q x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_xb xb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives up to 64 pfet switch gates
xn_xb xb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_hold x xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14  $ ~100 kohm at 2 kohm/sq: holds x; RC with x ~0.5 ns
.ends

.subckt dtc ckdiv_rt dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 df5 df6 ckfb vdd vss

* Input stage: a line inverter and MIM, so stage 0 sees a tap-like edge.
xin ckdiv_rt s0 vdd vss dtc_line_inv
xc_s0 vss s0 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

* Stage 0: 1 tap or bypass, chosen by dc0; both mux inputs idle at the same level.
xt_0_1 s0 e0 vdd vss dtc_line_tap
xc_0_1 vss e0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ trimmed: the chain end drives a TG, not a next inverter
* mux: bypass on at dc0=0, delay path at dc0=1; a line-size inverter, so the next stage input is tap-like
xtga0 s0 dc0_xb dc0_q m0 vdd vss dtc_line_tg
xtgb0 e0 dc0_q dc0_xb m0 vdd vss dtc_line_tg
xmux0 m0 s1 vdd vss dtc_line_inv
xc_s1 vss s1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

* Stage 1: 2 taps or bypass, chosen by dc1; both mux inputs idle at the same level.
xt_1_1 s1 t1_1 vdd vss dtc_line_tap
xc_1_1 vss t1_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_1_2 t1_1 e1 vdd vss dtc_line_tap
xc_1_2 vss e1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ trimmed: the chain end drives a TG, not a next inverter
* mux: bypass on at dc1=0, delay path at dc1=1; a line-size inverter, so the next stage input is tap-like
xtga1 s1 dc1_xb dc1_q m1 vdd vss dtc_line_tg
xtgb1 e1 dc1_q dc1_xb m1 vdd vss dtc_line_tg
xmux1 m1 s2 vdd vss dtc_line_inv
xc_s2 vss s2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

* Stage 2: 4 taps or bypass, chosen by dc2; both mux inputs idle at the same level.
xt_2_1 s2 t2_1 vdd vss dtc_line_tap
xc_2_1 vss t2_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_2_2 t2_1 t2_2 vdd vss dtc_line_tap
xc_2_2 vss t2_2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_2_3 t2_2 t2_3 vdd vss dtc_line_tap
xc_2_3 vss t2_3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_2_4 t2_3 e2 vdd vss dtc_line_tap
xc_2_4 vss e2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26  $ trimmed: the chain end drives a TG, not a next inverter
* mux: bypass on at dc2=0, delay path at dc2=1; a line-size inverter, so the next stage input is tap-like
xtga2 s2 dc2_xb dc2_q m2 vdd vss dtc_line_tg
xtgb2 e2 dc2_q dc2_xb m2 vdd vss dtc_line_tg
xmux2 m2 s3 vdd vss dtc_line_inv
xc_s3 vss s3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

* Stage 3: 8 taps or bypass, chosen by dc3; both mux inputs idle at the same level. Bypassed, the chain
* is held idle: its 8 taps outlast the rest of the path, and the latch must not switch a live input.
xt_3_1 s3 dc3_q t3_1 vdd vss dtc_line_tap_nand
xc_3_1 vss t3_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_3_2 t3_1 t3_2 vdd vss dtc_line_tap
xc_3_2 vss t3_2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_3_3 t3_2 t3_3 vdd vss dtc_line_tap
xc_3_3 vss t3_3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_3_4 t3_3 t3_4 vdd vss dtc_line_tap
xc_3_4 vss t3_4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_3_5 t3_4 t3_5 vdd vss dtc_line_tap
xc_3_5 vss t3_5 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_3_6 t3_5 t3_6 vdd vss dtc_line_tap
xc_3_6 vss t3_6 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_3_7 t3_6 t3_7 vdd vss dtc_line_tap
xc_3_7 vss t3_7 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_3_8 t3_7 e3 vdd vss dtc_line_tap
xc_3_8 vss e3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27  $ trimmed: the chain end drives a TG, not a next inverter
* mux: bypass on at dc3=0, delay path at dc3=1; a line-size inverter, so the next stage input is tap-like
xtga3 s3 dc3_xb dc3_q m3 vdd vss dtc_line_tg
xtgb3 e3 dc3_q dc3_xb m3 vdd vss dtc_line_tg
xmux3 m3 s4 vdd vss dtc_line_inv
xc_s4 vss s4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

* Stage 4: 16 taps or bypass, chosen by dc4; both mux inputs idle at the same level; held idle while bypassed.
xt_4_1 s4 dc4_xb t4_1 vdd vss dtc_line_tap_nor
xc_4_1 vss t4_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_2 t4_1 t4_2 vdd vss dtc_line_tap
xc_4_2 vss t4_2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_3 t4_2 t4_3 vdd vss dtc_line_tap
xc_4_3 vss t4_3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_4 t4_3 t4_4 vdd vss dtc_line_tap
xc_4_4 vss t4_4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_5 t4_4 t4_5 vdd vss dtc_line_tap
xc_4_5 vss t4_5 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_6 t4_5 t4_6 vdd vss dtc_line_tap
xc_4_6 vss t4_6 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_7 t4_6 t4_7 vdd vss dtc_line_tap
xc_4_7 vss t4_7 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_8 t4_7 t4_8 vdd vss dtc_line_tap
xc_4_8 vss t4_8 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_9 t4_8 t4_9 vdd vss dtc_line_tap
xc_4_9 vss t4_9 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_10 t4_9 t4_10 vdd vss dtc_line_tap
xc_4_10 vss t4_10 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_11 t4_10 t4_11 vdd vss dtc_line_tap
xc_4_11 vss t4_11 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_12 t4_11 t4_12 vdd vss dtc_line_tap
xc_4_12 vss t4_12 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_13 t4_12 t4_13 vdd vss dtc_line_tap
xc_4_13 vss t4_13 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_14 t4_13 t4_14 vdd vss dtc_line_tap
xc_4_14 vss t4_14 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_15 t4_14 t4_15 vdd vss dtc_line_tap
xc_4_15 vss t4_15 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xt_4_16 t4_15 e4 vdd vss dtc_line_tap
xc_4_16 vss e4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04  $ trimmed: the chain end drives a TG, not a next inverter
* mux: bypass on at dc4=0, delay path at dc4=1; its inverter drives the pre-driver
xtga4 s4 dc4_xb dc4_q m4 vdd vss dtc_line_tg
xtgb4 e4 dc4_q dc4_xb m4 vdd vss dtc_line_tg
xmux4 m4 s5 vdd vss dtc_line_inv_out

* Fine stage: a scaled pair, fa (idle low, timed rise) with nfet-switched units to vss, fb (idle high,
* timed fall) with pfet-switched units to vdd. An off drain rests at its switch's rail and swings away
* from it, so it never forward-biases; a resistor bias would sit at the swing's mean instead (R6).
* One LSB = one unit on each node; bit b has 2^b units on each.
xp_pre s6 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives the fa driver's ~30 fF gate
xn_pre s6 s5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_fa fa s6 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58  $ pfet sets the timed rise; 0.8x (with xn_fb) for a fine range >= 1.4 taps beside the stronger line
xn_fa fa s6 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_fb fb fa vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ nfet sets the timed fall
xn_fb fb fa vss vss sky130_fd_pr__nfet_01v8 w=7.68 l=0.15 ad=2.227 as=2.227 pd=15.94 ps=15.94
xc_fa0 fa fa_d0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  $ fine unit
xn_swa0 fa_d0 df0_q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min lvt switch: Ron*C ~5 ps
xc_fb0 fb fb_d0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xp_swb0 fb_d0 df0_xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min pfet switch: Ron*C ~15 ps, << the node's ~150 ps edge
xc_fa1 fa fa_d1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xn_swa1 fa_d1 df1_q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xc_fb1 fb fb_d1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xp_swb1 fb_d1 df1_xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xc_fa2 fa fa_d2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xn_swa2 fa_d2 df2_q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xc_fb2 fb fb_d2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xp_swb2 fb_d2 df2_xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xc_fa3 fa fa_d3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xn_swa3 fa_d3 df3_q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xc_fb3 fb fb_d3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xp_swb3 fb_d3 df3_xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xc_fa4 fa fa_d4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xn_swa4 fa_d4 df4_q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xc_fb4 fb fb_d4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xp_swb4 fb_d4 df4_xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xc_fa5 fa fa_d5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xn_swa5 fa_d5 df5_q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xc_fb5 fb fb_d5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xp_swb5 fb_d5 df5_xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xc_fa6 fa fa_d6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 mult=64
xn_swa6 fa_d6 df6_q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
xc_fb6 fb fb_d6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 mult=64
xp_swb6 fb_d6 df6_xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
xp_out ckfb fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the BBPD and DZD inputs
xn_out ckfb fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Latch pulse: fb (end of the whole path, after the mux tree and the fine bank) returning idle; with the
* long stages held idle while bypassed, no node of the line is mid-edge then.
xp_pgx pg_x fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ small beside fb's bank
xn_pgx pg_x fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_pgd1 pg_d1 pg_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long l: the pulse is 1.1 ns at ss_cold
xn_pgd1 pg_d1 pg_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_pgd2 pg_d2 pg_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_pgd2 pg_d2 pg_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_pgd3 pg_d3 pg_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_pgd3 pg_d3 pg_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_pgd1 pg_d1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc_pgd2 pg_d2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xp_pgn1 pg_n pg_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NOR: lat high while pg_x is low and pg_d3 not yet high
xp_pgn2 lat pg_d3 pg_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_pgn1 lat pg_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_pgn2 lat pg_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_lat lat_b lat vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_lat lat_b lat vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Code latches, one bit each, all taken by the same lat pulse.
xl_dc0 dc0 lat lat_b dc0_q dc0_xb vdd vss dtc_latch_bit_dc
xl_dc1 dc1 lat lat_b dc1_q dc1_xb vdd vss dtc_latch_bit_dc
xl_dc2 dc2 lat lat_b dc2_q dc2_xb vdd vss dtc_latch_bit_dc
xl_dc3 dc3 lat lat_b dc3_q dc3_xb vdd vss dtc_latch_bit_dc
xl_dc4 dc4 lat lat_b dc4_q dc4_xb vdd vss dtc_latch_bit_dc
xl_df0 df0 lat lat_b df0_q df0_xb vdd vss dtc_latch_bit_df
xl_df1 df1 lat lat_b df1_q df1_xb vdd vss dtc_latch_bit_df
xl_df2 df2 lat lat_b df2_q df2_xb vdd vss dtc_latch_bit_df
xl_df3 df3 lat lat_b df3_q df3_xb vdd vss dtc_latch_bit_df
xl_df4 df4 lat lat_b df4_q df4_xb vdd vss dtc_latch_bit_df
xl_df5 df5 lat lat_b df5_q df5_xb vdd vss dtc_latch_bit_df
xl_df6 df6 lat lat_b df6_q df6_xb vdd vss dtc_latch_bit_df
.ends dtc
