# OpenROAD flow configuration of the logic (sulvo_top) on sky130hd; the bench sets WORK_HOME to its run folder.
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = sulvo_top
export DESIGN_NICKNAME = sulvo_top
export PLATFORM        = sky130hd

# the kit's gated-clock cell in place of the behavioural clock gate
export VERILOG_FILES = $(filter-out %/clock_gate.sv,$(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))) $(FLOW_DIR)/clock_gate.v
export SDC_FILE      = $(FLOW_DIR)/sulvo_top.sdc
# packed 2-D arrays (weights[4:0][15:0]) need the slang front end
export SYNTH_HDL_FRONTEND = slang
# abc maps adders to slow ripple chains on sky130hd (Booth multipliers came out 30 % larger here), and its generic
# pass ran over 4 minutes on the 19 000-cell logic without ending (the whole synthesis takes 45 s without it)
export SYNTH_ARGS = -noabc
# Han-Carlson carry lookahead in place of the stock Kogge-Stone: about 1 000 cells fewer on the lean logic (9 375
# against 10 435 after synthesis), one prefix level more (the gain LMS closes at ss with +1.28 ns on the synthesis
# netlist); the stock Brent-Kung missed there by 1.24 ns. -noabc repeats SYNTH_ARGS: any value drops the stock map.
export SYNTH_OPERATIONS_ARGS = -noabc -extra-map +/choices/han-carlson.v
# the liberty mapping's delay target: the stock one is read from a literal -period in the SDC, which has $period
export ABC_CLOCK_PERIOD_IN_PS = 20000

# clock tree without dummy loads at its leaves and without delay buffers that balance the gated clocks' latency
# against the free clock's: 154 clock buffers for 238, 0.18 mW less in tracking at the clock tree's stage (hold
# repair inserted 124 buffers either way). clkbuf_8 at the root and the branch points and clkbuf_4 at the sink
# clusters, clusters of up to 60 sinks within 150 um (the stock choice was clkbuf_16 throughout, clusters of 30
# within 50 um): 134 buffers for 156 and the tree's power 1.03 -> 0.53 mW in tracking at the clock tree's stage
# (flow note, attempt 3)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -delay_buffer_derate 0 \
                  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8} -root_buf sky130_fd_sc_hd__clkbuf_8 \
                  -sink_clustering_buffer sky130_fd_sc_hd__clkbuf_4 -sink_clustering_size 60 \
                  -sink_clustering_max_diameter 150
# input ports buffered (the buffers' delay counts toward the APB inputs' hold), outputs not: each output drives the
# port's 0.01 pF (sulvo_top.sdc) from its own flop or gate, 72 buffers fewer
export BUFFER_PORTS_ARGS = -inputs
# repair and report at both sign-off corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
# Setup repair to +0.1 ns now that the DTC map runs in two stages (it stopped at -40 ns while the map's path missed
# by about two periods)
export SETUP_SLACK_MARGIN = 0.1
# Setup repair after the clock tree and again after global route (the wires cost 2 ns at the slow corner: -2.0 ns at
# global route after +0.02 at the clock tree); none at floorplan (remove_buffers instead). On every failing endpoint
# (22 at the clock tree) and with the last-gasp pass: on the worst 5 % it worked one endpoint and stopped at
# -0.29 ns there, -0.055 ns at global route.
export TNS_END_PERCENT         = 100
export SKIP_LAST_GASP          = 0
export REMOVE_ABC_BUFFERS      = 1
export SKIP_INCREMENTAL_REPAIR = 0
export GPL_TIMING_DRIVEN       = 0
# no routability-driven placement: against the reduced met1/met2 capacities (fastroute.tcl) it ran its 12 rounds
# without reaching its target (142 s of the 148-s global placement step on an 11 000-cell logic), where global route found
# no overflow
export GPL_ROUTABILITY_DRIVEN  = 0

# 40 %: at 45 % the 9 400-cell logic's incremental global route after its repair overflowed by 1-2 tracks
# around the register bank's gated clocks (GRT-0116)
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

export OR_SEED = 1

# global route's layers and capacities (met1 and met2 reduced for pin access)
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Antenna repair: the stock repair after detailed route, its incremental route on the first route's access points
# (flow/detail_route_post.tcl). A margin at global route added 121 diodes at 40 % (the nets that still needed diodes
# after detailed route had read 14-43 % of their limits on global route's estimate); a 20 % margin in the post-route
# rounds put 30-41 diodes and cost more than the stock loop's one round of 4 (flow note).
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(FLOW_DIR)/detail_route_post.tcl

# the stock arguments, with the detailed router's DRC report written after every pass instead of every fifth
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 1
