// Frequency aid: while the dead-zone detector fires, step the coarse bank one code and have the
// modulator jump by lambda toward the reference (dsm); then wait HOLDOFF cycles, since the jump reaches
// the feedback edge four edges after the decision (two through the DTC map's stages) and acting again on
// the same error overshoots.
// At coarse 0 or 511 the aid does not act toward the rail: no code change, no jump, no fa_active.
module fa_filter #(
    parameter int HOLDOFF = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               aid_on,
    input  logic               dz_out,
    input  logic               dz_sign,        // 1: feedback early (DCO fast)
    input  logic [8:0]         preset_coarse,
    input  logic               load,           // band search: coarse = load_coarse
    input  logic [8:0]         load_coarse,
    input  logic               carry_down,     // bang-bang filter's carry: coarse - 1 / + 1 this cycle
    input  logic               carry_up,
    output logic [8:0]         coarse,
    output logic               fa_active,      // registered with coarse: the aid stepped it
    output logic               step,           // this cycle's aid action (combinational)
    output logic               sign            // its direction: 1 = coarse up, jump +lambda
);
  localparam int HW = (HOLDOFF < 1) ? 1 : $clog2(HOLDOFF + 1);
  localparam logic [HW-1:0] HOLDOFF_COUNT = HW'(HOLDOFF);

  logic [HW-1:0] holdoff;
  logic [8:0]    coarse_base;                // after the carry
  logic          may_up, may_down;           // from registers: dz_out and dz_sign arrive late
  logic          coarse_clk;

  assign coarse_base = carry_up ? coarse + 9'd1 : carry_down ? coarse - 9'd1 : coarse;
  assign may_up      = aid_on & (holdoff == '0) & (coarse_base != 9'd511);
  assign may_down    = aid_on & (holdoff == '0) & (coarse_base != 9'd0);
  assign step     = dz_out & (dz_sign ? may_up : may_down);
  assign sign     = dz_sign;

  // on coarse's gate (below), whose enable also holds while they move; coarse then takes coarse_base, itself
  always_ff @(posedge coarse_clk) begin
    if (!rst_n || load) begin
      fa_active <= 1'b0;
      holdoff   <= '0;
    end else begin
      fa_active <= step;
      holdoff   <= step ? HOLDOFF_COUNT : (holdoff != '0) ? holdoff - 1'b1 : '0;
    end
  end

  // coarse clocked only where it may move: reset, the search's load, an aid step, a carry (and the hold-off)
  clock_gate u_gate (.clk, .enable(!rst_n | load | step | carry_down | carry_up | fa_active | (holdoff != '0)),
                     .gated_clk(coarse_clk));
  always_ff @(posedge coarse_clk) begin
    if (!rst_n)     coarse <= preset_coarse;
    else if (load)  coarse <= load_coarse;
    else if (step)  coarse <= dz_sign ? coarse_base + 9'd1 : coarse_base - 9'd1;   // up: more capacitance, lower
    else            coarse <= coarse_base;                                           // frequency
  end
endmodule
