* Reference buffer supply transfer: two buffers at vdd and vdd + dv on one 50 MHz source of 50 ohm and 1 ns edges
* include
.include "@header@"
.include "@cells@"
* sources
vdd vdd 0 @vdd@
vbuf_a vdd_a 0 @vdd@  $ buffer a's supply: nominal
vbuf_b vdd_b 0 @vdd_b@  $ buffer b's supply: dv above
* the reference: a 50 MHz square with 1 ns edges from 50 ohm, into both buffers' inputs
vsrc ref_src 0 pulse(0 @vdd@ @first@ 1n 1n @high@ @period@)
rsrc ref_src ref_in 50
* ckfb for the detector loads: a bench edge 0.2 ns after ckref's, through an inverter on vdd (as in lock, the two
* edges close)
vfb fb_src 0 pulse(@vdd@ 0 @fb_delay@ 100p 100p @fb_high@ @period@)
xp_fb ckfb fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_fb ckfb fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* blocks and loads: each ckref into a BBPD and a DZD, each cklogic into an inverter of the logic's clock pin
xrefbuf_a ref_in ckref_a cklogic_a vdd_a 0 refbuf
xbbpd_a ckref_a ckfb early_a vdd 0 bbpd
xdzd_a ckref_a ckfb 0 dz_out_a dz_sign_a vdd 0 dzd
xp_la lg_a cklogic_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_la lg_a cklogic_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefbuf_b ref_in ckref_b cklogic_b vdd_b 0 refbuf
xbbpd_b ckref_b ckfb early_b vdd 0 bbpd
xdzd_b ckref_b ckfb 0 dz_out_b dz_sign_b vdd 0 dzd
xp_lb lg_b cklogic_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_lb lg_b cklogic_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* analysis
.save v(ref_in) v(ckref_a) v(ckref_b)
.tran 1p @stop@ 0 @max_step@
.control
set wr_singlescale
run
wrdata @wave@ v(ref_in) v(ckref_a) v(ckref_b)
.endc
.end
