// Directed bench of lock_detect: lock on the 64th quiet cycle, restart on a dz_out or an aid step,
// loss on the 8th dz_out in any 32 cycles (7 do not; 8 across an aligned 32-cycle boundary do),
// loss on each calibration clamp and the lock judged afresh after it, the sticky error and cal_error flags and
// their clear, restart, and the lock time-out (2048 cycles).
`timescale 1ns/1ps
module tb_lock_detect;
  `include "check.svh"

  logic clk = 0, rst_n = 0, dz_out = 0, aid_step = 0, cal_event = 0, clear_error = 0;
  logic restart = 0, timing = 1;
  logic locked, lol, error, loss, cal_error;

  lock_detect dut (.*);
  always #10 clk = ~clk;

  task automatic run_cycles(input int n, input bit dz, input bit aid);
    dz_out = dz; aid_step = aid;
    repeat (n) @(posedge clk);
    #1;
    @(negedge clk);
    dz_out = 0; aid_step = 0;
  endtask

  // `hits` dz_out cycles spaced `gap` apart, then quiet to the end of `span` cycles
  task automatic hits_over(input int hits, input int gap, input int span);
    for (int k = 0; k < span; k++) begin
      dz_out = (k % gap == 0) && (k / gap < hits);
      @(posedge clk); #1;
      @(negedge clk);
    end
    dz_out = 0;
  endtask

  task automatic lock_up();
    run_cycles(64, 0, 0);
    check(locked && !lol, "locked after 64 quiet cycles");
  endtask

  initial begin
    @(posedge clk); #1 check(!locked && !lol && !error, "reset: unlocked, no loss, no error");
    @(negedge clk) rst_n = 1;

    run_cycles(63, 0, 0);
    check(!locked, "not locked after 63 quiet cycles");
    run_cycles(1, 0, 0);
    check(locked && !lol, "locked on the 64th quiet cycle");

    hits_over(7, 4, 29);              // 7 hits within 25 cycles
    check(locked && !lol, "7 dz_out in 32 cycles: still locked");
    hits_over(1, 1, 4);               // 8th hit 29 cycles after the first: inside one 32-cycle span
    check(!locked && lol && error, "8th dz_out within 32 cycles: loss of lock, error set");

    // a dz_out or an aid step restarts the lock count; lol held meanwhile
    run_cycles(40, 0, 0);
    run_cycles(1, 1, 0);
    run_cycles(63, 0, 0);
    check(!locked && lol, "dz_out restarted the count; lol held");
    run_cycles(1, 0, 1);
    run_cycles(63, 0, 0);
    check(!locked, "aid step restarted the count");
    run_cycles(1, 0, 0);
    check(locked && !lol && error, "relocked: lol cleared, error still set");
    clear_error = 1; @(posedge clk); #1 clear_error = 0;
    check(!error && locked, "error cleared by clear_error");
    @(negedge clk);

    // 8 hits spaced 4 apart span 29 cycles wherever they fall: no aligned block to hide in
    for (int offset = 0; offset < 32; offset += 5) begin
      run_cycles(offset, 0, 0);
      hits_over(8, 4, 29);
      check(!locked && lol, $sformatf("8 hits in 29 cycles from offset %0d: loss", offset));
      run_cycles(64, 0, 0);
      check(locked, "relocked");
    end
    // 8 hits spaced 5 apart span 36 cycles: at most 7 in any 32
    hits_over(8, 5, 40);
    check(locked && !lol, "8 hits over 36 cycles: still locked");

    // a clamp each cycle: a loss each, no lock while they come; cal_error set with error
    clear_error = 1; @(posedge clk); #1 clear_error = 0; @(negedge clk);
    check(!cal_error, "no cal_error before a clamp");
    cal_event = 1;
    #1 check(loss && cal_error, "a clamp: loss and cal_error in its cycle");
    run_cycles(1, 0, 0);
    check(!locked && lol && error && cal_error, "clamp: loss of lock, error and cal_error");
    run_cycles(100, 0, 0);
    check(!locked, "no lock while clamps come");
    cal_event = 0;
    lock_up();
    check(error && cal_error, "error and cal_error held until cleared");
    clear_error = 1; @(posedge clk); #1 clear_error = 0;
    check(!error && !cal_error && locked, "both cleared by clear_error, the lock kept");
    @(negedge clk);
    // one clamp: one loss, the lock judged afresh from it (64 quiet cycles), the flags clearable
    cal_event = 1; @(posedge clk); #1 cal_event = 0;
    check(!locked && error && cal_error, "one clamp: loss");
    @(negedge clk);
    run_cycles(63, 0, 0);
    check(!locked, "63 quiet cycles after the clamp: not locked");
    run_cycles(1, 0, 0);
    check(locked && !lol, "64 quiet cycles after the clamp: locked");
    clear_error = 1; @(posedge clk); #1 clear_error = 0;
    check(!error && !cal_error, "one clamp's flags cleared");
    @(negedge clk);
    // a clamp in the clear's cycle stands
    cal_event = 1; clear_error = 1; @(posedge clk); #1 cal_event = 0; clear_error = 0;
    check(cal_error && error, "a clamp beats the clear of its cycle");
    clear_error = 1; @(posedge clk); #1 clear_error = 0;
    check(!cal_error && !error, "cleared");
    @(negedge clk);
    cal_event = 1; @(posedge clk); #1 cal_event = 0; @(negedge clk);   // error set for the restart's checks
    lock_up();

    // restart: lock judged afresh, lol and error kept; loss is this cycle's event only
    restart = 1; @(posedge clk); #1 restart = 0;
    check(!locked && error, "restart clears the lock, keeps error");
    @(negedge clk);
    run_cycles(63, 0, 0);
    check(!locked, "63 quiet cycles after a restart: not locked");
    lock_up();
    hits_over(7, 2, 14);
    dz_out = 1; #1 check(loss, "loss asserted with the 8th dz_out"); @(posedge clk); #1 dz_out = 0;
    check(!loss && lol, "loss is one cycle, lol held");

    // time-out: timing and no lock for 2048 cycles is a loss; none while locked or not timing
    clear_error = 1; @(posedge clk); #1 clear_error = 0; @(negedge clk);
    timing = 1;
    run_cycles(3000, 0, 0);
    check(locked && !error, "locked: no time-out");
    restart = 1; @(posedge clk); #1 restart = 0; @(negedge clk);
    for (int k = 0; k < 2047; k++) begin
      dz_out = k[4]; @(posedge clk); #1; @(negedge clk);
    end
    check(!error && !locked, "2047 cycles without lock: no time-out yet");
    dz_out = 1; #1 check(loss, "time-out on the 2048th cycle");
    @(posedge clk); #1 check(error && lol, "time-out: error and lol");
    @(negedge clk) dz_out = 0;
    timing = 0; clear_error = 1; @(posedge clk); #1 clear_error = 0;
    run_cycles(30, 1, 0);
    run_cycles(3000, 1, 0);
    check(!error && lol, "no time-out while not timing");
    run_cycles(64, 0, 0);
    check(locked && lol, "a lock while not timing (integer N) leaves lol set");
    finish_checks("tb_lock_detect");
  end
endmodule
