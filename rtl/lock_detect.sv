// Lock detector: lock after 64 quiet cycles (no dz_out, no aid action, no calibration clamp); loss on the 8th
// dz_out within any 32 consecutive cycles while locked, on each calibration clamp (cal_event), or on no lock
// within TIMEOUT cycles while timing (a calibration that never settles, e.g. a DTC too short).
// error and cal_error are the user's sticky flags: set on a loss or a clamp, held until reset or clear_error.
module lock_detect #(
    parameter int TIMEOUT = 2048
) (
    input  logic clk,
    input  logic rst_n,
    input  logic dz_out,
    input  logic aid_step,
    input  logic cal_event,      // lms: a clamp this cycle, the DTC can't cancel the residue (a loss each)
    input  logic clear_error,
    input  logic restart,        // sequencer: lock judged afresh (lol and error kept)
    input  logic timing,         // sequencer: fraction on, a lock is due
    output logic locked,
    output logic loss,           // loss of lock this cycle
    output logic lol,            // set on loss of lock, held until the next lock while timing
    output logic error,
    output logic cal_error       // sticky: a clamp since reset or the last clear
);
  logic [6:0]  quiet_count;      // saturates at 64
  logic [6:0]  quiet_next;
  logic [30:0] history;          // dz_out of the last 31 cycles, newest in bit 0
  logic [5:0]  miss_count;       // ones in history
  logic        quiet;
  logic [$clog2(TIMEOUT)-1:0] wait_count;   // cycles while timing and not locked
  logic        timeout;
  logic        cal_held;

  assign quiet      = ~dz_out & ~aid_step & ~cal_event;   // a clamp restarts the count: lock judged afresh
  assign cal_error  = cal_held | cal_event;
  assign quiet_next = !quiet ? 7'd0 : (quiet_count == 7'd64) ? 7'd64 : quiet_count + 7'd1;
  assign timeout    = timing & ~locked & (wait_count == $clog2(TIMEOUT)'(TIMEOUT - 1));
  // this cycle and the 31 before: 8 outside the window in any 32
  assign loss       = (locked & dz_out & (miss_count >= 6'd7)) | cal_event | timeout;

  // The window's history clocked only while it holds a dz_out or takes one (idle while locked and quiet)
  logic window_clk;
  clock_gate u_window_gate (.clk, .enable(!rst_n | restart | dz_out | (history != '0)), .gated_clk(window_clk));
  always_ff @(posedge window_clk) begin
    if (!rst_n || restart) begin
      history    <= '0;
      miss_count <= 6'd0;
    end else begin
      history    <= {history[29:0], dz_out};
      miss_count <= miss_count + {5'd0, dz_out} - {5'd0, history[30]};
    end
  end

  // The counters clocked only where they can move: the quiet count saturated at 64 and quiet holds, the wait
  // count at 0 holds while not timing or locked (both idle while locked in tracking)
  logic count_clk;
  clock_gate u_count_gate (.clk, .enable(!rst_n | restart | !quiet | (quiet_count != 7'd64) | (wait_count != '0)
                                         | (timing & ~locked)), .gated_clk(count_clk));
  always_ff @(posedge count_clk) begin
    if (!rst_n || restart) begin
      quiet_count <= 7'd0;
      wait_count  <= '0;
    end else begin
      wait_count  <= (timing && !locked && !timeout) ? wait_count + 1'b1 : '0;
      quiet_count <= quiet_next;
    end
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      locked      <= 1'b0;
      lol         <= 1'b0;
      error       <= 1'b0;
      cal_held    <= 1'b0;
    end else if (restart) begin
      locked      <= 1'b0;
      if (loss) lol <= 1'b1;
      if (loss) error <= 1'b1;
      else if (clear_error) error <= 1'b0;
      if (cal_event) cal_held <= 1'b1;
      else if (clear_error) cal_held <= 1'b0;
    end else begin
      if (loss) begin
        locked <= 1'b0;
        lol    <= 1'b1;
      end else if (quiet_next == 7'd64) begin
        locked <= 1'b1;
        if (timing) lol <= 1'b0;   // an integer-N lock in acquisition is not the user's
      end
      if (loss)             error <= 1'b1;
      else if (clear_error) error <= 1'b0;
      if (cal_event)        cal_held <= 1'b1;
      else if (clear_error) cal_held <= 1'b0;
    end
  end
endmodule
