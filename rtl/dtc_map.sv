// DTC code from the modulator residue, in two register stages: the desired delay D = acc * gain_taps *
// fine_per_tap in fine LSBs, then the coarse stages by successive approximation against the learned stage
// weights (MSB first, dtc_search), the remainder as df. The code of the residue registered at edge j leaves at
// edge j+2, its delay from the gain in use before edge j, searched against the weights in use before edge j+2 (the
// LMS's own registers: no copy of them clocks beside the map); the top delays p and the residue with it.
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
  // D to what the fine LSB needs: the residue's top 15 bits times the gain's top 18 (u12.6), off the exact product
  // by less than 0.14 fine LSB at any gain and ratio (0.03 at the presets), so less than a rounding step of df.
  logic [27:0]      lsb_per_period_full;
  logic [17:0]      lsb_per_period;  // (gain_taps * fine_per_tap) >> 10, u12.6: one multiplier off the residue's path
  logic [32:0]      product;
  logic [15:0]      delay;           // u12.4 fine LSBs
  logic [4:0]       code;
  logic [6:0]       fine_code;
  logic             far;

  assign lsb_per_period_full = gain_taps * fine_per_tap;

  always_ff @(posedge clk) begin     // edge j
    lsb_per_period <= lsb_per_period_full[27:10];
  end

  assign product = acc[19:5] * lsb_per_period;

  always_ff @(posedge clk) begin     // edge j+1
    delay          <= product[32:17];
  end

  dtc_search u_search (.delay, .weights(weights), .dc(code), .df(fine_code), .over(far));

  always_ff @(posedge clk) begin     // edge j+2
    dc   <= code;
    df   <= fine_code;
    over <= far;
  end
endmodule
