// DTC code from the modulator residue: desired delay D = acc * gain_taps * fine_per_tap in fine LSBs, coarse
// stages by successive approximation against the learned stage weights (MSB first), the remainder as df.
// Combinational; the top registers dc/df with p.
module dtc_map (
    input  logic [19:0]      acc,           // u0.20 DCO periods
    input  logic [15:0]      gain_taps,     // u5.11 taps per DCO period
    input  logic [11:0]      fine_per_tap,  // u7.5 fine LSBs per tap
    input  logic [4:0][15:0] weights,       // u12.4 fine LSBs of coarse stage k
    output logic [4:0]       dc,
    output logic [6:0]       df,
    output logic             over           // remainder past 1.5 fine ranges: the gain or weights grossly off
);
  logic [47:0] delay;         // u12.36 fine LSBs
  logic [15:0] remainder;     // u12.4
  logic [12:0] fine_rounded;

  assign delay = acc * gain_taps * fine_per_tap;

  // The remainder ends below the largest carry step (w_k less the stages below it), under the fine range
  // while each stage is within a fraction of a tap of 2^k taps: no code is lost at a carry.
  always_comb begin
    remainder = delay[47:32];
    for (int k = 4; k >= 0; k--) begin
      dc[k] = (remainder >= weights[k]);
      if (dc[k]) remainder = remainder - weights[k];
    end
  end

  assign fine_rounded = 13'(({1'b0, remainder} + 17'd8) >> 4);
  // A learned carry step may pass the fine range by a few LSBs while the weights converge (tt sample 5 in the
  // model: 127.4 LSBs at cycle 752); that clamp costs an LSB or so, so only a remainder half a range further flags.
  assign over         = (fine_rounded > 13'd191);
  assign df           = (fine_rounded > 13'd127) ? 7'd127 : fine_rounded[6:0];
endmodule
