// Directed bench of lock_detect: lock on the 64th quiet cycle, restart on a dz_out or an aid step,
// loss on the 8th dz_out in one 32-cycle block (7 do not), lol held until the next lock.
`timescale 1ns/1ps
module tb_lock_detect;
  `include "check.svh"

  logic clk = 0, rst_n = 0, dz_out = 0, aid_step = 0;
  logic locked, lol;

  lock_detect dut (.*);
  always #10 clk = ~clk;

  task automatic run_cycles(input int n, input bit dz, input bit aid);
    dz_out = dz; aid_step = aid;
    repeat (n) @(posedge clk);
    #1;
    @(negedge clk);
  endtask

  // one block of 32 cycles with dz_out on the first `hits` cycles of every fourth
  task automatic block_with_hits(input int hits);
    for (int k = 0; k < 32; k++) begin
      dz_out = (k % 4 == 0) && (k / 4 < hits);
      @(posedge clk); #1;
      @(negedge clk);
    end
    dz_out = 0;
  endtask

  initial begin
    @(posedge clk); #1 check(!locked && !lol, "reset: unlocked, no loss");
    @(negedge clk) rst_n = 1;

    run_cycles(63, 0, 0);
    check(!locked, "not locked after 63 quiet cycles");
    run_cycles(1, 0, 0);
    check(locked && !lol, "locked on the 64th quiet cycle");

    // cycles 64..95 and 96..127 are blocks: 7 hits keep lock, 8 lose it
    block_with_hits(7);
    check(locked && !lol, "7 dz_out in a block: still locked");
    block_with_hits(8);
    check(!locked && lol, "8 dz_out in a block: loss of lock");

    // relock needs 64 consecutive quiet cycles; a dz_out or an aid step restarts the count
    run_cycles(40, 0, 0);
    run_cycles(1, 1, 0);
    run_cycles(63, 0, 0);
    check(!locked && lol, "dz_out restarted the count; lol held");
    run_cycles(1, 0, 1);
    run_cycles(63, 0, 0);
    check(!locked, "aid step restarted the count");
    run_cycles(1, 0, 0);
    check(locked && !lol, "relocked: lol cleared");
    finish_checks("tb_lock_detect");
  end
endmodule
