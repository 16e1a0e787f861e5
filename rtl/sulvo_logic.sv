// Sulvo loop logic, clocked on the reference's falling edge (clk = inverted reference).
// Pipeline: logic edge j follows reference edge k, whose comparisons (early, dz_out, dz_sign) are the inputs.
// The codes, p, dc and df computed then are registered at edge j. The divider loads p on its next
// output edge and the DTC loads dc/df on the next falling edge of ckfb, so both act on feedback edge k+2.
module sulvo_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               early,
    input  logic               dz_out,
    input  logic               dz_sign,
    input  logic [24:0]        fcw,
    input  logic [8:0]         preset_coarse,
    input  logic [7:0]         preset_fine,
    input  logic [19:0]        preset_acc,
    input  logic [15:0]        gain_taps,
    input  logic [11:0]        fine_per_tap,
    input  logic [11:0]        alpha_acq,
    input  logic [4:0]         beta_acq,
    input  logic [11:0]        alpha_trk,
    input  logic [4:0]         beta_trk,
    input  logic [7:0]         gear_cycles,
    input  logic [19:0]        lambda,
    input  logic               fa_enable,
    input  logic signed [20:0] phase_add,
    input  logic               phase_add_strobe,
    input  logic               clear_error,    // clears the sticky error flag
    output logic [8:0]         coarse,
    output logic [7:0]         fine,
    output logic [4:0]         p,
    output logic [4:0]         dc,
    output logic [6:0]         df,
    output logic               locked,
    output logic               lol,
    output logic               fa_active,
    output logic               error           // sticky: a loss of lock since reset or the last clear
);
  logic [1:0]         state;
  logic               frac_on, aid_on, loop_on;
  logic               aid_step;
  logic               tracking;
  logic               aid_sign;
  logic [19:0]        acc, acc_down, acc_hold, acc_up;
  logic [4:0]         dc_down, dc_hold, dc_up;
  logic [6:0]         df_down, df_hold, df_up;

  sequencer u_sequencer (
      .clk, .rst_n, .fa_enable, .state, .frac_on, .aid_on, .loop_on);

  fa_filter u_fa_filter (
      .clk, .rst_n, .aid_on, .dz_out, .dz_sign, .preset_coarse,
      .coarse, .fa_active, .step(aid_step), .sign(aid_sign));

  bb_filter u_bb_filter (
      .clk, .rst_n, .run(loop_on), .early, .dz_out, .alpha_acq, .beta_acq, .alpha_trk, .beta_trk,
      .gear_cycles, .preset_fine, .fine, .tracking);

  // Aid jump and written phase step share the accumulator; the aid's is selected last.
  dsm u_dsm (
      .clk, .rst_n, .fcw, .frac_on, .jump_base(phase_add_strobe ? phase_add : 21'sd0), .lambda,
      .jump_up(aid_step & aid_sign), .jump_down(aid_step & ~aid_sign), .preset_acc,
      .p, .acc, .acc_down, .acc_hold, .acc_up);

  dtc_map u_map_down (.acc(acc_down), .gain_taps, .fine_per_tap, .dc(dc_down), .df(df_down));
  dtc_map u_map_hold (.acc(acc_hold), .gain_taps, .fine_per_tap, .dc(dc_hold), .df(df_hold));
  dtc_map u_map_up   (.acc(acc_up),   .gain_taps, .fine_per_tap, .dc(dc_up),   .df(df_up));

  always_ff @(posedge clk) begin   // the candidates are the preset during reset
    if (aid_step && aid_sign)      {dc, df} <= {dc_up, df_up};
    else if (aid_step)             {dc, df} <= {dc_down, df_down};
    else                           {dc, df} <= {dc_hold, df_hold};
  end

  lock_detect u_lock_detect (
      .clk, .rst_n, .dz_out, .aid_step, .cal_error(1'b0), .clear_error, .locked, .lol, .error);
endmodule
