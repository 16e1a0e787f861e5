// Stimulus player for the model-vs-RTL comparison (tests/test_model_rtl.py): settings.hex holds the registers,
// stimulus.hex one word a cycle; prints every output of sulvo_logic after each clock edge.
// stimulus word: {fcw[24:0], phase_add[20:0], clear_error, phase_add_strobe, rst_n, dz_sign, dz_out, early}
`timescale 1ns/1ps
module tb_compare;
  localparam int SETTINGS = 24;       // 18 registers, the 5 stage weights, then the cycle count
  localparam int MAX_CYCLES = 20000;

  logic [31:0] settings [SETTINGS];
  logic [51:0] stimulus [MAX_CYCLES];

  logic clk = 0, rst_n, early, dz_out, dz_sign;
  logic [24:0] fcw;
  logic [8:0]  preset_coarse;
  logic [7:0]  preset_fine;
  logic [19:0] preset_acc;
  logic [15:0] gain_taps;
  logic [11:0] fine_per_tap, alpha_acq, alpha_trk;
  logic [4:0]  beta_acq, beta_trk;
  logic [3:0]  beta_trk_frac;
  logic [7:0]  gear_cycles;
  logic [19:0] lambda;
  logic        fa_enable;
  logic signed [20:0] phase_add;
  logic        phase_add_strobe, clear_error;
  logic        preset_start, lms_enable, relock_enable, carry_enable;
  logic [7:0]  search_wait;
  logic [3:0]  mu_g, mu_w;
  logic [1:0]  lms_hp;
  logic [4:0][15:0] stage_weights, weights_now;
  logic [8:0]  coarse;
  logic [7:0]  fine;
  logic [4:0]  p, dc;
  logic [6:0]  df;
  logic        locked, lol, fa_active, error;
  logic        restart, cal_error;
  logic [2:0]  state;
  logic [15:0] gain_now;
  logic [11:0] ratio_now;

  sulvo_logic dut (.*);
  always #10 clk = ~clk;

  int cycles;
  initial begin
    $readmemh("settings.hex", settings);
    $readmemh("stimulus.hex", stimulus);
    {fcw, preset_coarse, preset_fine, preset_acc} = {settings[0][24:0], settings[1][8:0], settings[2][7:0],
                                                     settings[3][19:0]};   // fcw: then from the stimulus
    {gain_taps, fine_per_tap, alpha_acq, beta_acq} = {settings[4][15:0], settings[5][11:0], settings[6][11:0],
                                                      settings[7][4:0]};
    {alpha_trk, beta_trk, beta_trk_frac} = {settings[8][11:0], settings[9][4:0], settings[9][11:8]};
    {gear_cycles, lambda, fa_enable} = {settings[10][7:0], settings[11][19:0], settings[12][0]};
    {preset_start, lms_enable, relock_enable, carry_enable} = {settings[13][0], settings[14][0], settings[15][0],
                                                             settings[15][1]};
    {search_wait, mu_g, mu_w, lms_hp} = {settings[16][7:0], settings[17][3:0], settings[17][7:4], settings[17][9:8]};
    for (int k = 0; k < 5; k++) stage_weights[k] = settings[18 + k][15:0];
    cycles = (settings[23] > MAX_CYCLES) ? MAX_CYCLES : int'(settings[23]);
    @(negedge clk);
    for (int k = 0; k < cycles; k++) begin
      {fcw, phase_add, clear_error, phase_add_strobe, rst_n, dz_sign, dz_out, early} = stimulus[k];
      @(posedge clk); #1;
      $display("out %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", k, coarse, fine,
               p, dc, df, locked, lol, fa_active, error, restart, cal_error, state, gain_now, ratio_now,
               weights_now[0], weights_now[1], weights_now[2], weights_now[3], weights_now[4]);
      @(negedge clk);
    end
    $display("done %0d", cycles);
    $finish;
  end
endmodule
