* outbuf: clock output buffer, two tapered inverters (fanout ~4) into the 200 fF pad load; clk_out in phase with in.
.subckt outbuf in clk_out vdd vss
xa_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ p:n 3 for equal edges on mid
xa_n mid in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage: 6 copies of n 2.4 / p 7 um; p:n 2.9 matches rise to fall into 200 fF, ~100 ps at ss_cold
xb_p clk_out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=6 mult=6
xb_n clk_out mid vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=6 mult=6
.ends
