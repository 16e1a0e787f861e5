// Frequency aid: while the dead-zone detector fires, step the coarse bank one code and have the
// modulator jump by lambda toward the reference (dsm); then wait HOLDOFF cycles, since the jump reaches
// the feedback edge two edges after the decision and acting again on the same error overshoots.
module fa_filter #(
    parameter int HOLDOFF = 2
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               aid_on,
    input  logic               dz_out,
    input  logic               dz_sign,        // 1: feedback early (DCO fast)
    input  logic [8:0]         preset_coarse,
    output logic [8:0]         coarse,
    output logic               fa_active,      // registered with coarse: the aid stepped it
    output logic               step,           // this cycle's aid action (combinational)
    output logic               sign            // its direction: 1 = coarse up, jump +lambda
);
  logic [1:0] holdoff;

  assign step = aid_on & dz_out & (holdoff == 2'd0);
  assign sign = dz_sign;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      coarse    <= preset_coarse;
      fa_active <= 1'b0;
      holdoff   <= 2'd0;
    end else begin
      fa_active <= step;
      holdoff   <= step ? 2'(HOLDOFF) : (holdoff != 2'd0) ? holdoff - 2'd1 : 2'd0;
      if (step && dz_sign && coarse != 9'd511)
        coarse <= coarse + 9'd1;              // more capacitance, lower frequency
      else if (step && !dz_sign && coarse != 9'd0)
        coarse <= coarse - 9'd1;
    end
  end
endmodule
