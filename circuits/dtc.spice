* dtc: ckfb = ckdiv_rt delayed by t0 + dc*tap + df*lsb; binary-stepped line of 31 inverter-pair taps and a
* two-node switched-MIM fine stage; dc/df latched by a pulse when fb, the end of the whole path, returns
* idle, with stages 3 and 4 held idle while bypassed, so no node is mid-edge when a code moves (R11).

* Tap: an inverter pair, both nodes loaded alike, so a pair delays either edge by the same amount.
* cend is the MIM of a chain end, which drives a TG instead of a next inverter (trimmed per stage).
.subckt dtc_tap in out vdd vss cend=1.04
xp_a mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14  $ min nfet; wp and the MIM set the tap (31 taps >= 2.4 ns at ff_hot)
xn_a mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_b out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xn_b out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04  $ the fine unit's MIM (4 % larger, sets the tap) on every line node: taps track the fine LSB (R10)
xc_out out vss sky130_fd_pr__cap_mim_m3_1 w={cend} l={cend}
.ends dtc_tap

* First tap of stage 3: a NAND with the select in place of the first inverter, held at its idle high
* while bypassed, so the 8 taps never toggle then (they would outlast the path, and the latch).
.subckt dtc_tap_nand in sel out vdd vss
xp_a mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xp_g mid sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static hold only: minimum
xn_a mid in n_g vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series at 2x match the line inverter's pull-down
xn_g n_g sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_b out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xn_b out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_out out vss sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
.ends dtc_tap_nand

* First tap of stage 4: a NOR with the inverted select, held at its idle low while bypassed.
.subckt dtc_tap_nor in selb out vdd vss
xp_g p_g selb vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7  $ two in series at 2x match the line inverter's pull-up
xp_a mid in p_g vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_a mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_g mid selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static hold only: minimum
xp_b out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xn_b out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_out out vss sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
.ends dtc_tap_nor

* Stage select: TG 2:1 (bypass s on at sel = 0, delay path e on at sel = 1), then an inverter; both
* inputs idle at the same level. wp/wn: line size, so the next stage input is tap-like.
.subckt dtc_mux s e sel selb out vdd vss wp=0.78 wn=0.42
xn_tga s selb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_tga s sel m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_tgb e sel m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_tgb e selb m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_inv out m vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn_inv out m vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dtc_mux

* Fine unit: one LSB = one unit on fa (idle low, timed rise; nfet switch to vss) and one on fb (idle high,
* timed fall; pfet switch to vdd). An off drain rests at its switch's rail and swings away from it, so it
* never forward-biases (R6). Bit b is this cell with units = 2^b (m and mult: the kit ignores mult for value).
.subckt dtc_fine_unit fa fb on onb vdd vss units=1
xc_a fa da sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={units} mult={units}
xn_a da on vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units} mult={units}  $ min lvt switch: Ron*C ~5 ps
xc_b fb db sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={units} mult={units}
xp_b db onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units} mult={units}  $ min pfet switch: Ron*C ~15 ps, << the node's ~150 ps edge
.ends dtc_fine_unit

* Code latch bit: entry inverter, TG open during lat, x = not code, q = code, xb = not code driven from q.
* x feeds only q, so every bit is taken at the same instant, and is held from xb through ~100 kohm of
* poly-R: the loop x-q-xb regenerates a half-written x, and the TG overrides the resistor 20:1.
* wpx/wnx size the xb driver: 0.84/0.42 for a dc bit's mux gates, 1.68/0.84 for a df bit's 64 switch gates.
.subckt dtc_code_bit d lat lat_b q xb vdd vss wpx=1.68 wnx=0.84
xp_in di d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ entry driver; also writes x through the TG
xn_in di d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_tg di lat x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_tg di lat_b x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_q q x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives up to 64 nfet switch gates
xn_q q x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_xb xb q vdd vdd sky130_fd_pr__pfet_01v8 w={wpx} l=0.15 ad={0.29*wpx} as={0.29*wpx} pd={2*wpx+0.58} ps={2*wpx+0.58}
xn_xb xb q vss vss sky130_fd_pr__nfet_01v8 w={wnx} l=0.15 ad={0.29*wnx} as={0.29*wnx} pd={2*wnx+0.58} ps={2*wnx+0.58}
xr_hold x xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14  $ ~100 kohm at 2 kohm/sq: holds x; RC with x ~0.5 ns
.ends dtc_code_bit

.subckt dtc ckdiv_rt dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 df5 df6 ckfb vdd vss
* Input stage: same inverter and MIM as a tap, so stage 0 sees a tap-like edge.
xp_in s0 ckdiv_rt vdd vdd sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xn_in s0 ckdiv_rt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_s0 s0 vss sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

* Coarse line: stage k is 2^k taps or a bypass, chosen by dc[k]. Chain ends trimmed so each stage adds
* 2^k taps and no stage constant: 1.2 um (1.26 in stage 2, 1.27 after stage 3's NAND head, 1.04 after
* stage 4's NOR head).
xt0_1 s0 e0 vdd vss dtc_tap cend=1.2
xmux0 s0 e0 dc0_q dc0_xb s1 vdd vss dtc_mux
xc_s1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

xt1_1 s1 t1_1 vdd vss dtc_tap
xt1_2 t1_1 e1 vdd vss dtc_tap cend=1.2
xmux1 s1 e1 dc1_q dc1_xb s2 vdd vss dtc_mux
xc_s2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

xt2_1 s2 t2_1 vdd vss dtc_tap
xt2_2 t2_1 t2_2 vdd vss dtc_tap
xt2_3 t2_2 t2_3 vdd vss dtc_tap
xt2_4 t2_3 e2 vdd vss dtc_tap cend=1.26
xmux2 s2 e2 dc2_q dc2_xb s3 vdd vss dtc_mux
xc_s3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

xt3_1 s3 dc3_q t3_1 vdd vss dtc_tap_nand
xt3_2 t3_1 t3_2 vdd vss dtc_tap
xt3_3 t3_2 t3_3 vdd vss dtc_tap
xt3_4 t3_3 t3_4 vdd vss dtc_tap
xt3_5 t3_4 t3_5 vdd vss dtc_tap
xt3_6 t3_5 t3_6 vdd vss dtc_tap
xt3_7 t3_6 t3_7 vdd vss dtc_tap
xt3_8 t3_7 e3 vdd vss dtc_tap cend=1.27
xmux3 s3 e3 dc3_q dc3_xb s4 vdd vss dtc_mux
xc_s4 s4 vss sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

xt4_1 s4 dc4_xb t4_1 vdd vss dtc_tap_nor
xt4_2 t4_1 t4_2 vdd vss dtc_tap
xt4_3 t4_2 t4_3 vdd vss dtc_tap
xt4_4 t4_3 t4_4 vdd vss dtc_tap
xt4_5 t4_4 t4_5 vdd vss dtc_tap
xt4_6 t4_5 t4_6 vdd vss dtc_tap
xt4_7 t4_6 t4_7 vdd vss dtc_tap
xt4_8 t4_7 t4_8 vdd vss dtc_tap
xt4_9 t4_8 t4_9 vdd vss dtc_tap
xt4_10 t4_9 t4_10 vdd vss dtc_tap
xt4_11 t4_10 t4_11 vdd vss dtc_tap
xt4_12 t4_11 t4_12 vdd vss dtc_tap
xt4_13 t4_12 t4_13 vdd vss dtc_tap
xt4_14 t4_13 t4_14 vdd vss dtc_tap
xt4_15 t4_14 t4_15 vdd vss dtc_tap
xt4_16 t4_15 e4 vdd vss dtc_tap cend=1.04
xmux4 s4 e4 dc4_q dc4_xb s5 vdd vss dtc_mux wp=2 wn=1  $ drives the pre-driver

* Fine stage: a scaled pair, one LSB = one unit on each of fa and fb.
xp_pre s6 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives the fa driver's ~35 fF gate
xn_pre s6 s5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_fa fa s6 vdd vdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.15 ad=7.975 as=7.975 pd=55.58 ps=55.58  $ pfet sets the timed rise: ~0.6 ps a unit
xn_fa fa s6 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xp_fb fb fa vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ nfet sets the timed fall: ~0.6 ps a unit
xn_fb fb fa vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xf0 fa fb df0_q df0_xb vdd vss dtc_fine_unit
xf1 fa fb df1_q df1_xb vdd vss dtc_fine_unit units=2
xf2 fa fb df2_q df2_xb vdd vss dtc_fine_unit units=4
xf3 fa fb df3_q df3_xb vdd vss dtc_fine_unit units=8
xf4 fa fb df4_q df4_xb vdd vss dtc_fine_unit units=16
xf5 fa fb df5_q df5_xb vdd vss dtc_fine_unit units=32
xf6 fa fb df6_q df6_xb vdd vss dtc_fine_unit units=64
cw_fa fa vss 6f  $ ~30 um of met2 across the bank at 0.2 fF/um
cw_fb fb vss 6f  $ ~30 um of met2 across the bank at 0.2 fF/um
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
cw_lat lat vss 10f  $ ~50 um of met1 to the 12 latches at 0.2 fF/um
cw_lat_b lat_b vss 10f  $ ~50 um of met1 to the 12 latches at 0.2 fF/um

* Code latches, all twelve alike. dc: xb drives the mux TGs' other gates (and stage 4's NOR), q the TGs and
* stage 3's NAND. df: q drives up to 64 nfet switch gates, xb up to 64 pfet switch gates.
xl_dc0 dc0 lat lat_b dc0_q dc0_xb vdd vss dtc_code_bit wpx=0.84 wnx=0.42
xl_dc1 dc1 lat lat_b dc1_q dc1_xb vdd vss dtc_code_bit wpx=0.84 wnx=0.42
xl_dc2 dc2 lat lat_b dc2_q dc2_xb vdd vss dtc_code_bit wpx=0.84 wnx=0.42
xl_dc3 dc3 lat lat_b dc3_q dc3_xb vdd vss dtc_code_bit wpx=0.84 wnx=0.42
xl_dc4 dc4 lat lat_b dc4_q dc4_xb vdd vss dtc_code_bit wpx=0.84 wnx=0.42
xl_df0 df0 lat lat_b df0_q df0_xb vdd vss dtc_code_bit
xl_df1 df1 lat lat_b df1_q df1_xb vdd vss dtc_code_bit
xl_df2 df2 lat lat_b df2_q df2_xb vdd vss dtc_code_bit
xl_df3 df3 lat lat_b df3_q df3_xb vdd vss dtc_code_bit
xl_df4 df4 lat lat_b df4_q df4_xb vdd vss dtc_code_bit
xl_df5 df5 lat lat_b df5_q df5_xb vdd vss dtc_code_bit
xl_df6 df6 lat lat_b df6_q df6_xb vdd vss dtc_code_bit
cw_df0_q df0_q vss 4f  $ ~20 um to the switch bank at 0.2 fF/um, each df q and xb
cw_df0_xb df0_xb vss 4f
cw_df1_q df1_q vss 4f
cw_df1_xb df1_xb vss 4f
cw_df2_q df2_q vss 4f
cw_df2_xb df2_xb vss 4f
cw_df3_q df3_q vss 4f
cw_df3_xb df3_xb vss 4f
cw_df4_q df4_q vss 4f
cw_df4_xb df4_xb vss 4f
cw_df5_q df5_q vss 4f
cw_df5_xb df5_xb vss 4f
cw_df6_q df6_q vss 4f
cw_df6_xb df6_xb vss 4f
.ends dtc
