* Divider bench at the loop's rates: the MMD and retime clocked by a pulse through two inverters, N stepped by PWL
* include
.include "@header@"
.include "@cells@"
* sources
vdd vdd 0 @vdd@
* bench cells: the inverter in front of each p input, and the DTC's stated input size
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
.subckt bench_load a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
* the clock: a 60 ps edged pulse through two inverters
vck ck0 0 PULSE(0 @vdd@ 0 60p 60p @high@ @period@)
xck1p ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1n ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p ckv ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck2n ckv ck1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p0-p4: the complement of N's bits, 100 ps edges, through the bench's inverter; each change half an output
* period before the output edge it is meant for
vp0 ps0 0 PWL(@p0@)
xdrv0 ps0 p0 vdd 0 bench_inv
vp1 ps1 0 PWL(@p1@)
xdrv1 ps1 p1 vdd 0 bench_inv
vp2 ps2 0 PWL(@p2@)
xdrv2 ps2 p2 vdd 0 bench_inv
vp3 ps3 0 PWL(@p3@)
xdrv3 ps3 p3 vdd 0 bench_inv
vp4 ps4 0 PWL(@p4@)
xdrv4 ps4 p4 vdd 0 bench_inv
* block and loads
vdiv vdd_div 0 @vdd@  $ divider and retime supply, for their power
xmmd ckv p0 p1 p2 p3 p4 0 0 ckdiv vdd_div 0 mmd  $ no restart: ckref and restart tied low
xretime ckdiv ckv ckdiv_rt vdd_div 0 retime
* retime's next stage: the DTC itself, or its stated input size (the line not used stays commented out)
@dtc@xdtc ckdiv_rt 0 0 0 0 0 0 0 0 0 0 0 0 ckfb vdd 0 dtc  $ the real next stage, codes 0
@load@xload ckdiv_rt ckfb vdd 0 bench_load  $ the DTC's stated input size
@initial@* analysis
* edges are counted, not timed to the ps: the step is T/40 of the clock
.tran @step@ @stop@ 0 @step@
* measures
.control
set wr_singlescale
run
wrdata @name@.txt v(ckv) v(ckdiv) v(ckdiv_rt) i(vdiv)@register@
@save_state@.endc
.end
