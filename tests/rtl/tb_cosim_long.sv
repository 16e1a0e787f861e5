// Long run of the d_cosim wrapper (sulvo_cosim) under Verilator: preset.hex as the loop bench writes it,
// stimulus.hex one word a cycle {dz_sign, dz_out, early, rst_n}; prints dcoarse and dout after each logic edge.
`timescale 1ns/1ps
module tb_cosim_long;
  localparam int MAX_CYCLES = 20000;
  logic [3:0]  stimulus [MAX_CYCLES];
  logic [31:0] cycles_word [1];
  logic [4:0]  din;
  logic [28:0] dout;
  logic [8:0]  dcoarse;
  logic        clk = 0, rst_n = 0, early = 0, dz_out = 0, dz_sign = 0;

  sulvo_cosim dut (.din, .dout, .dcoarse);
  assign din = {dz_sign, dz_out, early, rst_n, clk};
  always #10 clk = ~clk;

  int cycles;
  initial begin
    $readmemh("stimulus.hex", stimulus);
    $readmemh("cycles.hex", cycles_word);
    cycles = (cycles_word[0] > MAX_CYCLES) ? MAX_CYCLES : int'(cycles_word[0]);
    @(negedge clk);
    for (int k = 0; k < cycles; k++) begin
      {dz_sign, dz_out, early, rst_n} = stimulus[k];
      @(posedge clk); #1;
      $display("out %0d %0d %0d", k, dcoarse, dout);
      @(negedge clk);
    end
    $display("done %0d", cycles);
    $finish;
  end
endmodule
