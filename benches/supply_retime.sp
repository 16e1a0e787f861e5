* Divider and retime supply transfer: two MMD + retime pairs at vdd and vdd + dv on one ckv at the loop's rate, N = 16
* include
.include "@header@"
.include "@cells@"
* sources
vdd vdd 0 @vdd@
vdiv_a vdd_a 0 @vdd@  $ pair a's supply: nominal
vdiv_b vdd_b 0 @vdd_b@  $ pair b's supply: dv above
* the clock: a 60 ps edged pulse through two inverters on vdd, shared by both pairs
vck ck0 0 PULSE(0 @vdd@ 0 60p 60p @high@ @period@)
xck1p ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1n ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p ckv ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the divider bench's: two pairs
xck2n ckv ck1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p0-p4: the complement of N = 16's bits, held, through one inverter each on vdd (shared by both pairs)
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
@drivers@
* the DTC's stated input size (as the divider bench's load option): two extracted DTCs more than doubled the run
.subckt bench_load a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
* blocks and loads: each ckdiv_rt into the DTC's input size on vdd; ckref and restart tied low (no restart)
xmmd_a ckv p0 p1 p2 p3 p4 0 0 ckdiv_a vdd_a 0 mmd
xretime_a ckdiv_a ckv ckdiv_rt_a vdd_a 0 retime
xload_a ckdiv_rt_a fb_a vdd 0 bench_load
xmmd_b ckv p0 p1 p2 p3 p4 0 0 ckdiv_b vdd_b 0 mmd
xretime_b ckdiv_b ckv ckdiv_rt_b vdd_b 0 retime
xload_b ckdiv_rt_b fb_b vdd 0 bench_load
* analysis: a thirtieth of the clock's period a step; both pairs share the time points, so the steps' error is
* common to the two lags and leaves their difference
.save v(ckv) v(ckdiv_a) v(ckdiv_rt_a) v(ckdiv_b) v(ckdiv_rt_b)
.tran @step@ @stop@ 0 @step@
.control
set wr_singlescale
run
wrdata @wave@ v(ckv) v(ckdiv_a) v(ckdiv_rt_a) v(ckdiv_b) v(ckdiv_rt_b)
.endc
.end
