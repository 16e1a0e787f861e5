* Detector bench: refbuf drives the BBPD and the dead-zone detector; ckfb's offset to ckref stepped once a reference period
* include
.include "@header@"
.include "@cells@"
* sources
vdd vdd 0 @vdd@
vref ref_src 0 PULSE(0 @vdd@ @ref_start@ 1n 1n @ref_high@ @t_ref@)
r_src ref_src ref_in 50
xrefbuf ref_in ckref cklogic vdd 0 refbuf
* ckfb source: one rise and one fall a reference period, at each comparison's offset
vfb fb_src 0 PWL(
@fb_points@
+ )
* two inverters between the source and ckfb, the second the DTC's own output stage (w_n 1 / w_p 2 um:
* a 2 / 4 um driver gave ckfb a 31 ps edge against the 74 ps the loop runs show, and moved the BBPD's
* zero 11 ps from what the loop sees); the top netlist's wire loads on both detector inputs
xp_fb1 fb_b fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_fb1 fb_b fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_fb2 ckfb fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_fb2 ckfb fb_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* block and loads
cw_ckfb ckfb 0 4f
cw_ckref ckref 0 4f
xbbpd ckref ckfb early vdd 0 bbpd
xdzd ckref ckfb 0 out sign vdd 0 dzd
* the logic's pins: inverter w_n 1 / w_p 2 um on each clock and each decision
xp_ld_ck ld_ck_o ckref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ld_ck ld_ck_o ckref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ld_ckl ld_ckl_o cklogic vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ld_ckl ld_ckl_o cklogic 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ld_early ld_early_o early vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ld_early ld_early_o early 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ld_out ld_out_o out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ld_out ld_out_o out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ld_sign ld_sign_o sign vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ld_sign ld_sign_o sign 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* analysis
* only the waves the bench reads are stored: the same time points and values
.save v(ckref) v(ckfb) v(early) v(out) v(sign) v(cklogic)
* the time step at most 20 ps, well under T/200; edges are refined further by the step control
.tran 10p @stop@ 0 @max_step@
* measures
.control
set wr_singlescale
run
wrdata @data_file@ v(ckref) v(ckfb) v(early) v(out) v(sign) v(cklogic)
.endc
.end
