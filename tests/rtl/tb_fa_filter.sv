// Directed bench of fa_filter: coarse step sign, hold-off of four cycles after each action,
// no action toward the rail at 0 and 511 (no code change, no jump, no fa_active), the jump direction
// handed to the modulator, fa_active.
`timescale 1ns/1ps
module tb_fa_filter;
  `include "check.svh"

  logic clk = 0, rst_n = 0, aid_on = 1, dz_out = 0, dz_sign = 0;
  logic [8:0]  preset_coarse = 9'd100;
  logic [8:0]  coarse;
  logic        fa_active, step, sign;
  logic        load = 0;
  logic [8:0]  load_coarse = 9'd0;
  logic        carry_down = 0, carry_up = 0;

  fa_filter dut (.*);
  always #10 clk = ~clk;

  // Called at a falling edge: checks this cycle's jump, then coarse and fa_active after the edge.
  // jump_want: +1 / -1 for an action with that jump direction, 0 for none
  task automatic cycle_check(input bit on, input bit dz, input bit up, input int jump_want,
                             input int coarse_want, input string what);
    bit acts;
    aid_on = on; dz_out = dz; dz_sign = up;
    #1 acts = step;
    check(acts == (jump_want != 0), $sformatf("%s: step %0b", what, acts));
    if (acts) check(sign == (jump_want > 0), $sformatf("%s: jump direction %0b", what, sign));
    @(posedge clk); #1;
    check(coarse == coarse_want, $sformatf("%s: coarse %0d, want %0d", what, coarse, coarse_want));
    check(fa_active == acts, $sformatf("%s: fa_active %0b", what, fa_active));
    @(negedge clk);
  endtask

  task automatic idle(input int n);
    dz_out = 0;
    repeat (n) @(posedge clk);
    @(negedge clk);
  endtask

  task automatic restart(input logic [8:0] preset);
    rst_n = 0; preset_coarse = preset; dz_out = 0;
    @(posedge clk);
    @(negedge clk) rst_n = 1;
  endtask

  initial begin
    @(posedge clk); #1 check(coarse == 100 && !fa_active, "reset to preset");
    @(negedge clk) rst_n = 1;
    cycle_check(1, 0, 0,  0,        100, "quiet");
    cycle_check(1, 1, 1,  1,  101, "early: up, delay feedback");
    cycle_check(1, 1, 1,  0,        101, "held off 1");
    cycle_check(1, 1, 0,  0,        101, "held off 2");
    cycle_check(1, 1, 0,  0,        101, "held off 3");
    cycle_check(1, 1, 0,  0,        101, "held off 4");
    cycle_check(1, 1, 0, -1,  100, "late: down, advance feedback");
    idle(4);
    cycle_check(1, 1, 0, -1,  99,  "acts again after four idle cycles");
    idle(4);
    cycle_check(0, 1, 1,  0,        99,  "aid off");
    cycle_check(1, 0, 1,  0,        99,  "no dz_out");
    cycle_check(1, 1, 0, -1,  98,  "late again");

    restart(9'd511);
    cycle_check(1, 1, 1,  0,  511, "no action up at 511");
    cycle_check(1, 1, 1,  0,  511, "still none, and no hold-off started");
    cycle_check(1, 1, 0, -1,  510, "down from 511 at once");
    restart(9'd0);
    cycle_check(1, 1, 0,  0,  0,   "no action down at 0");
    cycle_check(1, 1, 1,  1,  1,   "up from 0 at once");
    cycle_check(1, 1, 1,  0,  1,   "held off 1 after it");

    // load (band search): coarse follows load_coarse, no action, hold-off cleared
    load = 1; load_coarse = 9'd300;
    cycle_check(1, 1, 1,  0,  300, "loaded, no action while loading");
    load_coarse = 9'd44;
    cycle_check(0, 1, 0,  0,  44,  "loaded again");
    load = 0;
    cycle_check(1, 1, 1,  1,  45,  "acts at once after the load");

    // carries move coarse by one, alone or under an aid step (which then starts from the carried code)
    idle(4);
    carry_down = 1;
    cycle_check(1, 0, 0,  0,  44,  "carry down");
    cycle_check(1, 1, 0, -1,  42,  "carry down and aid down: two codes");
    carry_down = 0; carry_up = 1;
    cycle_check(1, 0, 1,  0,  43,  "carry up, aid held off");
    carry_up = 0;
    restart(9'd510); carry_up = 1;
    cycle_check(1, 1, 1,  0,  511, "carry up to 511: no aid step past it");
    carry_up = 0;
    finish_checks("tb_fa_filter");
  end
endmodule
