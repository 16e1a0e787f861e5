# Timing of the logic (sulvo_top) against the analog blocks and the SoC's APB; read by the flow and the flow bench.
set period 20.0
# clk is the inverted 50 MHz reference: its rising edge is the reference's falling edge
create_clock -name clk -period $period [get_ports clk]

# the logic's inputs come from cell drivers and its outputs load one block input or SoC gate
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# early, dz_out, dz_sign: latched by the BBPD and DZD at the reference's rising edge (10 ns after clk's) and
# reaching the logic a detector delay (2 ns) later; the latches hold them until the next reference edge
set detectors [get_ports {early dz_out dz_sign}]
set_input_delay -clock clk -max 12.0 $detectors
set_input_delay -clock clk -min 10.0 $detectors

# p (MMD, next output edge) and dc/df (DTC, next ckfb falling edge) load from about 10 ns after clk's edge: due
# within 9 ns. The DCO codes, restart, post-divider select and flags are sampled at the next reference edge: the same.
# The previous load was 11 ns before this edge, so the -min of 11 leaves hold far from binding.
set_output_delay -clock clk 11.0 [get_ports {p[*] dc[*] df[*] coarse[*] fine[*] restart postdiv_sel[*] locked error}]

# APB from the SoC's registers on clk: 40 % of the period each way; a SoC register may launch or capture right at
# the edge, so hold counts from zero
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_out [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock clk -max [expr 0.4 * $period] $apb_in
set_input_delay -clock clk -min 0.0 $apb_in
set_output_delay -clock clk -max [expr 0.4 * $period] $apb_out
set_output_delay -clock clk -min 0.0 $apb_out

# rst_pin_n is asynchronous to clk and reaches only reset_sync's registers, which assert at once and release
# on the sixth clk edge: no clk edge bounds it, so a false path (a 50 % input delay would time a meaningless
# recovery check against an arbitrary edge)
set_false_path -from [get_ports rst_pin_n]

# 5 % on-chip variation on cells and nets, early and late, in the flow's repair and at sign-off
set_timing_derate -early 0.95
set_timing_derate -late 1.05
