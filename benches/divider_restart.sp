* Restart bench: the MMD and the dead-zone detector restarted on the reference as the band search does it
* include
.include "@header@"
.include "@cells@"
* sources
vdd vdd 0 @vdd@
* bench cells: the inverter in front of each p input and in the restart line, the DTC's stated input size, and
* a feedback driver for the two detectors
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
.subckt bench_load a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt bench_drv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
* the reference: 50 MHz from 50 ohm with 1 ns edges, as into the analog top
vref ref_src 0 PULSE(0 @vdd@ @ref_delay@ 1n 1n 9n 20n)
rref ref_src ref_in 50
cpad ref_in 0 1p
* ckv: a 60 ps edged pulse through two inverters, the second the size of the DCO's output buffer's first stage
vck ck0 0 PULSE(0 @vdd@ 0 60p 60p @high@ @period@)
xck1p ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1n ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p ckv ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck2n ckv ck1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p0-p4: the complement of N's bits, 100 ps edges, through the bench's inverter; a new N one logic cycle
* before the restart that takes it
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
* restart: one logic cycle high, changing 0.6 ns after cklogic's rise (ckref's fall) as the logic's flop does,
* 100 ps edges through two minimum inverters
vrs rs0 0 PWL(@restart@)
xrs1 rs0 rs1 vdd 0 bench_inv
xrs2 rs1 restart vdd 0 bench_inv
* block and loads
xrefbuf ref_in ckref cklogic vdd 0 refbuf
vdiv vdd_div 0 @vdd@  $ divider and retime supply
xmmd ckv p0 p1 p2 p3 p4 ckref restart ckdiv vdd_div 0 mmd
xretime ckdiv ckv ckdiv_rt vdd_div 0 retime
* the DTC stands as its input size and an output driver (codes 0: ~0.1 ns here against its ~0.4 ns)
xload ckdiv_rt ckfbb vdd 0 bench_load
xfbdrv ckfbb ckfb vdd 0 bench_drv
xbbpd ckref ckfb early vdd 0 bbpd
xdzd ckref ckfb restart dz_out dz_sign vdd 0 dzd
* the analog top's wires, and the logic's input pins
cw_ckref ckref 0 4f
cw_ckfb ckfb 0 4f
cw_restart restart 0 4f
clogic cklogic 0 2f
cdz dz_out 0 2f
cdzs dz_sign 0 2f
cearly early 0 2f
* analysis
* edges are counted and timed to a few ps: the step is T/40 of ckv
.tran @step@ @stop@ 0 @step@
* measures
.control
set wr_singlescale
run
wrdata @name@.txt v(ckref) v(ckv) v(ckdiv) v(ckfb) v(restart) v(xdzd.rst) v(dz_sign) v(xmmd.hold) v(xdzd.hold)
.endc
.end
