// Reset synchroniser: asserts at once, releases on the fourth clock edge after the pin rises, so the loop
// logic sees four edges in reset at least: the DTC map's stages fill from the presets.
module reset_sync (
    input  logic clk,
    input  logic rst_pin_n,
    output logic rst_n
);
  logic [2:0] stage;

  always_ff @(posedge clk or negedge rst_pin_n) begin
    if (!rst_pin_n) begin
      stage <= 3'b000;
      rst_n <= 1'b0;
    end else begin
      stage <= {stage[1:0], 1'b1};
      rst_n <= stage[2];
    end
  end
endmodule
