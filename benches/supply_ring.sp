* DCO supply transfer: DCOs at one code near 812.5 MHz from a supply ramp, one at the nominal rails and each other with one rail dv above
* include
.include "@header@"
.include "@cells@"
* options
.option minbreak=1e-12
* sources: the code drivers on vdd, each DCO's supplies its own (ramped, as on a chip: no .ic)
vdd vdd 0 PWL(0 0 @ramp@ @vdd@)
@supplies@
* code driver: one inverter from each source, so the blocks see real edges; held codes, shared by the DCOs
.subckt code_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
@drivers@
* blocks and loads: each ckv into the divider's first cell and the duty-cycle corrector (on vdd), with the wire
@blocks@
* analysis: 50 steps a period; both DCOs share the time points, so the steps' error is common to their periods
.save @probes@
.tran @tmax@ @stop@ 0 @tmax@
.control
set wr_singlescale
run
wrdata @wave@ @probes@
.endc
.end
