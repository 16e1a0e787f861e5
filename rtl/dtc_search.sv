// The DTC map's search: coarse stages by successive approximation of a delay against the stage weights, MSB
// first (rem >= w_k: take it, rem -= w_k), in two levels: stages 4..3 against their three sums, then stages 2..0
// against the seven sums of theirs on what is left. The remainder is never negative; it rounds to df.
module dtc_search (
    input  logic [15:0]      delay,    // u12.4 fine LSBs
    input  logic [4:0][15:0] weights,  // u12.4 fine LSBs of coarse stage k
    output logic [4:0]       dc,
    output logic [6:0]       df,
    output logic             over      // remainder past 1.5 fine ranges
);
  logic             take_4, take_3, take_2, take_1, take_0;   // stage k taken (one signal each: they chain)
  logic [16:0]      sum_34;
  logic [17:0]      left_3, left_4, left_34;   // delay less each high sum; the top bit set where it is short
  logic [15:0]      rest;                      // delay less the high stages taken
  logic [7:1][17:0] sum_low;                   // sum of stages 2..0 of each low code l
  logic [7:0][18:0] left_low;                  // rest less each low sum
  logic [7:0]       short_low;                 // rest below that sum
  logic [18:0]      left_chosen;
  logic [15:0]      remainder;
  logic [12:0]      fine_rounded;

  assign sum_34  = 17'(weights[3]) + 17'(weights[4]);
  assign left_3  = {2'b00, delay} - {2'b00, weights[3]};
  assign left_4  = {2'b00, delay} - {2'b00, weights[4]};
  assign left_34 = {2'b00, delay} - {1'b0, sum_34};
  assign take_4  = ~left_4[17];
  assign take_3  = take_4 ? ~left_34[17] : ~left_3[17];
  assign rest    = take_4 ? (take_3 ? left_34[15:0] : left_4[15:0]) : (take_3 ? left_3[15:0] : delay);

  for (genvar l = 1; l < 8; l++) begin : low
    assign sum_low[l]  = ((l & 1) != 0 ? 18'(weights[0]) : 18'd0) + ((l & 2) != 0 ? 18'(weights[1]) : 18'd0)
                         + ((l & 4) != 0 ? 18'(weights[2]) : 18'd0);
    assign left_low[l] = {3'b000, rest} - {1'b0, sum_low[l]};
  end
  assign left_low[0] = {3'b000, rest};
  for (genvar l = 0; l < 8; l++) begin : short
    assign short_low[l] = left_low[l][18];
  end
  assign take_2      = ~short_low[4];
  assign take_1      = ~short_low[{take_2, 2'b10}];
  assign take_0      = ~short_low[{take_2, take_1, 1'b1}];
  assign left_chosen = left_low[{take_2, take_1, take_0}];
  assign dc          = {take_4, take_3, take_2, take_1, take_0};
  assign remainder   = left_chosen[15:0];

  // The remainder ends below the largest carry step (w_k less the stages below it), under the fine range
  // while each stage is within a fraction of a tap of 2^k taps: no code is lost at a carry.
  assign fine_rounded = 13'(({1'b0, remainder} + 17'd8) >> 4);
  // A learned carry step may pass the fine range by a few LSBs while the weights converge (tt sample 5 in
  // the model: 127.4 LSBs at cycle 752); that clamp costs an LSB or so, so only a remainder half a range
  // further flags. Both compares read the remainder itself (rounded past 191 or 127 <=> remainder >= 3064
  // or 2040, i.e. remainder >> 3 >= 0x17F or 0xFF), beside the rounding adder rather than after it.
  assign over = (|remainder[15:12]) || (remainder[11] && (remainder[10] || remainder[9:3] == 7'h7F));
  assign df   = ((|remainder[15:11]) || remainder[10:3] == 8'hFF) ? 7'd127 : fine_rounded[6:0];
endmodule
