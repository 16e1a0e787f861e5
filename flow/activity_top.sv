// sulvo_top (RTL or gate netlist) for the flow bench's activity run: the same ports, and dump_on, whose rise starts
// the VCD named by +vcd=FILE over the design's nets and its cells' pins (two levels: read_vcd maps cell pins).
`timescale 1ns/1ps
module activity_top (
    input  logic        clk,
    input  logic        rst_pin_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        early,
    input  logic        dz_out,
    input  logic        dz_sign,
    output logic [8:0]  coarse,
    output logic [7:0]  fine,
    output logic [4:0]  p,
    output logic [4:0]  dc,
    output logic [6:0]  df,
    output logic        restart,
    output logic [1:0]  postdiv_sel,
    output logic        locked,
    output logic        error,
    input  logic        dump_on
);
  sulvo_top dut (.clk, .rst_pin_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr, .early,
                 .dz_out, .dz_sign, .coarse, .fine, .p, .dc, .df, .restart, .postdiv_sel, .locked, .error);

  string vcd;
  always @(posedge dump_on)
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(2, dut);
    end
endmodule
