// Clock gate for the flow: the kit's gated-clock cell (its latch and AND) in place of the behavioural
// rtl/clock_gate.sv, which the flow's file list leaves out.
module clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);
  sky130_fd_sc_hd__dlclkp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
endmodule
