// Directed bench of dsm: carry pattern and residue at N = 16.25, written steps and aid jumps,
// carry range -2..3 and clamps.
`timescale 1ns/1ps
module tb_dsm;
  `include "check.svh"

  logic clk = 0, rst_n = 0, frac_on = 1;
  logic [24:0] fcw;
  logic signed [20:0] jump_base = 0;
  logic [19:0] lambda = 20'h40000;       // 0.25 period
  logic        jump_up = 0, jump_down = 0;
  logic [19:0] preset_acc = 0;
  logic [4:0]  p;
  logic [19:0] acc;

  dsm dut (.*);
  always #10 clk = ~clk;

  localparam logic [24:0] N16_25 = {5'd16, 20'h40000};

  // Called at a falling edge with the inputs set; returns at the next falling edge.
  task automatic step_and_check(input int p_want, input logic [19:0] acc_want, input string what);
    @(posedge clk); #1;
    check(p == p_want, $sformatf("%s: p = %0d, want %0d", what, p, p_want));
    check(acc == acc_want, $sformatf("%s: acc = %h, want %h", what, acc, acc_want));
    @(negedge clk);
  endtask

  // Reset into a new preset; returns at a falling edge with rst_n high.
  task automatic restart(input logic [24:0] new_fcw, input logic [19:0] new_acc);
    rst_n = 0; fcw = new_fcw; preset_acc = new_acc; jump_base = 0; jump_up = 0; jump_down = 0;
    @(posedge clk);
    @(negedge clk) rst_n = 1;
  endtask

  initial begin
    fcw = N16_25;
    repeat (2) @(posedge clk);
    #1 check(p == 16 && acc == 0, "reset: p = fcw_int, acc = preset");
    @(negedge clk) rst_n = 1;   // the next rising edge is cycle 0

    // 16.25: 16,16,16,17 twice
    for (int k = 0; k < 8; k++)
      step_and_check((k % 4 == 3) ? 17 : 16, 20'(((k % 4) + 1) % 4 * 20'h40000), $sformatf("16.25 cycle %0d", k));

    // written step of +0.5 for one cycle: 0 + 0.25 + 0.5 = 0.75, then 1.0 carries
    jump_base = 21'sh80000;
    step_and_check(16, 20'hC0000, "written +0.5");
    jump_base = 0;
    step_and_check(17, 20'h00000, "after written +0.5");

    // aid jumps: -0.25 gives 0 + 0.25 - 0.25 = 0; +0.25 on top of a written -0.75 gives -0.25, carry -1
    jump_down = 1;
    step_and_check(16, 20'h00000, "aid -0.25");
    jump_down = 0; jump_up = 1; jump_base = -21'shC0000;
    step_and_check(15, 20'hC0000, "aid +0.25, written -0.75");
    jump_up = 0; jump_base = 0;
    step_and_check(17, 20'h00000, "after the jumps");

    // carry 2: residue, fraction and written step all just below one period
    restart({5'd16, 20'hFFFFF}, 20'hFFFFF);
    jump_base = 21'shFFFFF;
    step_and_check(18, 20'hFFFFD, "carry 2");

    // carry 3 and -2: written step and aid jump together pass one period either way
    restart({5'd16, 20'hFFFFF}, 20'hFFFFF);
    jump_base = 21'shFFFFF; lambda = 20'hFFFFF; jump_up = 1;
    step_and_check(19, 20'hFFFFC, "carry 3");
    restart({5'd16, 20'h0}, 20'h0);
    jump_base = -21'sh100000; lambda = 20'h80000; jump_down = 1;
    step_and_check(14, 20'h80000, "carry -2");
    lambda = 20'h40000;

    // clamps: 31 + 1 stays 31, 8 - 1 stays 8, a preset below 8 reads 8
    restart({5'd31, 20'h80000}, 20'h80000);
    step_and_check(31, 20'h00000, "clamp at 31");
    restart({5'd8, 20'h0}, 20'h0);
    jump_base = -21'sh40000;
    step_and_check(8, 20'hC0000, "clamp at 8");
    rst_n = 0; fcw = {5'd5, 20'h0}; jump_base = 0;
    @(posedge clk); #1 check(p == 8, "preset modulus below 8 reads 8");
    @(negedge clk);

    // fraction off: integer N, residue held
    frac_on = 0;
    restart(N16_25, 20'h12345);
    step_and_check(16, 20'h12345, "fraction off 1");
    step_and_check(16, 20'h12345, "fraction off 2");

    finish_checks("tb_dsm");
  end
endmodule
