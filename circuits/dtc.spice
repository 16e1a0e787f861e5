* dtc: ckfb = ckdiv_rt delayed by t0 + dc*tap + df*lsb; binary-stepped line of 31 inverter-pair taps and a
* two-node switched-MIM fine stage; dc/df latched by a pulse when fb, the end of the whole path, returns
* idle, with stages 3 and 4 held idle while bypassed, so no node is mid-edge when a code moves (R11).
.subckt dtc ckdiv_rt dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 df5 df6 ckfb vdd vss

* Input stage: same inverter and MIM as a tap, so stage 0 sees a tap-like edge.
* Line MIMs list vss first: it is the top plate (met4), the node is the met3 bottom plate in the layout.
xp_in s0 ckdiv_rt vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7  $ line inverter
xn_in s0 ckdiv_rt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_s0 vss s0 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04  $ the fine unit's MIM (4 % larger, sets the tap) on every line node: taps track the fine LSB (R10)

* Stage 0: 1 tap or bypass, chosen by dc0; both mux inputs idle at the same level.
xp_0_1a a0_1 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7  $ 2x the min pair (two fingers) for the node's ~1.8 fF of wiring; with the MIM sets the tap (31 taps >= 2.4 ns at ff_hot)
xn_0_1a a0_1 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_0_1b e0 a0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_0_1b e0 a0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_0_1a vss a0_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04  $ both nodes loaded alike: pair delay the same for either edge
xc_0_1b vss e0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ trimmed: the chain end drives a TG, not a next inverter
xn_tga0 s0 dc0_xb m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bypass, on at dc=0
xp_tga0 s0 dc0_q m0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_tgb0 e0 dc0_q m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay path, on at dc=1
xp_tgb0 e0 dc0_xb m0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_mux0 s1 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7  $ line-size, so the next stage input is tap-like
xn_mux0 s1 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_s1 vss s1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

* Stage 1: 2 taps or bypass, chosen by dc1; both mux inputs idle at the same level.
xp_1_1a a1_1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_1_1a a1_1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_1_1b t1_1 a1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_1_1b t1_1 a1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_1_1a vss a1_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_1_1b vss t1_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_1_2a a1_2 t1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_1_2a a1_2 t1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_1_2b e1 a1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_1_2b e1 a1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_1_2a vss a1_2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_1_2b vss e1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ trimmed: the chain end drives a TG, not a next inverter
xn_tga1 s1 dc1_xb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bypass, on at dc=0
xp_tga1 s1 dc1_q m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_tgb1 e1 dc1_q m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay path, on at dc=1
xp_tgb1 e1 dc1_xb m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_mux1 s2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7  $ line-size, so the next stage input is tap-like
xn_mux1 s2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_s2 vss s2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

* Stage 2: 4 taps or bypass, chosen by dc2; both mux inputs idle at the same level.
xp_2_1a a2_1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_2_1a a2_1 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_2_1b t2_1 a2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_2_1b t2_1 a2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_2_1a vss a2_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_2_1b vss t2_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_2_2a a2_2 t2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_2_2a a2_2 t2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_2_2b t2_2 a2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_2_2b t2_2 a2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_2_2a vss a2_2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_2_2b vss t2_2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_2_3a a2_3 t2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_2_3a a2_3 t2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_2_3b t2_3 a2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_2_3b t2_3 a2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_2_3a vss a2_3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_2_3b vss t2_3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_2_4a a2_4 t2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_2_4a a2_4 t2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_2_4b e2 a2_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_2_4b e2 a2_4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_2_4a vss a2_4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_2_4b vss e2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26  $ trimmed: the chain end drives a TG, not a next inverter
xn_tga2 s2 dc2_xb m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bypass, on at dc=0
xp_tga2 s2 dc2_q m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_tgb2 e2 dc2_q m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay path, on at dc=1
xp_tgb2 e2 dc2_xb m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_mux2 s3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7  $ line-size, so the next stage input is tap-like
xn_mux2 s3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_s3 vss s3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

* Stage 3: 8 taps or bypass, chosen by dc3; both mux inputs idle at the same level. Bypassed, the chain
* is held idle: its 8 taps outlast the rest of the path, and the latch must not switch a live input.
xp_3_1a a3_1 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ NAND with dc3: held at its idle high while bypassed; the tallest pfet the row holds
xp_3_1g a3_1 dc3_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static hold only: minimum
xn_3_1a a3_1 s3 n3_g vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ in series with a static 1.68: 0.67 of the line pull-down, as much as the row holds
xn_3_1g n3_g dc3_q vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static: wide at no load on s3
xp_3_1b t3_1 a3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_1b t3_1 a3_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_3_1a vss a3_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_3_1b vss t3_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_3_2a a3_2 t3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_2a a3_2 t3_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_3_2b t3_2 a3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_2b t3_2 a3_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_3_2a vss a3_2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_3_2b vss t3_2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_3_3a a3_3 t3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_3a a3_3 t3_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_3_3b t3_3 a3_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_3b t3_3 a3_3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_3_3a vss a3_3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_3_3b vss t3_3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_3_4a a3_4 t3_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_4a a3_4 t3_3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_3_4b t3_4 a3_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_4b t3_4 a3_4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_3_4a vss a3_4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_3_4b vss t3_4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_3_5a a3_5 t3_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_5a a3_5 t3_4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_3_5b t3_5 a3_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_5b t3_5 a3_5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_3_5a vss a3_5 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_3_5b vss t3_5 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_3_6a a3_6 t3_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_6a a3_6 t3_5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_3_6b t3_6 a3_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_6b t3_6 a3_6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_3_6a vss a3_6 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_3_6b vss t3_6 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_3_7a a3_7 t3_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_7a a3_7 t3_6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_3_7b t3_7 a3_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_7b t3_7 a3_7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_3_7a vss a3_7 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_3_7b vss t3_7 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_3_8a a3_8 t3_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_8a a3_8 t3_7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_3_8b e3 a3_8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_3_8b e3 a3_8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_3_8a vss a3_8 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_3_8b vss e3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27  $ trimmed: the chain end drives a TG, not a next inverter
xn_tga3 s3 dc3_xb m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bypass, on at dc=0
xp_tga3 s3 dc3_q m3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_tgb3 e3 dc3_q m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay path, on at dc=1
xp_tgb3 e3 dc3_xb m3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_mux3 s4 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7  $ line-size, so the next stage input is tap-like
xn_mux3 s4 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_s4 vss s4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04

* Stage 4: 16 taps or bypass, chosen by dc4; both mux inputs idle at the same level; held idle while bypassed.
xp_4_1g p4_g dc4_xb vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18  $ NOR with not dc4: held at its idle low while bypassed; static, so wide at no load on s4
xp_4_1a a4_1 s4 p4_g vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ in series with 6.3: pulls up like the line pfet
xn_4_1a a4_1 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ line pull-down
xn_4_1g a4_1 dc4_xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static hold only: minimum
xp_4_1b t4_1 a4_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_1b t4_1 a4_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_1a vss a4_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_1b vss t4_1 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_2a a4_2 t4_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_2a a4_2 t4_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_2b t4_2 a4_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_2b t4_2 a4_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_2a vss a4_2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_2b vss t4_2 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_3a a4_3 t4_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_3a a4_3 t4_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_3b t4_3 a4_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_3b t4_3 a4_3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_3a vss a4_3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_3b vss t4_3 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_4a a4_4 t4_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_4a a4_4 t4_3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_4b t4_4 a4_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_4b t4_4 a4_4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_4a vss a4_4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_4b vss t4_4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_5a a4_5 t4_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_5a a4_5 t4_4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_5b t4_5 a4_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_5b t4_5 a4_5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_5a vss a4_5 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_5b vss t4_5 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_6a a4_6 t4_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_6a a4_6 t4_5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_6b t4_6 a4_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_6b t4_6 a4_6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_6a vss a4_6 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_6b vss t4_6 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_7a a4_7 t4_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_7a a4_7 t4_6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_7b t4_7 a4_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_7b t4_7 a4_7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_7a vss a4_7 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_7b vss t4_7 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_8a a4_8 t4_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_8a a4_8 t4_7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_8b t4_8 a4_8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_8b t4_8 a4_8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_8a vss a4_8 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_8b vss t4_8 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_9a a4_9 t4_8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_9a a4_9 t4_8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_9b t4_9 a4_9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_9b t4_9 a4_9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_9a vss a4_9 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_9b vss t4_9 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_10a a4_10 t4_9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_10a a4_10 t4_9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_10b t4_10 a4_10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_10b t4_10 a4_10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_10a vss a4_10 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_10b vss t4_10 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_11a a4_11 t4_10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_11a a4_11 t4_10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_11b t4_11 a4_11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_11b t4_11 a4_11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_11a vss a4_11 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_11b vss t4_11 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_12a a4_12 t4_11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_12a a4_12 t4_11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_12b t4_12 a4_12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_12b t4_12 a4_12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_12a vss a4_12 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_12b vss t4_12 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_13a a4_13 t4_12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_13a a4_13 t4_12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_13b t4_13 a4_13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_13b t4_13 a4_13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_13a vss a4_13 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_13b vss t4_13 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_14a a4_14 t4_13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_14a a4_14 t4_13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_14b t4_14 a4_14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_14b t4_14 a4_14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_14a vss a4_14 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_14b vss t4_14 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_15a a4_15 t4_14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_15a a4_15 t4_14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_15b t4_15 a4_15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_15b t4_15 a4_15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_15a vss a4_15 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_15b vss t4_15 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xp_4_16a a4_16 t4_15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_16a a4_16 t4_15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_4_16b e4 a4_16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
xn_4_16b e4 a4_16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc_4_16a vss a4_16 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
xc_4_16b vss e4 sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04  $ trimmed: the chain end drives a TG, not a next inverter
xn_tga4 s4 dc4_xb m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bypass, on at dc=0
xp_tga4 s4 dc4_q m4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_tgb4 e4 dc4_q m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay path, on at dc=1
xp_tgb4 e4 dc4_xb m4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_mux4 s5 m4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the pre-driver
xn_mux4 s5 m4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* Code latches, all twelve alike: entry inverter, TG open during lat, x = not code, q = code, xb = not code
* driven from q. x feeds only q, so every bit is taken at the same instant, and is held from xb through
* ~100 kohm of poly-R: the loop x-q-xb regenerates a half-written x, and the TG overrides the resistor 20:1.
xp_dc0_in dc0_i dc0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ entry driver; also writes x through the TG
xn_dc0_in dc0_i dc0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc0_tg dc0_i lat dc0_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc0_tg dc0_i lat_b dc0_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc0_q dc0_q dc0_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_dc0_q dc0_q dc0_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc0_xb dc0_xb dc0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the mux TGs' other gates
xn_dc0_xb dc0_xb dc0_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_dc0_hold dc0_x dc0_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14  $ ~100 kohm at 2 kohm/sq: holds x; RC with x ~0.5 ns
xp_dc1_in dc1_i dc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_dc1_in dc1_i dc1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc1_tg dc1_i lat dc1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc1_tg dc1_i lat_b dc1_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc1_q dc1_q dc1_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_dc1_q dc1_q dc1_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc1_xb dc1_xb dc1_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc1_xb dc1_xb dc1_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_dc1_hold dc1_x dc1_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xp_dc2_in dc2_i dc2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_dc2_in dc2_i dc2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc2_tg dc2_i lat dc2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc2_tg dc2_i lat_b dc2_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc2_q dc2_q dc2_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_dc2_q dc2_q dc2_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc2_xb dc2_xb dc2_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc2_xb dc2_xb dc2_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_dc2_hold dc2_x dc2_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xp_dc3_in dc3_i dc3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_dc3_in dc3_i dc3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc3_tg dc3_i lat dc3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc3_tg dc3_i lat_b dc3_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc3_q dc3_q dc3_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_dc3_q dc3_q dc3_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc3_xb dc3_xb dc3_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc3_xb dc3_xb dc3_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_dc3_hold dc3_x dc3_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xp_dc4_in dc4_i dc4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_dc4_in dc4_i dc4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc4_tg dc4_i lat dc4_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc4_tg dc4_i lat_b dc4_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc4_q dc4_q dc4_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_dc4_q dc4_q dc4_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_dc4_xb dc4_xb dc4_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc4_xb dc4_xb dc4_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_dc4_hold dc4_x dc4_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xp_df0_in df0_i df0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ entry driver; also writes x through the TG
xn_df0_in df0_i df0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df0_tg df0_i lat df0_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df0_tg df0_i lat_b df0_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df0_q df0_q df0_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives up to 64 nfet switch gates
xn_df0_q df0_q df0_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df0_xb df0_xb df0_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives up to 64 pfet switch gates
xn_df0_xb df0_xb df0_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_df0_hold df0_x df0_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xp_df1_in df1_i df1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df1_in df1_i df1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df1_tg df1_i lat df1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df1_tg df1_i lat_b df1_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df1_q df1_q df1_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df1_q df1_q df1_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df1_xb df1_xb df1_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df1_xb df1_xb df1_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_df1_hold df1_x df1_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xp_df2_in df2_i df2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df2_in df2_i df2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df2_tg df2_i lat df2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df2_tg df2_i lat_b df2_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df2_q df2_q df2_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df2_q df2_q df2_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df2_xb df2_xb df2_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df2_xb df2_xb df2_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_df2_hold df2_x df2_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xp_df3_in df3_i df3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df3_in df3_i df3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df3_tg df3_i lat df3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df3_tg df3_i lat_b df3_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df3_q df3_q df3_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df3_q df3_q df3_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df3_xb df3_xb df3_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df3_xb df3_xb df3_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_df3_hold df3_x df3_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xp_df4_in df4_i df4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df4_in df4_i df4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df4_tg df4_i lat df4_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df4_tg df4_i lat_b df4_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df4_q df4_q df4_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df4_q df4_q df4_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df4_xb df4_xb df4_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df4_xb df4_xb df4_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_df4_hold df4_x df4_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xp_df5_in df5_i df5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df5_in df5_i df5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df5_tg df5_i lat df5_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df5_tg df5_i lat_b df5_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df5_q df5_q df5_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df5_q df5_q df5_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df5_xb df5_xb df5_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df5_xb df5_xb df5_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_df5_hold df5_x df5_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
xp_df6_in df6_i df6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df6_in df6_i df6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df6_tg df6_i lat df6_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df6_tg df6_i lat_b df6_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df6_q df6_q df6_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df6_q df6_q df6_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_df6_xb df6_xb df6_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_df6_xb df6_xb df6_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_df6_hold df6_x df6_xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=14
.ends dtc
