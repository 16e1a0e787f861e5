// DTC code from the modulator residue, in two register stages: the desired delay D = acc * gain_taps *
// fine_per_tap in fine LSBs, then the coarse stages by successive approximation against the learned stage
// weights (MSB first), the remainder as df. The code of the residue registered at edge j leaves at edge j+2,
// computed with the gain and weights in use before edge j; the top delays p and the residue with it.
module dtc_map (
    input  logic             clk,
    input  logic [19:0]      acc,           // u0.20 DCO periods, the modulator's register
    input  logic [15:0]      gain_taps,     // u5.11 taps per DCO period
    input  logic [11:0]      fine_per_tap,  // u7.5 fine LSBs per tap
    input  logic [4:0][15:0] weights,       // u12.4 fine LSBs of coarse stage k
    output logic [4:0]       dc,
    output logic [6:0]       df,
    output logic             over           // remainder past 1.5 fine ranges: the gain or weights grossly off
);
  // No reset: four edges in reset (reset_sync) fill the stages from the presets.
  logic [27:0]      lsb_per_period;  // gain_taps * fine_per_tap, u12.16: one multiplier off the residue's path
  logic [4:0][15:0] weights_held;    // the weights beside it, so the search uses those of the same edge
  logic [47:0]      product;
  logic [15:0]      delay;           // u12.4 fine LSBs
  logic [3:0][17:0] sum_high;
  logic [7:0][17:0] sum_low;
  logic [31:0][18:0] sum_next, stage_sum;  // sum of the weights of code c, 19 bits: five 16-bit weights
  logic [31:0]      reaches;         // delay >= stage_sum[c]
  logic [31:0][15:0] left;           // delay - stage_sum[c], read only where it reaches
  logic [4:0]       code;
  logic [15:0]      remainder;
  logic [12:0]      fine_rounded;

  always_ff @(posedge clk) begin     // edge j
    lsb_per_period <= gain_taps * fine_per_tap;
    weights_held   <= weights;
  end

  assign product = acc * lsb_per_period;

  // Sums of stages 4..3 and 2..0 apart, then each code's: three adders deep.
  for (genvar h = 0; h < 4; h++) begin : high
    assign sum_high[h] = ((h & 1) != 0 ? 18'(weights_held[3]) : 18'd0)
                         + ((h & 2) != 0 ? 18'(weights_held[4]) : 18'd0);
  end
  for (genvar l = 0; l < 8; l++) begin : low
    assign sum_low[l] = ((l & 1) != 0 ? 18'(weights_held[0]) : 18'd0) + ((l & 2) != 0 ? 18'(weights_held[1]) : 18'd0)
                        + ((l & 4) != 0 ? 18'(weights_held[2]) : 18'd0);
  end
  for (genvar c = 0; c < 32; c++) begin : code_sum
    assign sum_next[c] = 19'(sum_high[c / 8]) + 19'(sum_low[c % 8]);
  end

  always_ff @(posedge clk) begin     // edge j+1
    delay     <= product[47:32];
    stage_sum <= sum_next;
  end

  // The search in parallel: stage k is taken when D reaches the stages above it plus w_k, so each decision
  // is one compare against a registered sum, then a mux on the decisions above it. The same code as the
  // sequential search (rem >= w_k, rem -= w_k, MSB first): its remainder is never negative.
  for (genvar c = 0; c < 32; c++) begin : compare
    assign reaches[c] = {3'b000, delay} >= stage_sum[c];
    assign left[c]    = delay - stage_sum[c][15:0];
  end

  always_comb begin
    code[4] = reaches[16];
    code[3] = reaches[{code[4], 4'b1000}];
    code[2] = reaches[{code[4:3], 3'b100}];
    code[1] = reaches[{code[4:2], 2'b10}];
    code[0] = reaches[{code[4:1], 1'b1}];
    remainder = left[code];
  end

  // The remainder ends below the largest carry step (w_k less the stages below it), under the fine range
  // while each stage is within a fraction of a tap of 2^k taps: no code is lost at a carry.
  assign fine_rounded = 13'(({1'b0, remainder} + 17'd8) >> 4);

  always_ff @(posedge clk) begin     // edge j+2
    dc <= code;
    // A learned carry step may pass the fine range by a few LSBs while the weights converge (tt sample 5 in
    // the model: 127.4 LSBs at cycle 752); that clamp costs an LSB or so, so only a remainder half a range
    // further flags. Both compares read the remainder itself (rounded past 191 or 127 <=> remainder >= 3064
    // or 2040), beside the rounding adder rather than after it.
    over <= (remainder >= 16'd3064);
    df   <= (remainder >= 16'd2040) ? 7'd127 : fine_rounded[6:0];
  end
endmodule
