* DTC code steps: ckdiv_rt from the retime flop, the largest code steps over the 50 MHz cycle, ckfb loaded by a BBPD and a DZD
* include
.include "@header@"
.include "@cells@"
* options
.option trtol=@trtol@  $ idle steps at the .tran's max step; trtol sets the edge steps (its value and why: TRTOL, sulvo/benches/dtc_step.py)
* sources
vdd vdd 0 @vdd@
* ckv and ckdiv through inverters into the retime flop, which makes ckdiv_rt
* ckv: one pulse at each ckdiv edge, held low between; ckdiv moves 0.4 ns before the ckv edge that retimes it
vckv ckv_src 0 pwl(@ckv@)
xp_ckv ckv ckv_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ckv ckv ckv_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdiv div_src 0 pwl(@ckdiv@)
xp_div ckdiv div_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_div ckdiv div_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xretime ckdiv ckv ckdiv_rt vdd 0 retime
* ckref for the detector loads, rising with ckdiv's move, before ckfb's rise, so their kick-back misses the timed edge
vref ref_src 0 pulse(@vdd@ 0 @ref_delay@ 100p 100p @ref_high@ @period@)
xp_ref ckref ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ref ckref ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* code bits: inverted PWL (the drivers invert), 100 ps edges, each change at its scheduled time in its period
vdc0 dc0_src 0 pwl(@dc0@)
xp_dc0 dc0 dc0_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc0 dc0 dc0_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdc1 dc1_src 0 pwl(@dc1@)
xp_dc1 dc1 dc1_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc1 dc1 dc1_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdc2 dc2_src 0 pwl(@dc2@)
xp_dc2 dc2 dc2_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc2 dc2 dc2_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdc3 dc3_src 0 pwl(@dc3@)
xp_dc3 dc3 dc3_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc3 dc3 dc3_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdc4 dc4_src 0 pwl(@dc4@)
xp_dc4 dc4 dc4_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_dc4 dc4 dc4_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdf0 df0_src 0 pwl(@df0@)
xp_df0 df0 df0_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df0 df0 df0_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdf1 df1_src 0 pwl(@df1@)
xp_df1 df1 df1_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df1 df1 df1_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdf2 df2_src 0 pwl(@df2@)
xp_df2 df2 df2_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df2 df2 df2_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdf3 df3_src 0 pwl(@df3@)
xp_df3 df3 df3_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df3 df3 df3_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdf4 df4_src 0 pwl(@df4@)
xp_df4 df4 df4_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df4 df4 df4_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdf5 df5_src 0 pwl(@df5@)
xp_df5 df5 df5_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df5 df5 df5_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdf6 df6_src 0 pwl(@df6@)
xp_df6 df6 df6_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_df6 df6 df6_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* block and loads
xdtc ckdiv_rt dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 df5 df6 ckfb vdd 0 dtc
* ckfb loads: one BBPD and one DZD
xbbpd ckref ckfb early vdd 0 bbpd
xdzd ckref ckfb 0 dz_out dz_sign vdd 0 dzd
* analysis
.tran 1p @stop@ 0 @max_step@
* measures: the bench takes the edges from these waves; lat is the code latch's pulse inside the DTC: it places the latch window
.control
set wr_singlescale
run
wrdata @wave@ v(ckdiv_rt) v(ckfb) v(xdtc.lat) v(dc0) v(df0)
.endc
.end
