// Directed bench of bb_filter: sign of the correction, integral and proportional paths,
// gear shift after gear_cycles quiet cycles and back on dz_out, clamps and hold, the band search's load.
`timescale 1ns/1ps
module tb_bb_filter;
  `include "check.svh"

  logic clk = 0, rst_n = 0, run = 1, early = 0, dz_out = 0;
  logic [11:0] alpha_acq = 12'h100, alpha_trk = 12'h040;   // 1 and 0.25 LSB a cycle
  logic [4:0]  beta_acq = 5'd4, beta_trk = 5'd2;
  logic [7:0]  gear_cycles = 8'd4;
  logic [7:0]  preset_fine = 8'd128;
  logic [7:0]  fine;
  logic        tracking;
  logic        load = 0;
  logic [7:0]  load_fine = 8'd64;

  bb_filter dut (.*);
  always #10 clk = ~clk;

  // Called at a falling edge; applies one cycle's inputs and checks fine after the edge.
  task automatic cycle_check(input bit e, input bit dz, input int fine_want, input string what);
    early = e; dz_out = dz;
    @(posedge clk); #1;
    check(fine == fine_want, $sformatf("%s: fine %0d, want %0d", what, fine, fine_want));
    @(negedge clk);
  endtask

  task automatic restart(input logic [7:0] preset);
    rst_n = 0; preset_fine = preset;
    @(posedge clk);
    @(negedge clk) rst_n = 1;
  endtask

  // fine after each cycle: integ (u8.8) rounded plus or minus beta
  int want_early_quiet [8] = '{133, 134, 135, 136, 134, 135, 135, 135};
  int want_late_quiet  [6] = '{128, 127, 126, 125, 127, 127};

  initial begin
    @(posedge clk); #1 check(fine == 128 && dut.integ == 16'h8000 && !tracking, "reset to preset");
    @(negedge clk) rst_n = 1;

    // early: fine rises; acquisition gains for 4 cycles, then tracking
    for (int k = 0; k < 8; k++) begin
      cycle_check(1, 0, want_early_quiet[k], $sformatf("early quiet %0d", k));
      if (k == 3) check(tracking, "tracking after 4 quiet cycles");
    end
    // dead zone: acquisition gains at once
    early = 1; dz_out = 1; #1 check(!tracking, "acquisition gains while dz_out");
    for (int k = 0; k < 3; k++) cycle_check(1, 1, 138 + k, $sformatf("early dz %0d", k));
    for (int k = 0; k < 3; k++) cycle_check(0, 1, 131 - k, $sformatf("late dz %0d", k));
    for (int k = 0; k < 6; k++) cycle_check(0, 0, want_late_quiet[k], $sformatf("late quiet %0d", k));

    // hold while not running
    run = 0;
    cycle_check(1, 0, 127, "hold 1");
    cycle_check(1, 1, 127, "hold 2");
    run = 1;

    // clamps: integ and fine stay within 0..255 (acquisition gains throughout, 8 LSB a cycle)
    gear_cycles = 8'd255; alpha_acq = 12'h800;
    restart(8'd250);
    for (int k = 0; k < 4; k++) cycle_check(1, 0, 255, $sformatf("clamp high %0d", k));
    check(dut.integ == 16'hFFFF, $sformatf("integ clamped at top: %h", dut.integ));
    restart(8'd3);
    for (int k = 0; k < 6; k++) cycle_check(0, 1, 0, $sformatf("clamp low %0d", k));
    check(dut.integ == 16'h0000, $sformatf("integ clamped at 0: %h", dut.integ));

    // load (band search): fine and the integral take load_fine whatever the detector says, then run from it
    load = 1;
    cycle_check(1, 0, 64, "load while early");
    cycle_check(0, 1, 64, "load while late and outside");
    check(dut.integ == 16'h4000 && !tracking, "integral loaded, acquisition gains");
    load = 0;
    cycle_check(1, 0, 64 + 8 + 4, "runs from the loaded code: +alpha 8, +beta 4");
    finish_checks("tb_bb_filter");
  end
endmodule
