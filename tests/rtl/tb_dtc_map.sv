// Directed bench of dtc_map: coarse taps and fine LSBs for known gains, rounding and clamps.
`timescale 1ns/1ps
module tb_dtc_map;
  `include "check.svh"

  logic [19:0] acc;
  logic [15:0] gain_taps;
  logic [11:0] fine_per_tap;
  logic [4:0]  dc;
  logic [6:0]  df;
  logic        rem_half;

  dtc_map dut (.*);

  task automatic expect_code(input logic [19:0] a, input logic [15:0] g, input logic [11:0] f,
                             input int dc_want, input int df_want, input string what);
    acc = a; gain_taps = g; fine_per_tap = f;
    #1 check(dc == dc_want && df == df_want,
             $sformatf("%s: dc %0d df %0d, want %0d %0d", what, dc, df, dc_want, df_want));
  endtask

  initial begin
    // 10.5 taps a period (0x5400 = 10.5 * 2^11), 24 fine LSBs a tap (0x300 = 24 * 2^5)
    expect_code(20'h00000, 16'h5400, 12'h300, 0, 0,  "acc 0");
    expect_code(20'h40000, 16'h5400, 12'h300, 2, 15, "acc 0.25: 2.625 taps");
    expect_code(20'h80000, 16'h5400, 12'h300, 5, 6,  "acc 0.5: 5.25 taps");
    expect_code(20'hC0000, 16'h5400, 12'h300, 7, 21, "acc 0.75: 7.875 taps");
    // 16 taps, 20 LSBs a tap: 0.3 * 16 = 4.8 taps, 0.8 * 20 = 16 LSBs (acc truncated to 16 bits)
    expect_code(20'h4CCCD, 16'h8000, 12'h280, 4, 16, "acc 0.3, gain 16");
    // rounding: 0.53125 of a tap at 20 LSBs = 10.625 -> 11; 0.515625 -> 10.3125 -> 10
    expect_code(20'h88000, 16'h0800, 12'h280, 0, 11, "round up");
    expect_code(20'h84000, 16'h0800, 12'h280, 0, 10, "round down");
    // fine clamps at 127: 0.99998 tap * 127.97 LSBs rounds to 128
    expect_code(20'hFFFFF, 16'h0800, 12'hFFF, 0, 127, "df clamp");
    // largest gain and residue: 31.999 taps
    expect_code(20'hFFFFF, 16'hFFFF, 12'h000, 31, 0, "dc at 31");
    finish_checks("tb_dtc_map");
  end
endmodule
