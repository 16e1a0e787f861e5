// Reference for the equivalence proof of dtc_search: the search as it was built before the two-level form, the
// sums of the stage weights of all 32 codes, one compare each, and the decisions as a mux on those above.
module dtc_search_reference (
    input  logic [15:0]      delay,
    input  logic [4:0][15:0] weights,
    output logic [4:0]       dc,
    output logic [6:0]       df,
    output logic             over
);
  logic [3:0][17:0]  sum_high;
  logic [7:0][17:0]  sum_low;
  logic [31:0][18:0] stage_sum;
  logic [31:0]       reaches;
  logic [31:0][15:0] left;
  logic [4:0]        code;
  logic [15:0]       remainder;
  logic [12:0]       fine_rounded;

  for (genvar h = 0; h < 4; h++) begin : high
    assign sum_high[h] = ((h & 1) != 0 ? 18'(weights[3]) : 18'd0) + ((h & 2) != 0 ? 18'(weights[4]) : 18'd0);
  end
  for (genvar l = 0; l < 8; l++) begin : low
    assign sum_low[l] = ((l & 1) != 0 ? 18'(weights[0]) : 18'd0) + ((l & 2) != 0 ? 18'(weights[1]) : 18'd0)
                        + ((l & 4) != 0 ? 18'(weights[2]) : 18'd0);
  end
  for (genvar c = 0; c < 32; c++) begin : code_sum
    assign stage_sum[c] = 19'(sum_high[c / 8]) + 19'(sum_low[c % 8]);
    assign reaches[c]   = {3'b000, delay} >= stage_sum[c];
    assign left[c]      = delay - stage_sum[c][15:0];
  end

  always_comb begin
    code[4] = reaches[16];
    code[3] = reaches[{code[4], 4'b1000}];
    code[2] = reaches[{code[4:3], 3'b100}];
    code[1] = reaches[{code[4:2], 2'b10}];
    code[0] = reaches[{code[4:1], 1'b1}];
    remainder = left[code];
  end

  assign fine_rounded = 13'(({1'b0, remainder} + 17'd8) >> 4);
  assign dc   = code;
  assign over = (remainder >= 16'd3064);
  assign df   = (remainder >= 16'd2040) ? 7'd127 : fine_rounded[6:0];
endmodule
