// Coarse band search: binary search, MSB first, for the highest coarse code at which the DCO (fine at 25 %) is
// still fast; each step restarts the divider and the dead-zone PFD and reads the detector's sign at its end.
// The first trial is offered with start, so coarse goes from its preset straight to it.
module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,          // begins a search (ignored while one runs)
    input  logic       dz_sign,        // 1: feedback early (DCO fast): the code may go higher
    input  logic [7:0] wait_cycles,    // cycles from a step's start to the sign's reading, at least 3
    output logic [8:0] trial,          // coarse code to apply while busy (and with start: the first trial)
    output logic       restart,        // restart MMD and PFD on the next reference edge (second cycle of a step);
                                       // a flop: the divider and the PFD take it asynchronously
    output logic       busy,
    output logic       done,           // one cycle when the result is in trial
    output logic [8:0] result
);
  logic [3:0] bit_index;               // 8..0
  logic [7:0] count;
  logic [8:0] bit_mask;

  assign bit_mask = 9'd1 << bit_index;
  assign trial    = busy ? (result | bit_mask) : start ? 9'h100 : result;

  // restart is high while count is 1: the trial code was registered at the edge before
  always_ff @(posedge clk) begin
    if (!rst_n) restart <= 1'b0;
    else        restart <= busy && count == 8'd0 && count < wait_cycles;
  end

  // the search's registers clocked only in reset, at its start and while it runs (idle after the cold start)
  logic search_clk;
  clock_gate u_gate (.clk, .enable(!rst_n | busy | start | done), .gated_clk(search_clk));

  always_ff @(posedge search_clk) begin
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
