* DCO bench: the ring over PWL-stepped coarse and fine codes from a supply ramp, into the divider and the DCC
* include
.include "@header@"
.include "@cells@"
* options
* merge breakpoints closer than 1 ps: with the default a step at a code edge stalled at 1e-23 s
.option minbreak=1e-12
* sources
* the ring starts on the supply ramp, as on a chip (no .ic), or where such a run ended (warm start: .ic)
vdd vdd 0 @supply@
vdco vdd_dco 0 @supply@  $ the DCO's own supply, for its power
* code driver: one inverter from each PWL source, so the block sees real edges
.subckt code_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
* code sources: the complement of each bit, 80 ps edges, bit j's edges j * 10 ps late (17 coincident edges
* stall the time step), on whole picoseconds (near-equal breakpoints stall it too)
vsrc_c0 src_c0 0 PWL(@c0@)
xdrv_c0 src_c0 c0 vdd 0 code_driver
vsrc_c1 src_c1 0 PWL(@c1@)
xdrv_c1 src_c1 c1 vdd 0 code_driver
vsrc_c2 src_c2 0 PWL(@c2@)
xdrv_c2 src_c2 c2 vdd 0 code_driver
vsrc_c3 src_c3 0 PWL(@c3@)
xdrv_c3 src_c3 c3 vdd 0 code_driver
vsrc_c4 src_c4 0 PWL(@c4@)
xdrv_c4 src_c4 c4 vdd 0 code_driver
vsrc_c5 src_c5 0 PWL(@c5@)
xdrv_c5 src_c5 c5 vdd 0 code_driver
vsrc_c6 src_c6 0 PWL(@c6@)
xdrv_c6 src_c6 c6 vdd 0 code_driver
vsrc_c7 src_c7 0 PWL(@c7@)
xdrv_c7 src_c7 c7 vdd 0 code_driver
vsrc_c8 src_c8 0 PWL(@c8@)
xdrv_c8 src_c8 c8 vdd 0 code_driver
vsrc_f0 src_f0 0 PWL(@f0@)
xdrv_f0 src_f0 f0 vdd 0 code_driver
vsrc_f1 src_f1 0 PWL(@f1@)
xdrv_f1 src_f1 f1 vdd 0 code_driver
vsrc_f2 src_f2 0 PWL(@f2@)
xdrv_f2 src_f2 f2 vdd 0 code_driver
vsrc_f3 src_f3 0 PWL(@f3@)
xdrv_f3 src_f3 f3 vdd 0 code_driver
vsrc_f4 src_f4 0 PWL(@f4@)
xdrv_f4 src_f4 f4 vdd 0 code_driver
vsrc_f5 src_f5 0 PWL(@f5@)
xdrv_f5 src_f5 f5 vdd 0 code_driver
vsrc_f6 src_f6 0 PWL(@f6@)
xdrv_f6 src_f6 f6 vdd 0 code_driver
vsrc_f7 src_f7 0 PWL(@f7@)
xdrv_f7 src_f7 f7 vdd 0 code_driver
* block and loads
xdco c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd_dco 0 dco
* next stages: the divider's first cell and the duty-cycle corrector, plus the wire between
xload1 ckv 0 0 0 0 0 0 0 ck_div_out vdd 0 mmd
* the corrector's select at /1 (s0 s1 = 0), its sense tied to its own output
xload2 ckv dcc_out 0 0 dcc_out vdd 0 dcc
cw_ckv ckv 0 5f  $ ~25 um of met2 to both inputs at 0.2 fF/um
* other benches' stimuli (the noise bench's charge kicks into the ring), when given
@extra@@initial@* analysis
* the DCO bench's 12 ps step is T/57 at fmax at tt (T/47 at ff_hot), 15 ps where all codes are at coarse 64 or
* above: periods average to ~0.02 ps;
* the stop lies off the grid of code edges
.tran @tmax@ @stop@ @tstart@ @tmax@
* measures
.control
set wr_singlescale
run
@output@
.endc
.end
