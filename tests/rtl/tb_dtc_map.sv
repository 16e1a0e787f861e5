// Directed bench of dtc_map: the stage search against binary and mismatched weights, rounding, the df clamp,
// the flag of a remainder far past it, and the two edges from residue to code.
`timescale 1ns/1ps
module tb_dtc_map;
  `include "check.svh"

  logic [19:0]      acc;
  logic [15:0]      gain_taps;
  logic [11:0]      fine_per_tap;
  logic [4:0][15:0] weights;
  logic [4:0]       dc;
  logic [6:0]       df;
  logic             over;
  logic             clk = 0;

  dtc_map dut (.*);
  always #10 clk = ~clk;

  function automatic logic [4:0][15:0] binary(input int lsb_per_tap);   // 2^k taps, u12.4
    for (int k = 0; k < 5; k++) binary[k] = 16'((lsb_per_tap * 16) << k);
  endfunction

  task automatic expect_code(input logic [19:0] a, input logic [15:0] g, input logic [11:0] f,
                             input logic [4:0][15:0] w, input int dc_want, input int df_want, input string what);
    @(negedge clk) {gain_taps, fine_per_tap, weights} = {g, f, w};
    @(negedge clk) acc = a;              // the modulator's register: one edge after the gains, as in the top
    repeat (3) @(posedge clk);           // gains held, then the product, then the code
    #1 check(dc == dc_want && df == df_want && !over,
             $sformatf("%s: dc %0d df %0d over %0d, want %0d %0d", what, dc, df, over, dc_want, df_want));
  endtask

  initial begin
    // 10.5 taps a period (0x5400 = 10.5 * 2^11), 24 fine LSBs a tap (0x300 = 24 * 2^5), binary stages
    expect_code(20'h00000, 16'h5400, 12'h300, binary(24), 0, 0,  "acc 0");
    expect_code(20'h40000, 16'h5400, 12'h300, binary(24), 2, 15, "acc 0.25: 63 LSBs = 2 taps + 15");
    expect_code(20'h80000, 16'h5400, 12'h300, binary(24), 5, 6,  "acc 0.5: 126 LSBs = 5 taps + 6");
    expect_code(20'hC0000, 16'h5400, 12'h300, binary(24), 7, 21, "acc 0.75: 189 LSBs = 7 taps + 21");
    // stage 2 short (75 LSBs for 96): 126 LSBs take stages 2 and 1 (75 + 48), 3 LSBs left
    expect_code(20'h80000, 16'h5400, 12'h300, {16'd6144, 16'd3072, 16'd1200, 16'd768, 16'd384}, 6, 3,
                "stage 2 short");
    // stage 1 long (60 LSBs for 48): 63 LSBs take stage 1 alone, 3 left
    expect_code(20'h40000, 16'h5400, 12'h300, {16'd6144, 16'd3072, 16'd1536, 16'd960, 16'd384}, 2, 3,
                "stage 1 long");
    // 16 taps, 20 LSBs a tap: 0.3 * 16 * 20 = 96 LSBs = 4 taps + 16 (acc truncated to 16 bits)
    expect_code(20'h4CCCD, 16'h8000, 12'h280, binary(20), 4, 16, "acc 0.3, gain 16");
    // rounding: 0.53125 of a tap at 20 LSBs = 10.625 -> 11; 0.515625 -> 10.3125 -> 10 (stages above D)
    expect_code(20'h88000, 16'h0800, 12'h280, binary(20), 0, 11, "round up");
    expect_code(20'h84000, 16'h0800, 12'h280, binary(20), 0, 10, "round down");
    // fine clamps at 127: 127.94 LSBs left with every stage above it rounds to 128
    expect_code(20'hFFFFF, 16'h0800, 12'hFFF, {5{16'hFFFF}}, 0, 127, "df clamp");
    // largest gain and residue: 767.94 LSBs, every stage taken (744), 23.94 left
    expect_code(20'hFFFFF, 16'hFFFF, 12'h300, binary(24), 31, 24, "dc at 31");
    // every stage above D: all of it to the fine stage
    expect_code(20'h40000, 16'h5400, 12'h300, {16'd6144, 16'd3072, 16'd1536, 16'd3000, 16'd3000}, 0, 63,
                "stages above D");
    // stages too short: 143 LSBs left clamps df without the flag; 299 LSBs (past 1.5 fine ranges) flags
    expect_code(20'hFFFFF, 16'hFFFF, 12'h300, {5{16'd2000}}, 31, 127, "143 LSBs left");
    @(negedge clk) {acc, gain_taps, fine_per_tap, weights} = {20'hFFFFF, 16'hFFFF, 12'h300, {5{16'd1500}}};
    repeat (3) @(posedge clk);
    #1 check(dc == 31 && df == 127 && over, $sformatf("299 LSBs left: dc %0d df %0d over %0d", dc, df, over));
    // latency: the residue registered at edge j gives its code at edge j+2, with the gain in use before j
    @(negedge clk) {acc, gain_taps, fine_per_tap, weights} = {20'h40000, 16'h5400, 12'h300, binary(24)};
    repeat (3) @(posedge clk);
    // as the modulator's register after edge j, with the gain at 7 taps after j too: not the gain of this code
    @(negedge clk) {acc, gain_taps} = {20'h80000, 16'h3800};
    @(posedge clk); #1 check(dc == 2 && df == 15, "edge j+1: still the code of acc 0.25");
    @(posedge clk); #1 check(dc == 5 && df == 6, $sformatf("edge j+2: acc 0.5 at the old gain, dc %0d df %0d", dc, df));
    @(posedge clk); #1 check(dc == 3 && df == 12, $sformatf("edge j+3: acc 0.5 at 7 taps (84 LSBs), dc %0d df %0d", dc, df));
    // the search reads the weights in use before the code's own edge: 84 LSBs against five of 40 at the next edge
    @(negedge clk) weights = {5{16'd640}};
    @(posedge clk); #1 check(dc == 24 && df == 4, $sformatf("weights of the edge before: dc %0d df %0d", dc, df));
    finish_checks("tb_dtc_map");
  end
endmodule
