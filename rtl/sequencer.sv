// Loop sequencer. Preset start only for now: reset enters TRACK with the preset codes;
// band search (SEARCH) and integer-N acquisition (ACQUIRE) come with the LMS.
module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic fa_enable,
    output logic [1:0] state,
    output logic frac_on,        // modulator fraction in use
    output logic aid_on,         // frequency aid allowed to act
    output logic loop_on         // bang-bang filter running
);
  localparam logic [1:0] RESET = 2'd0, SEARCH = 2'd1, ACQUIRE = 2'd2, TRACK = 2'd3;

  always_ff @(posedge clk) begin
    if (!rst_n)
      state <= TRACK;
    else
      state <= state;            // no transitions until band search and LMS exist
  end

  assign frac_on = (state == TRACK);
  assign loop_on = (state == ACQUIRE) || (state == TRACK);
  assign aid_on  = fa_enable & loop_on;
endmodule
