// Bench of sulvo_top's recovery: one calibration clamp in tracking is reported, cleared, and the loop comes back
// to its fractional lock by itself; the aid's hold after a word change ends at the hop's watchdog, so a loop kept
// outside the window gets the aid and reacquisition back. The detector is driven open loop.
`timescale 1ns/1ps
module tb_recovery;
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

  // early changes after the falling edge, a fixed-seed coin (no pattern for the LMS to follow); the logic
  // samples it at the rising edge
  int seed = 7;
  always @(negedge clk) early <= $random(seed) & 1;

  task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
    @(negedge clk) begin psel = 1; pwrite = 1; paddr = a; pwdata = d; penable = 0; end
    @(negedge clk) penable = 1;
    @(negedge clk) begin psel = 0; penable = 0; pwrite = 0; end
  endtask

  task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
    @(negedge clk) begin psel = 1; pwrite = 0; paddr = a; penable = 0; end
    @(negedge clk) penable = 1;
    #1 d = prdata;
    @(negedge clk) begin psel = 0; penable = 0; end
  endtask

  task automatic pin_reset();
    @(negedge clk) rst_pin_n = 0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_pin_n = 1;
    repeat (10) @(posedge clk);
  endtask

  // preset start at the reset word (16.25) with LMS and reacquisition on, taken at a loop restart
  task automatic preset_start(input logic [15:0] gain);
    apb_write(8'h0C, {4'd0, 12'd2210, gain});
    apb_write(8'h20, 32'h0000_201F);     // fa, lms, preset start, relock, carry; search_wait 32
    apb_write(8'h28, 32'h2);
    repeat (8) @(posedge clk);
  endtask

  logic [31:0] status;
  int p_high, held, aid_actions, losses, reacquired;
  logic [2:0] state_before;

  initial begin
    // ---- calibration clamp in tracking (cal_error_clears) ----
    pin_reset();
    preset_start(16'd1);                 // g at its floor: the first downward gain step clamps
    dz_out = 0;
    state_before = 3'd0;
    for (int k = 0; k < 200 && !dut.u_logic.cal_error; k++) begin
      state_before = dut.u_logic.state;
      @(posedge clk); #1;
    end
    check(dut.u_logic.cal_error && state_before == 3'd4, "a gain clamp in tracking");
    apb_write(8'h1C, 32'h0000_0200);     // gain LMS off: no clamp after this one
    repeat (10000) @(posedge clk);
    #1 check(dut.u_logic.state == 3'd4 && locked,
             $sformatf("by itself: back in tracking and locked (state %0d, locked %0d)", dut.u_logic.state, locked));
    apb_write(8'h28, 32'h1);
    repeat (10000) @(posedge clk);
    apb_write(8'h28, 32'h1);
    repeat (100) @(posedge clk);
    apb_read(8'h2C, status);
    p_high = 0;
    for (int k = 0; k < 64; k++) begin @(posedge clk); #1 p_high += (p == 5'd17); end
    check(status[10:8] == 3'd4 && status[0] && !status[2] && !status[3],
          $sformatf("after two clears: state %0d, locked %0d, error %0d, cal_error %0d", status[10:8], status[0],
                    status[2], status[3]));
    check(!error && locked, "error pin clear, locked pin set");
    check(p_high == 16, $sformatf("fractional lock: p = 17 on %0d of 64 cycles (16.25: 16)", p_high));

    // ---- aid hold after a word change (hop_hold_bounded) ----
    pin_reset();
    preset_start(16'd23674);
    repeat (200) @(posedge clk);
    #1 check(dut.u_logic.state == 3'd4 && locked, "locked at 16.25 before the hop");
    apb_write(8'h00, {7'd0, 5'd16, 20'hC0000});   // 16.75
    for (int k = 0; k < 200 && !dut.u_logic.aid_hold; k++) @(posedge clk);
    #1 check(dut.u_logic.aid_hold, "aid held after 64 idle cycles");
    held = 0; aid_actions = 0; losses = 0; reacquired = 0;
    dz_sign = 1;
    for (int k = 0; k < 20000; k++) begin
      @(negedge clk) dz_out = (k % 3 == 0);
      if (k % 256 == 0) dz_sign = ~dz_sign;  // the aid walks both ways, off the rails
      state_before = dut.u_logic.state;
      #1 losses += dut.u_logic.loss;
      @(posedge clk); #1;
      held += dut.u_logic.aid_hold;
      aid_actions += dut.u_logic.fa_active;
      reacquired += (state_before == 3'd4 && dut.u_logic.state == 3'd2);
    end
    dz_out = 0;
    $display("hop hold: %0d cycles held, %0d aid actions, %0d losses, %0d reacquisitions of 20000 cycles",
             held, aid_actions, losses, reacquired);
    check(held < 2048, $sformatf("hold bounded by the hop's watchdog: %0d cycles", held));
    check(aid_actions > 100, $sformatf("the aid acts after the hold: %0d actions", aid_actions));
    check(reacquired >= 1, $sformatf("reacquisition after a loss: %0d", reacquired));
    finish_checks("tb_recovery");
  end
endmodule
