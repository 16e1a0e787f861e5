* Post-divider bench: 1000 MHz through a driver inverter, s1 s0 stepped 00, 01, 10, 11, 00, into the output buffer and 200 fF
* include
.include "@header@"
.include "@cells@"
* sources
vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vdd_ob vdd_ob 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0.2n @edge@ @edge@ @high@ @period@)
xdrv_p ckin src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_n ckin src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* selects: each PWL through a transistor inverter, so the PWL carries the complement of the bit; its steps
* lie 0.37 ns off the input edges
vsel_s1 sel_s1_b 0 pwl(@s1@)
xsel_s1_p s1 sel_s1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_s1_n s1 sel_s1_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsel_s0 sel_s0_b 0 pwl(@s0@)
xsel_s0_p s0 sel_s0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_s0_n s0 sel_s0_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* block and loads
xpd ckin s0 s1 pd_out vdd_pd 0 postdiv
xob pd_out clk_out vdd_ob 0 outbuf
cpad clk_out 0 200f  $ pad and next-stage load stand-in
* analysis
* at most 10 ps, T/100: periods to ~0.1 ps, edges for the 10-90 % times
.tran 5p @stop@ 0 10p
* measures
.control
set wr_singlescale
run
wrdata @data_file@ v(ckin) v(pd_out) v(clk_out) i(vdd_pd) i(vdd_ob)
.endc
.end
