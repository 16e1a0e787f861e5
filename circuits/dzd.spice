* dzd: placeholder with the block's ports (an input inverter only), replaced by the block's design.
.subckt dzd ckref ckfb out sign vdd vss
xp_in out ckfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_in out ckfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
