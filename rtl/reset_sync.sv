// Reset synchroniser: asserts at once, releases on the sixth clock edge after the pin rises. With the clock
// stopped while the pin pulses, the registers take their reset values at the first edge, the loop logic its
// presets through them at the second, and the DTC map's two stages and dc/df fill by the fifth: one edge to spare.
module reset_sync (
    input  logic clk,
    input  logic rst_pin_n,
    output logic rst_n
);
  logic [4:0] stage;

  always_ff @(posedge clk or negedge rst_pin_n) begin
    if (!rst_pin_n) begin
      stage <= 5'b00000;
      rst_n <= 1'b0;
    end else begin
      stage <= {stage[3:0], 1'b1};
      rst_n <= stage[4];
    end
  end
endmodule
