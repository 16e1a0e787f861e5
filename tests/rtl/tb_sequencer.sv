// Directed bench of sequencer: preset start in tracking; cold start through search, integer-N acquisition,
// fraction with the aid blocked 32 cycles, tracking; reacquisition on loss only when enabled; the aid hold.
`timescale 1ns/1ps
module tb_sequencer;
  `include "check.svh"

  logic       clk = 0, rst_n = 0, preset_start = 1, fa_enable = 1, lms_enable = 1, relock_enable = 1;
  logic       search_busy = 0, search_done = 0, locked = 0, loss = 0, aid_hold = 0;
  logic [2:0] state;
  logic       search_start, searching, frac_on, aid_on, loop_on, lms_on, lock_restart, tracking;

  sequencer dut (.*);
  always #10 clk = ~clk;

  localparam logic [2:0] SEARCH = 3'd1, ACQUIRE = 3'd2, FRACTION = 3'd3, TRACK = 3'd4;

  task automatic expect_outputs(input logic [2:0] st, input bit frac, input bit aid, input bit loop, input bit lms,
                                input string what);
    check(state == st && frac_on == frac && aid_on == aid && loop_on == loop && lms_on == lms && tracking == (st == TRACK),
          $sformatf("%s: state %0d frac %0b aid %0b loop %0b lms %0b", what, state, frac_on, aid_on, loop_on, lms_on));
  endtask

  task automatic tick();
    @(posedge clk); #1;
  endtask

  initial begin
    tick();
    expect_outputs(TRACK, 1, 1, 1, 1, "preset start");
    rst_n = 1;
    locked = 1; loss = 1; relock_enable = 0; tick();
    expect_outputs(TRACK, 1, 1, 1, 1, "loss with reacquisition off: stays");
    loss = 0; locked = 0; relock_enable = 1;

    preset_start = 0; rst_n = 0; tick(); rst_n = 1;
    expect_outputs(SEARCH, 0, 0, 0, 0, "cold start: search");
    check(searching && search_start, "search started at once");
    search_busy = 1; #1 check(!search_start, "no start while busy");
    repeat (5) tick();
    search_busy = 0; search_done = 1; #1 check(!search_start, "no start with done");
    tick(); search_done = 0;
    expect_outputs(ACQUIRE, 0, 1, 1, 0, "acquisition at integer N");
    check(!lock_restart, "no restart before lock");
    aid_hold = 1; #1 check(!aid_on, "aid held"); aid_hold = 0;
    locked = 1; #1 check(lock_restart, "lock restarted on the move to fraction");
    tick(); locked = 0;
    for (int k = 0; k < 32; k++) begin
      expect_outputs(FRACTION, 1, 0, 1, 1, $sformatf("fraction, aid blocked, cycle %0d", k));
      tick();
    end
    expect_outputs(TRACK, 1, 1, 1, 1, "tracking after 32 cycles");
    lms_enable = 0; fa_enable = 0; #1 expect_outputs(TRACK, 1, 0, 1, 0, "enables off");
    lms_enable = 1; fa_enable = 1;
    loss = 1; tick(); loss = 0;
    expect_outputs(ACQUIRE, 0, 1, 1, 0, "loss: reacquisition");
    finish_checks("tb_sequencer");
  end
endmodule
