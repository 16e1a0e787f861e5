// Directed bench of regs: reset values, write and read back of every setting, pslverr on unmapped addresses,
// on writes to status and on values out of range (each refused, the old word kept, its bounds taken), the
// one-cycle clear_error strobe, status fields in their bits.
`timescale 1ns/1ps
module tb_regs;
  `include "check.svh"

  logic        clk = 0, rst_n = 0, psel = 0, penable = 0, pwrite = 0;
  logic [7:0]  paddr = 0;
  logic [31:0] pwdata = 0, prdata;
  logic        pready, pslverr;
  logic        locked = 1, lol = 0, error = 1, cal_error = 0, fa_active = 1;
  logic [2:0]  state = 3'd4;
  logic [8:0]  coarse = 9'd300;
  logic [7:0]  fine = 8'd77;
  logic [4:0]  p = 5'd17;
  logic [15:0] gain_now = 16'hbeef;
  logic [11:0] ratio_now = 12'h123;
  logic [4:0][15:0] weights_now = {16'h4444, 16'h3333, 16'h2222, 16'h1111, 16'h0000};
  logic [4:0][15:0] stage_weights;
  logic [24:0] fcw;
  logic [8:0]  preset_coarse;
  logic [7:0]  preset_fine, gear_cycles, search_wait;
  logic [19:0] preset_acc, lambda;
  logic [15:0] gain_taps;
  logic [11:0] fine_per_tap, alpha_acq, alpha_trk;
  logic [4:0]  beta_acq, beta_trk;
  logic [3:0]  beta_trk_frac;
  logic [3:0]  mu_g, mu_w;
  logic [1:0]  lms_hp;
  logic        fa_enable, lms_enable, preset_start, relock_enable, carry_enable, clear_error;
  logic [1:0]  postdiv_sel;
  logic        loop_reset;
  int          seen;

  regs dut (.*);
  always #10 clk = ~clk;

  task automatic apb_write(input logic [7:0] a, input logic [31:0] d, output bit err);
    @(negedge clk) begin psel = 1; pwrite = 1; paddr = a; pwdata = d; penable = 0; end
    @(negedge clk) penable = 1;
    #1 err = pslverr;
    @(posedge clk); #1;
    @(negedge clk) begin psel = 0; penable = 0; pwrite = 0; end
  endtask

  task automatic apb_read(input logic [7:0] a, output logic [31:0] d, output bit err);
    @(negedge clk) begin psel = 1; pwrite = 0; paddr = a; penable = 0; end
    @(negedge clk) penable = 1;
    #1 begin d = prdata; err = pslverr; end
    @(negedge clk) begin psel = 0; penable = 0; end
  endtask

  logic [31:0] d;
  bit err;

  // a write out of range: pslverr, and the word reads back as before
  task automatic refused(input logic [7:0] a, input logic [31:0] value, input string what);
    logic [31:0] old_word, new_word;
    bit write_err, read_err;
    apb_read(a, old_word, read_err);
    apb_write(a, value, write_err);
    apb_read(a, new_word, read_err);
    check(write_err && new_word == old_word, $sformatf("%s: pslverr %0d, %h kept (reads %h)", what, write_err, old_word, new_word));
  endtask

  // a write at a range's bound: no pslverr, the word taken
  task automatic taken(input logic [7:0] a, input logic [31:0] value, input logic [31:0] mask, input string what);
    logic [31:0] new_word;
    bit write_err, read_err;
    apb_write(a, value, write_err);
    apb_read(a, new_word, read_err);
    check(!write_err && new_word == (value & mask), $sformatf("%s: pslverr %0d, reads %h", what, write_err, new_word));
  endtask
  logic [7:0]  addresses [13] = '{8'h00, 8'h04, 8'h08, 8'h0C, 8'h10, 8'h14, 8'h18, 8'h1C, 8'h20, 8'h24,
                                  8'h38, 8'h3C, 8'h40};
  logic [31:0] patterns  [13] = '{32'h0125_5555, 32'h00AA_01AA, 32'h000A_5A5A, 32'h0ABC_1234, 32'h0015_0ABC,
                                  32'h9A1B_9DEF, 32'h0005_A5A5, 32'h0000_01C3, 32'h0000_2119, 32'h0000_0002,
                                  32'h1357_2468, 32'h9BDF_ACE0, 32'h7777_8642};
  logic [31:0] masks     [13] = '{32'h01FF_FFFF, 32'h00FF_01FF, 32'h000F_FFFF, 32'h0FFF_FFFF, 32'h001F_0FFF,
                                  32'hFF1F_FFFF, 32'h000F_FFFF, 32'h0000_03FF, 32'h0000_FF1F, 32'h0000_0003,
                                  32'hFFFF_FFFF, 32'hFFFF_FFFF, 32'h0000_FFFF};

  initial begin
    repeat (2) @(posedge clk);
    #1 check(fcw == {5'd16, 20'h40000} && preset_coarse == 256 && gain_taps == 16'd23674 && !preset_start &&
             fa_enable && lms_enable && relock_enable && carry_enable && search_wait == 32 && mu_g == 7 && mu_w == 2 &&
             lms_hp == 3 && !clear_error, "reset values: 16.25, cold start, LMS on, the gain's on the high-passed residue");
    check(stage_weights == {16'd17680, 16'd8840, 16'd4420, 16'd2210, 16'd1105} && fine_per_tap == 12'd2210,
          "reset weights: 2^k taps of 69.06 LSBs");
    check(alpha_acq == 496 && beta_acq == 31 && alpha_trk == 24 && beta_trk == 1 && beta_trk_frac == 8 &&
          gear_cycles == 64, "reset gains: 31 LSB acquisition step, 1.5 fine LSB in tracking");
    check(pready && !pslverr, "pready, no error when idle");
    rst_n = 1;
    foreach (addresses[i]) begin
      apb_write(addresses[i], patterns[i], err);
      check(!err, $sformatf("write %h accepted", addresses[i]));
      apb_read(addresses[i], d, err);
      check(!err && d == (patterns[i] & masks[i]), $sformatf("read back %h: %h, want %h", addresses[i], d,
                                                            patterns[i] & masks[i]));
    end
    check(fcw == 25'h125_5555 && preset_coarse == 9'h1AA && preset_fine == 8'hAA && gain_taps == 16'h1234 &&
          fine_per_tap == 12'hABC && beta_acq == 5'h15 && alpha_acq == 12'hABC && gear_cycles == 8'h9A &&
          beta_trk == 5'h1B && beta_trk_frac == 4'h9 && alpha_trk == 12'hDEF && lambda == 20'h5A5A5 && mu_w == 4'hC && mu_g == 4'h3 &&
          lms_hp == 2'd1 &&
          search_wait == 8'h21 && carry_enable && relock_enable && !preset_start && !lms_enable && fa_enable && postdiv_sel == 2,
          "fields on their ports");
    check(stage_weights == {16'h8642, 16'h9BDF, 16'hACE0, 16'h1357, 16'h2468}, "weights on their port");
    apb_read(8'h2C, d, err);
    check(!err && d == {7'd0, 9'd300, 5'd0, 3'd4, 3'd0, 5'b10101}, $sformatf("status 2C: %h", d));
    apb_read(8'h30, d, err);
    check(!err && d == 32'h0123_beef, $sformatf("status 30: %h", d));
    apb_read(8'h34, d, err);
    check(!err && d == {19'd0, 5'd17, 8'd77}, $sformatf("status 34: %h", d));
    apb_read(8'h44, d, err);
    check(!err && d == 32'h1111_0000, $sformatf("status 44: %h", d));
    apb_read(8'h48, d, err);
    check(!err && d == 32'h3333_2222, $sformatf("status 48: %h", d));
    apb_read(8'h4C, d, err);
    check(!err && d == 32'h0000_4444, $sformatf("status 4C: %h", d));
    apb_write(8'h2C, 32'hffff_ffff, err);
    check(err, "write to status: pslverr");
    apb_write(8'h44, 32'hffff_ffff, err);
    check(err, "write to weight status: pslverr");
    apb_read(8'h50, d, err);
    check(err && d == 0, "unmapped read: pslverr");
    apb_write(8'h02, 32'h1, err);
    check(err && fcw == 25'h125_5555, "unaligned write: pslverr, nothing written");
    // values out of range: pslverr, the old word kept; the bounds themselves taken
    refused(8'h00, {5'd9, 20'hFFFFF}, "fcw below 10.0");
    refused(8'h00, {5'd20, 20'h00001}, "fcw above 20.0");
    refused(8'h00, {5'd31, 20'h40000}, "fcw past the divider's range");
    refused(8'h00, 32'h0, "fcw 0");
    taken(8'h00, {5'd10, 20'h0}, 32'h01FF_FFFF, "fcw 10.0");
    taken(8'h00, {5'd20, 20'h0}, 32'h01FF_FFFF, "fcw 20.0");
    refused(8'h20, 32'h0000_0219, "search_wait 2");
    refused(8'h20, 32'h0000_0019, "search_wait 0");
    taken(8'h20, 32'h0000_0319, 32'h0000_FF1F, "search_wait 3");
    refused(8'h1C, 32'h0000_020D, "mu_g 13");
    refused(8'h1C, 32'h0000_02F6, "mu_w 15");
    taken(8'h1C, 32'h0000_01CC, 32'h0000_03FF, "mu_g and mu_w 12");
    refused(8'h0C, 32'h08A2_0000, "gain_taps 0");
    refused(8'h0C, 32'h0000_5C7A, "fine_per_tap 0");
    refused(8'h10, 32'h0012_0000, "alpha_acq 0");
    refused(8'h14, 32'h4001_0000, "alpha_trk 0");
    refused(8'h38, 32'h08A2_0000, "stage_weight0 0");
    refused(8'h38, 32'h0000_0451, "stage_weight1 0");
    refused(8'h3C, 32'h2288_0000, "stage_weight2 0");
    refused(8'h3C, 32'h0000_1144, "stage_weight3 0");
    refused(8'h40, 32'h0000_0000, "stage_weight4 0");
    taken(8'h40, 32'h0000_0001, 32'h0000_FFFF, "stage_weight4 1");
    taken(8'h00, 32'h0125_5555, 32'h01FF_FFFF, "fcw back");

    // clear_error: one cycle after the write
    fork
      apb_write(8'h28, 32'h1, err);
      begin
        seen = 0;
        repeat (6) begin @(posedge clk); #1 seen += clear_error; end
        check(seen == 1, $sformatf("clear_error high for %0d cycles", seen));
      end
    join
    check(!loop_reset, "no loop restart from bit 0");
    fork
      apb_write(8'h28, 32'h2, err);
      begin
        seen = 0;
        repeat (8) begin @(posedge clk); #1 seen += loop_reset; end
        check(seen == 4 && fcw == 25'h125_5555, $sformatf("loop restart for %0d cycles, settings kept", seen));
      end
    join
    finish_checks("tb_regs");
  end
endmodule
