// Bench of sulvo_logic: the cosim smoke sequence bit-true (same table as the ngspice deck; the first two
// cycles hold, the aid acts at cycles 8 and 13, held off in between), a written phase step, a jump over one
// period, lock.
`timescale 1ns/1ps
module tb_logic;
  `include "check.svh"

  logic clk = 0, rst_n = 0;
  logic early = 0, dz_out = 0, dz_sign = 0;
  logic [24:0] fcw = {5'd16, 20'h40000};                 // 16.25
  logic [8:0]  preset_coarse = 9'd256;
  logic [7:0]  preset_fine = 8'd128;
  logic [19:0] preset_acc = 20'h80000;
  logic [15:0] gain_taps = 16'h5400;                     // 10.5 taps a period
  logic [11:0] fine_per_tap = 12'h300;                   // 24 LSBs a tap
  logic [4:0][15:0] stage_weights = {16'd6144, 16'd3072, 16'd1536, 16'd768, 16'd384};   // 2^k taps
  logic [11:0] alpha_acq = 12'h100, alpha_trk = 12'h040;
  logic [4:0]  beta_acq = 5'd4, beta_trk = 5'd2;
  logic [3:0]  beta_trk_frac = 4'd0;
  logic [7:0]  gear_cycles = 8'd4;
  logic [19:0] lambda = 20'h40000;                       // 0.25 period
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

  // cycle inputs {early, dz_out, dz_sign} and outputs {coarse, fine, p, dc, df, fa_active}; cycles 0-1 hold
  // (their feedback edges run on the presets)
  int table_rows [20][9] = '{
    '{1,0,0, 256,128,16,5,6,0},  '{1,0,0, 256,128,16,5,6,0},  '{1,0,0, 256,133,16,7,21,0},
    '{1,0,0, 256,134,17,0,0,0},  '{1,0,0, 256,135,16,2,15,0},  '{1,0,0, 256,136,16,5,6,0},
    '{1,0,0, 256,134,16,7,21,0},  '{1,0,0, 256,134,17,0,0,0},  '{1,1,1, 257,138,16,2,15,1},
    '{1,1,1, 257,138,16,5,6,0},  '{1,1,1, 257,140,17,0,0,0},  '{0,1,0, 257,130,16,2,15,0},
    '{0,1,0, 257,130,16,5,6,0},  '{0,1,0, 256,128,16,7,21,1},  '{0,0,0, 256,128,17,0,0,0},
    '{0,0,0, 256,126,16,0,0,0},  '{0,0,0, 256,126,16,2,15,0},  '{0,0,0, 256,124,16,5,6,0},
    '{0,0,0, 256,127,16,7,21,0},  '{0,0,0, 256,126,17,0,0,0}};

  initial begin
    repeat (4) @(posedge clk);   // four edges in reset fill the DTC map
    @(negedge clk) rst_n = 1;
    for (int k = 0; k < 20; k++) begin
      early = table_rows[k][0][0]; dz_out = table_rows[k][1][0]; dz_sign = table_rows[k][2][0];
      @(posedge clk); #1;
      check(coarse == table_rows[k][3] && fine == table_rows[k][4] && p == table_rows[k][5] &&
            dc == table_rows[k][6] && df == table_rows[k][7] && fa_active == table_rows[k][8][0],
            $sformatf("cycle %0d: coarse %0d fine %0d p %0d dc %0d df %0d fa %0b", k, coarse, fine, p, dc, df, fa_active));
      @(negedge clk);
    end

    // written phase step of -0.875 period for one cycle: 0.5 + 0.25 - 0.875 = -0.125, carry -1;
    // residue 0.875 is 9.1875 taps: dc 9, df round(0.1875 * 24) = 5, leaving with p 15 two edges later
    {early, dz_out, dz_sign} = 3'b000;
    phase_add = -21'shE0000; phase_add_strobe = 1;
    @(posedge clk); #1 check(dut.acc == 20'hE0000, $sformatf("phase step -0.875: acc %h", dut.acc));
    @(negedge clk) phase_add_strobe = 0;
    @(posedge clk); #1 check(dut.acc == 20'h20000, "after the phase step");

    // aid jump + written step over one period: 0.125 + 0.25 + (0.25 + 0.999999) carries once
    @(negedge clk) begin
      phase_add = 21'shFFFFF; phase_add_strobe = 1; dz_out = 1; dz_sign = 1;
    end
    @(posedge clk); #1 check(dut.acc == 20'h9FFFF && fa_active && p == 15 && dc == 9 && df == 5,
                             $sformatf("jump over one period: acc %h; the phase step's p %0d dc %0d df %0d",
                                       dut.acc, p, dc, df));
    @(negedge clk) begin phase_add_strobe = 0; dz_out = 0; end
    @(posedge clk); #1 check(p == 17, $sformatf("the step after the phase step: p %0d", p));
    @(posedge clk); #1 check(p == 17, $sformatf("the jump's carry: p %0d", p));

    // lock at the top: 64 quiet cycles
    repeat (61) @(posedge clk);   // two quiet edges counted above
    #1 check(!locked, "not locked after 63 quiet cycles");
    @(posedge clk); #1 check(locked && !lol && !fa_active, "locked after 64");
    finish_checks("tb_logic");
  end
endmodule
