// Directed bench of band_search: the highest code at which a DCO model is still fast, for targets across the
// range; nine restarts a search, each step wait_cycles + 1 long; only the sign at the window's end counts.
`timescale 1ns/1ps
module tb_band_search;
  `include "check.svh"

  logic       clk = 0, rst_n = 0, start = 0, dz_sign = 0;
  logic [7:0] wait_cycles = 8'd5;
  logic [8:0] trial, result;
  logic       restart, busy, done;

  band_search dut (.*);
  always #10 clk = ~clk;

  // fast (feedback early) while the trial code is at or below the target; wrong sign before the window's end
  task automatic search(input int target, input bit mislead, output int restarts, output int cycles);
    restarts = 0; cycles = 0;
    start = 1;
    @(posedge clk); #1 start = 0;
    while (!done && cycles < 2000) begin
      dz_sign = (trial <= target);
      if (mislead && dut.count != wait_cycles) dz_sign = ~dz_sign;
      restarts += restart;
      @(posedge clk); #1;
      cycles++;
    end
  endtask

  int targets [8] = '{0, 1, 127, 255, 256, 300, 510, 511};
  int restarts, cycles;

  initial begin
    @(posedge clk); #1 check(!busy && !done && result == 0, "reset: idle");
    rst_n = 1;
    foreach (targets[i]) begin
      search(targets[i], 1'b0, restarts, cycles);
      check(done && result == targets[i] && trial == targets[i],
            $sformatf("target %0d: result %0d", targets[i], result));
      check(restarts == 9 && cycles == 9 * (wait_cycles + 1),
            $sformatf("target %0d: %0d restarts in %0d cycles", targets[i], restarts, cycles));
      @(posedge clk); #1 check(!done && !busy, "done is one cycle");
    end
    wait_cycles = 8'd32;
    search(300, 1'b1, restarts, cycles);
    check(result == 300 && cycles == 9 * 33, $sformatf("sign read at the window's end only: %0d", result));
    // start is ignored while a search runs
    start = 1;
    @(posedge clk); #1 check(busy, "search started");
    repeat (3) @(posedge clk);
    #1 check(dut.bit_index == 8 && dut.count == 3, "start held high does not restart the step");
    finish_checks("tb_band_search");
  end
endmodule
