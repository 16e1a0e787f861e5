* DTC supply transfer: two DTCs at vdd and vdd + dv from one ckdiv_rt source, one code a 50 MHz period, each loaded by its detectors
* include
.include "@header@"
.include "@cells@"
* options
.option trtol=0.2  $ as the DTC bench: idle steps at the .tran's max step, trtol sets the edge steps
* sources
vdd vdd 0 @vdd@
vdtc_a vdd_a 0 @vdd@  $ DTC a's own supply: nominal
vdtc_b vdd_b 0 @vdd_b@  $ DTC b's own supply: dv above
* ckdiv_rt: 10 ns high at 50 MHz, 50 ps edges, through an inverter of the retime output's size for each DTC (on vdd);
* the first rise runs on the latch's power-up code and is not measured
vck ck_src 0 pulse(@vdd@ 0 @ck_delay@ 50p 50p @high@ @period@)
xp_cka ckdiv_rt_a ck_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_cka ckdiv_rt_a ck_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ckb ckdiv_rt_b ck_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ckb ckdiv_rt_b ck_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ckref for the detector loads, rising mid-idle so their kick-back misses the timed edge
vref ref_src 0 pulse(@vdd@ 0 @ref_delay@ 100p 100p @ref_high@ @period@)
xp_ref ckref ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ref ckref ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* code bits: inverted PWL through one inverter each (on vdd), shared by both DTCs, each code from 5 ns after its
* ckdiv_rt rise, while the latch is shut
.subckt code_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
@drivers@
* blocks and loads: each ckfb into one BBPD and one DZD on vdd
xdtc_a ckdiv_rt_a dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 df5 df6 ckfb_a vdd_a 0 dtc
xbbpd_a ckref ckfb_a early_a vdd 0 bbpd
xdzd_a ckref ckfb_a 0 dz_out_a dz_sign_a vdd 0 dzd
xdtc_b ckdiv_rt_b dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 df5 df6 ckfb_b vdd_b 0 dtc
xbbpd_b ckref ckfb_b early_b vdd 0 bbpd
xdzd_b ckref ckfb_b 0 dz_out_b dz_sign_b vdd 0 dzd
* analysis
.save v(ckdiv_rt_a) v(ckfb_a) v(ckdiv_rt_b) v(ckfb_b)
.tran 1p @stop@ 0 @max_step@
.control
set wr_singlescale
run
wrdata @wave@ v(ckdiv_rt_a) v(ckfb_a) v(ckdiv_rt_b) v(ckfb_b)
.endc
.end
