// Directed bench of bb_filter: sign of the correction, integral and proportional paths,
// gear shift after gear_cycles quiet cycles and back on dz_out, clamps and hold, the band search's load.
`timescale 1ns/1ps
module tb_bb_filter;
  `include "check.svh"

  logic clk = 0, rst_n = 0, run = 1, early = 0, dz_out = 0;
  logic [11:0] alpha_acq = 12'h100, alpha_trk = 12'h040;   // 1 and 0.25 LSB a cycle
  logic [4:0]  beta_acq = 5'd4, beta_trk = 5'd2;
  logic [3:0]  beta_trk_frac = 4'd0;
  logic [7:0]  gear_cycles = 8'd4;
  logic [7:0]  preset_fine = 8'd128;
  logic [7:0]  fine;
  logic        tracking;
  logic        load = 0;
  logic        carry_enable = 0, coarse_bottom = 0, coarse_top = 0, carry_down, carry_up;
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

  // fine after each cycle: integ (u8.8) plus or minus beta through the first-order delta-sigma (whole codes
  // while the integral moves by whole LSBs; in tracking, 132.25 + 2, 132.5 + 2, ... leave 0.25, 0.75, 0.5, 0.5)
  int want_early_quiet [8] = '{133, 134, 135, 136, 134, 134, 135, 135};
  int want_late_quiet  [6] = '{128, 127, 126, 125, 127, 126};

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
    cycle_check(1, 0, 126, "hold 1");
    cycle_check(1, 1, 126, "hold 2");
    check(dut.residue == 8'd192, $sformatf("residue held: %0d", dut.residue));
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

    // carry: below fine 16 the integral moves up by 128 LSB (coarse one down), above 240 down by 128
    alpha_acq = 12'h100;
    restart(8'd15);
    carry_enable = 1;
    #1 check(carry_down && !carry_up, "fine 15: carry down");
    cycle_check(0, 0, 15 + 128 - 1 - 4, "carried: integral + 128, then late: -alpha 1, -beta 4");
    #1 check(!carry_down && !carry_up && dut.integ == 16'h8E00, $sformatf("no second carry: integ %h", dut.integ));
    restart(8'd241);
    #1 check(carry_up && !carry_down, "fine 241: carry up");
    coarse_top = 1; #1 check(!carry_up, "no carry up at coarse 511"); coarse_top = 0;
    cycle_check(1, 0, 241 - 128 + 1 + 4, "carried: integral - 128, then early: +alpha 1, +beta 4");
    restart(8'd10); coarse_bottom = 1;
    #1 check(!carry_down, "no carry down at coarse 0"); coarse_bottom = 0;
    run = 0; #1 check(!carry_down, "no carry while held"); run = 1;
    load = 1; #1 check(!carry_down, "no carry while loading"); load = 0;
    carry_enable = 0; #1 check(!carry_down, "no carry when disabled");
    finish_checks("tb_bb_filter");
  end
endmodule
