// Bench of sulvo_top: the reset synchroniser (asserts at once, releases six edges after the pin), a cold start
// from the registers' reset values (nine band-search restarts, coarse from its preset straight to the first
// trial), a preset start set through APB.
`timescale 1ns/1ps
module tb_top;
  `include "check.svh"

  logic        clk = 0, rst_pin_n = 0, psel = 0, penable = 0, pwrite = 0;
  logic [7:0]  paddr = 0;
  logic [31:0] pwdata = 0, prdata;
  logic        pready, pslverr;
  logic        early = 0, dz_out = 0, dz_sign = 0;
  logic [8:0]  coarse;
  logic [7:0]  fine;
  logic [4:0]  p, dc;
  logic [6:0]  df;
  logic        restart, locked, error;
  logic [1:0]  postdiv_sel;

  sulvo_top dut (.*);
  always #10 clk = ~clk;

  task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
    @(negedge clk) begin psel = 1; pwrite = 1; paddr = a; pwdata = d; penable = 0; end
    @(negedge clk) penable = 1;
    @(negedge clk) begin psel = 0; penable = 0; pwrite = 0; end
  endtask

  int restarts, zero_codes;
  initial begin
    repeat (3) @(posedge clk);
    #3 rst_pin_n = 1;                                      // released just after an edge
    for (int k = 1; k <= 5; k++) begin
      @(posedge clk); #1 check(!dut.rst_n, $sformatf("edge %0d after release: still in reset", k));
    end
    @(posedge clk); #1 check(dut.rst_n, "sixth edge: released");
    check(dut.u_logic.state == 3'd1, "cold start: band search");
    check(coarse == 256, $sformatf("coarse at its preset in reset: %0d", coarse));
    restarts = 0;
    zero_codes = 0;
    for (int k = 0; k < 9 * 33 + 2; k++) begin
      dz_sign = (coarse <= 9'd200);                        // a DCO that is fast up to code 200
      #1 restarts += restart;
      @(posedge clk); #1;
      if (k == 0) check(coarse == 256, $sformatf("first edge of the search: the first trial, %0d", coarse));
      zero_codes += (coarse == 0);
    end
    check(zero_codes == 0, $sformatf("coarse at 0 on %0d cycles of the search (no trial is 0)", zero_codes));
    check(restarts == 9 && coarse == 200 && fine == 64, $sformatf("%0d restarts, coarse %0d", restarts, coarse));
    check(dut.u_logic.state == 3'd2, "acquisition after the search");
    // a preset start written through APB, taken at a loop restart (registers kept)
    apb_write(8'h04, {8'd0, 8'd99, 7'd0, 9'd321});          // preset fine 99, coarse 321
    apb_write(8'h20, 32'h0000_2005);                      // fa on, lms off, preset start, no relock
    apb_write(8'h28, 32'h2);
    repeat (7) @(posedge clk);   // four edges in reset, two held, then the loop
    // one acquisition step down from 99 (late): integral 99 - 496/256, less the 31 LSB proportional step
    #1 check(dut.u_logic.state == 3'd4 && coarse == 321 && fine == 66,
             $sformatf("preset start after the loop restart, fine from 99 to 66 (late): state %0d coarse %0d fine %0d",
                       dut.u_logic.state, coarse, fine));
    check(!error && !locked, "flags clear");
    // the pin: reset at once, without a clock edge; registers back to their reset values
    #5 rst_pin_n = 0;
    #1 check(!dut.rst_n, "reset asserts without a clock edge");
    repeat (2) @(posedge clk);
    #3 rst_pin_n = 1;
    repeat (6) @(posedge clk);
    #1 check(dut.u_logic.state == 3'd1 && dut.u_regs.preset_coarse == 256, "cold start again from the pin");
    finish_checks("tb_top");
  end
endmodule
