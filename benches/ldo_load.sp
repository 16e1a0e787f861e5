* LDO bench, the ring's load: DCO instances each on a stiff bench rail (0/0 at two rail voltages, 511/255 at one)
* include
.include "@header@"
.include "@cells@"
* options
.option minbreak=1e-12
* sources
* vdd: the corner's supply (code drivers; the redesigned DCO's own vdd pins), ramped as on a chip
vdd vdd 0 PWL(0 0 @ramp@ @vdd@)
* stiff bench rails, one a DCO instance: the rail current is the measurement
@rails@
* code levels: one bench inverter each on vdd, so the code pins see real drivers
xpz code0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnz code0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo code1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno code1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* blocks and loads: each ckv into a bench inverter like the divider's first input and ~20 fF of wire and corrector
@instances@
* analysis
.tran @tmax@ @stop@ 0 @tmax@
* measures
.control
set wr_singlescale
run
wrdata @data@ @probes@
.endc
.end
