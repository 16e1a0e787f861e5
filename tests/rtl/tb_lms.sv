// Directed bench of lms: update signs with the residue one register late, step 2^mu, freeze after the aid,
// none at integer N, clamps and cal_error, the rescale at a word change, the aid hold after it.
`timescale 1ns/1ps
module tb_lms;
  `include "check.svh"

  logic        clk = 0, rst_n = 0, run = 1, early = 0, dz_out = 0, aid_step = 0, q_half = 0, rem_half = 0;
  logic [24:0] fcw = {5'd16, 20'h40000};                 // 16.25
  logic [15:0] preset_gain = 16'h5400;                   // 10.5 taps
  logic [11:0] preset_ratio = 12'h300;                   // 24 LSBs a tap
  logic [3:0]  mu_g = 4'd3, mu_r = 4'd2;                 // steps 4 and 2 LSB
  logic [24:0] fcw_active;
  logic [15:0] gain_taps;
  logic [11:0] fine_per_tap;
  logic        rescaling, aid_hold, cal_error;

  lms dut (.*);
  always #10 clk = ~clk;

  // one cycle: inputs set after the falling edge, outputs read after the rising edge
  task automatic cycle(input bit e, input bit q, input bit r);
    early = e; q_half = q; rem_half = r;
    @(posedge clk); #1;
    @(negedge clk);
  endtask

  int g0, r0;
  initial begin
    repeat (2) @(posedge clk);
    #1 check(gain_taps == 16'h5400 && fine_per_tap == 12'h300 && fcw_active == fcw && !cal_error, "reset: presets");
    @(negedge clk) rst_n = 1;

    // residue signs reach the update one cycle late: the first cycle's update uses the reset's zeros
    cycle(1, 1, 1);
    check(gain_taps == 16'h5400 - 4 && fine_per_tap == 12'h300 - 2, "early with q < 1/2 (reset's): down");
    cycle(1, 0, 0);
    check(gain_taps == 16'h5400 && fine_per_tap == 12'h300, "early with q >= 1/2: g up by 4, r up by 2");
    cycle(0, 0, 1);
    check(gain_taps == 16'h5400 + 4 && fine_per_tap == 12'h300 + 2, "late with q < 1/2: up");
    cycle(0, 1, 1);
    check(gain_taps == 16'h5400 + 8 && fine_per_tap == 12'h300, "late, q < 1/2 and rem >= 1/2: g up, r down");

    // freeze: the aid's cycle and 32 after
    g0 = gain_taps;
    aid_step = 1; cycle(1, 1, 1); aid_step = 0;
    for (int k = 0; k < 32; k++) cycle(1, 1, 1);
    check(gain_taps == g0, $sformatf("frozen 33 cycles: %h", gain_taps));
    cycle(1, 1, 1);
    check(gain_taps == g0 + 4, "runs again after the freeze");
    run = 0; cycle(1, 1, 1); check(gain_taps == g0 + 4, "held while not run"); run = 1;

    // clamp: cal_error
    mu_g = 4'd15;
    cycle(1, 1, 1);
    cycle(1, 1, 1);
    check(!cal_error && gain_taps == 16'hd40c, "two steps of 2^14 below the clamp");
    cycle(1, 1, 1);
    check(gain_taps == 16'hffff && cal_error, $sformatf("clamped at the top: %h, cal_error", gain_taps));
    rst_n = 0; mu_g = 4'd3; cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
    check(!cal_error && gain_taps == 16'h5400, "reset clears cal_error");

    // word change to 12.5: g rescaled by 16.25 / 12.5, the new word in use 19 cycles later, no update meanwhile
    run = 0;
    fcw = {5'd12, 20'h80000};
    cycle(0, 0, 0);
    check(rescaling && fcw_active == {5'd16, 20'h40000}, "rescaling, old word still in use");
    for (int k = 0; k < 17; k++) cycle(0, 0, 0);
    check(rescaling, "rescaling for 18 cycles");
    cycle(0, 0, 0);
    check(!rescaling && fcw_active == fcw && gain_taps == 16'h6d33,
          $sformatf("rescaled: g %h (want 6d33 = floor(0x5400 * 1.3)), word %h", gain_taps, fcw_active));
    // hop: after 64 cycles without an aid action the aid is held, until 32 cycles inside the window
    for (int k = 0; k < 63; k++) cycle(0, 0, 0);
    check(!aid_hold, "not held after 63 idle cycles");
    cycle(0, 0, 0);
    check(aid_hold, "held after 64 idle cycles");
    dz_out = 1; for (int k = 0; k < 10; k++) cycle(0, 0, 0); dz_out = 0;
    for (int k = 0; k < 31; k++) cycle(0, 0, 0);
    check(aid_hold, "still held after 31 cycles inside");
    cycle(0, 0, 0);
    check(!aid_hold, "released after 32 cycles inside");
    // integer word: no update, no hold after its rescale
    run = 1; fcw = {5'd20, 20'h0};
    for (int k = 0; k < 19; k++) cycle(0, 0, 0);
    g0 = gain_taps;
    check(fcw_active == fcw && gain_taps == 16'(27955 * 125 / 200), $sformatf("to 20.0: g %0d", gain_taps));
    for (int k = 0; k < 100; k++) cycle(1, 1, 1);
    check(gain_taps == g0 && !aid_hold, "integer N: no LMS, no hold");
    // mu = 0: that gain stays
    fcw = {5'd16, 20'h40000};
    for (int k = 0; k < 19; k++) cycle(0, 0, 0);
    mu_r = 4'd0; g0 = gain_taps; r0 = fine_per_tap;
    for (int k = 0; k < 80; k++) cycle(k[0], k[1], k[2]);
    check(fine_per_tap == r0 && gain_taps != g0, "mu_r = 0: r held, g calibrated");
    finish_checks("tb_lms");
  end
endmodule
