// Divider stand-in for fast loop runs (bench code): counts DCO edges; p is registered at its own output edge
// and sets the length of the cycle that edge starts, as in the transistor divider. Output high for 2 DCO periods.
module mmd_standin (
    input  logic [5:0] din,   // {ckv, p[4:0]}
    output logic [0:0] dout   // ckdiv
);
  logic       ckv;
  logic [4:0] p;
  assign {ckv, p} = din;

  logic [4:0] count = 5'd0;
  logic [4:0] length = 5'd16;
  logic       out = 1'b0;

  always_ff @(posedge ckv) begin
    if (count == 5'd0) begin
      length <= (p < 5'd8) ? 5'd8 : p;
      count  <= ((p < 5'd8) ? 5'd8 : p) - 5'd1;
      out    <= 1'b1;
    end else begin
      count <= count - 5'd1;
      if (count == length - 5'd2) out <= 1'b0;
    end
  end
  assign dout = out;
endmodule
