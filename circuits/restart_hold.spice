* restart_hold: hold = restart & ~(restart at the last ckref rise), for the divider and the dead-zone detector.
* hold rises with restart and falls one flop delay after the ckref rise that samples it; restart's own fall, half a
* reference period later, finds hold already low. holdb is the NAND's output, for loads that take the complement.
.subckt restart_hold ckref restart hold holdb vdd vss
* ckref through two minimum inverters to the flop: 1.26 um of gate on ckref, not the flop's 3.36
* (with the flop on ckref itself the detector bench's window moved 6 ps: refbuf's edge slowed)
xrf_ip ckr_b ckref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf_in ckr_b ckref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf_bp ckr ckr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the flop's four clock gates, ~5 fF
xrf_bn ckr ckr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ckref flop: TSPC with a keeper, minimum size (one NAND input, 50 MHz); rqb floats up to 10 ns while ckref is low
xrf_pa1 rf_u1 restart vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf_pa2 rf_x ckr rf_u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf_na rf_x restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf_pb rf_y ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf_nb1 rf_y rf_x rf_v1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf_nb2 rf_v1 ckr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf_pc rqb rf_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf_nc1 rqb ckr rf_w1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf_nc2 rf_w1 rf_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf_pk rqb rq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper, as the detector's flops: holds rqb while ckr is low
xrf_nk rqb rq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf_pq rq rqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the keeper only
xrf_nq rq rqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holdb = nand(restart, rqb): 0.84 n in the stack for a fall like a minimum inverter's
xh_p1 holdb restart vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh_p2 holdb rqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh_n1 holdb restart h_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh_n2 h_n1 rqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hold driver sized for the divider's load, the larger (3.36 um series pfet and six 0.42 um nfets with 3 fF of wire,
* ~8 fF): 2:1 inverter, ~50 ps edges; the detector's four gates (~3 fF) take it faster
xh_pd hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xh_nd hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
