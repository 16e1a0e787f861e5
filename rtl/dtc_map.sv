// DTC code from the modulator residue: delay = acc * gain_taps taps, split into coarse taps dc
// and fine LSBs df within a tap. Combinational; the top registers dc/df with p.
module dtc_map (
    input  logic [19:0] acc,           // u0.20 DCO periods
    input  logic [15:0] gain_taps,     // u5.11 taps per DCO period
    input  logic [11:0] fine_per_tap,  // u7.5 fine LSBs per tap
    output logic [4:0]  dc,
    output logic [6:0]  df,
    output logic        rem_half       // remainder within the tap >= 1/2 (LMS of the fine ratio)
);
  logic [35:0] taps;          // u5.31
  logic [30:0] remainder;     // u0.31 of a tap
  logic [42:0] fine;          // u7.36
  logic [7:0]  fine_rounded;  // 0..128

  assign taps         = acc * gain_taps;
  assign dc           = taps[35:31];           // acc < 1 and gain < 32, so never above 31
  assign remainder    = taps[30:0];
  assign rem_half     = remainder[30];
  assign fine         = remainder * fine_per_tap;
  assign fine_rounded = 8'(({1'b0, fine} + 44'h008_0000_0000) >> 36);   // one bit wider: no wrap near 128
  assign df           = fine_rounded[7] ? 7'd127 : fine_rounded[6:0];
endmodule
