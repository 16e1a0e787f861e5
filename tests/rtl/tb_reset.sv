// Reset bench of sulvo_logic: every output bit known and at its preset after four edges in reset,
// and still known after running. Prints the counts (the reset bench, sulvo/benches/reset.py, makes the figures).
`timescale 1ns/1ps
module tb_reset;
  `include "check.svh"

  logic clk = 0, rst_n = 0;
  logic early = 0, dz_out = 0, dz_sign = 0;
  logic [24:0] fcw = {5'd16, 20'h40000};
  logic [8:0]  preset_coarse = 9'd300;
  logic [7:0]  preset_fine = 8'd77;
  logic [19:0] preset_acc = 20'h80000;
  logic [15:0] gain_taps = 16'h5400;
  logic [11:0] fine_per_tap = 12'h300;
  logic [4:0][15:0] stage_weights = {16'd6144, 16'd3072, 16'd1536, 16'd768, 16'd384};   // 2^k taps
  logic [11:0] alpha_acq = 12'h100, alpha_trk = 12'h040;
  logic [4:0]  beta_acq = 5'd4, beta_trk = 5'd2;
  logic [3:0]  beta_trk_frac = 4'd0;
  logic [7:0]  gear_cycles = 8'd4;
  logic [19:0] lambda = 20'h40000;
  logic        fa_enable = 1;
  logic signed [20:0] phase_add = 0;
  logic        phase_add_strobe = 0;
  logic        clear_error = 0;
  logic        preset_start = 1, lms_enable = 0, relock_enable = 0, carry_enable = 0;
  logic [7:0]  search_wait = 8'd32;
  logic [3:0]  mu_g = 4'd0, mu_w = 4'd0;
  logic [1:0]  lms_hp = 2'd2;
  logic [8:0]  coarse;
  logic [7:0]  fine;
  logic [4:0]  p, dc;
  logic [6:0]  df;
  logic        locked, lol, fa_active, error;
  logic        restart, cal_error;
  logic [2:0]  state;
  logic [15:0] gain_now;
  logic [11:0] ratio_now;
  logic [4:0][15:0] weights_now;

  sulvo_logic dut (.*);
  always #10 clk = ~clk;

  wire [$bits({weights_now, ratio_now, gain_now, state, cal_error, restart, error, fa_active, lol, locked, df, dc, p, fine,
               coarse})-1:0] outputs =
      {weights_now, ratio_now, gain_now, state, cal_error, restart, error, fa_active, lol, locked, df, dc, p, fine, coarse};

  function automatic int unknown_bits(input logic [$bits(outputs)-1:0] v);
    return $countbits(v, 1'bx, 1'bz);
  endfunction

  int unknown_after_reset;

  initial begin
    #1 check(unknown_bits(outputs) > 0, "outputs unknown before the first edge (bench sanity)");
    repeat (4) @(posedge clk);   // the reset is synchronous and covers four edges (reset_sync): the DTC map fills
    #1 unknown_after_reset = unknown_bits(outputs);
    check(unknown_after_reset == 0, $sformatf("%0d output bits unknown after four edges in reset", unknown_after_reset));
    check(coarse == 300 && fine == 77 && p == 16, "coarse, fine, p at preset");
    check(dc == 5 && df == 6, "dc, df from the preset residue (0.5 * 10.5 taps)");
    check(!locked && !lol && !fa_active && !error && !cal_error && !restart, "flags clear");
    check(state == 3'd4 && gain_now == 16'h5400 && ratio_now == 12'h300, "preset start: tracking, preset gains");
    $display("reset.unknown_outputs = %0d", unknown_after_reset);
    $display("reset.outputs_checked = %0d", $bits(outputs));

    @(negedge clk) rst_n = 1;
    for (int k = 0; k < 40; k++) begin
      early = k[0]; dz_out = (k % 7 == 0); dz_sign = k[1];
      @(posedge clk); #1;
      check(unknown_bits(outputs) == 0, $sformatf("output bits unknown in cycle %0d", k));
      @(negedge clk);
    end
    finish_checks("tb_reset");
  end
endmodule
