// Clock gate for registers that load seldom: the enable latched while clk is low and ANDed with clk, so the gated
// clock has whole pulses. Behavioural, for simulation; the flow puts the kit's gated-clock cell in its place.
module clock_gate (
    input  logic clk,
    input  logic enable,      // from registers on clk: loads at this clk's next rising edge
    output logic gated_clk
);
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end
  assign gated_clk = clk & enable_latched;
endmodule
