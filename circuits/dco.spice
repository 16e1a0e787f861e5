* dco: placeholder ring with the block's ports, replaced by the block's design.
.subckt dco c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd vss
xp1 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn1 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp2 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn2 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp3 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn3 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xpb ckv n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnb ckv n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
