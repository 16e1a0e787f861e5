// Reset synchroniser: asserts at once, releases on the second clock edge after the pin rises.
module reset_sync (
    input  logic clk,
    input  logic rst_pin_n,
    output logic rst_n
);
  logic stage;

  always_ff @(posedge clk or negedge rst_pin_n) begin
    if (!rst_pin_n) begin
      stage <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      stage <= 1'b1;
      rst_n <= stage;
    end
  end
endmodule
