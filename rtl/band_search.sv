// Coarse band search: 9-step binary search for the highest coarse code at which the DCO, with fine at 25 %
// of its range, is still fast. Each step sets the trial code, restarts the divider and the dead-zone PFD on
// the reference (restart), waits wait_cycles and keeps the bit if the detector says feedback early then.
module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,          // begins a search (ignored while one runs)
    input  logic       dz_sign,        // 1: feedback early (DCO fast): the code may go higher
    input  logic [7:0] wait_cycles,    // cycles from a restart to the sign's reading, at least 2
    output logic [8:0] trial,          // coarse code to apply while busy
    output logic       restart,        // restart MMD and PFD on the next reference edge (first cycle of a step)
    output logic       busy,
    output logic       done,           // one cycle when the result is in trial
    output logic [8:0] result
);
  logic [3:0] bit_index;               // 8..0
  logic [7:0] count;
  logic [8:0] bit_mask;

  assign bit_mask = 9'd1 << bit_index;
  assign trial    = busy ? (result | bit_mask) : result;
  assign restart  = busy & (count == 8'd0);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      result    <= 9'd0;
      bit_index <= 4'd8;
      count     <= 8'd0;
    end else begin
      done <= 1'b0;
      if (!busy) begin
        if (start) begin
          busy      <= 1'b1;
          result    <= 9'd0;
          bit_index <= 4'd8;
          count     <= 8'd0;
        end
      end else if (count < wait_cycles) begin
        count <= count + 8'd1;
      end else begin
        if (dz_sign) result <= result | bit_mask;   // still fast at this code: keep the bit
        count <= 8'd0;
        if (bit_index == 4'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          bit_index <= bit_index - 4'd1;
        end
      end
    end
  end
endmodule
