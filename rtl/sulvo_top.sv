// Sulvo logic as the product instances it: reset synchroniser, APB registers and the loop logic.
// The d_cosim wrapper instances sulvo_logic alone, its reset already synchronous to the reference.
module sulvo_top (
    input  logic        clk,             // inverted 50 MHz reference
    input  logic        rst_pin_n,       // asynchronous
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
    output logic        restart,         // to the divider and the dead-zone PFD
    output logic [1:0]  postdiv_sel,
    output logic        locked,
    output logic        error
);
  logic        rst_n, loop_rst_n, loop_reset;
  logic [24:0] fcw;
  logic [8:0]  preset_coarse;
  logic [7:0]  preset_fine;
  logic [19:0] preset_acc, lambda;
  logic [15:0] gain_taps, gain_now;
  logic [11:0] fine_per_tap, ratio_now, alpha_acq, alpha_trk;
  logic [4:0]  beta_acq, beta_trk;
  logic [3:0]  beta_trk_frac;
  logic [7:0]  gear_cycles, search_wait;
  logic [3:0]  mu_g, mu_w;
  logic [1:0]  lms_hp;
  logic [4:0][15:0] stage_weights, weights_now;
  logic        fa_enable, lms_enable, preset_start, relock_enable, carry_enable, clear_error;
  logic        lol, fa_active, cal_error;
  logic [2:0]  state;

  reset_sync u_reset_sync (.clk, .rst_pin_n, .rst_n);

  regs u_regs (
      .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
      .locked, .lol, .error, .cal_error, .fa_active, .state, .coarse, .fine, .p, .gain_now, .ratio_now,
      .weights_now, .fcw, .preset_coarse, .preset_fine, .preset_acc, .gain_taps, .fine_per_tap, .stage_weights,
      .alpha_acq, .beta_acq, .alpha_trk, .beta_trk, .beta_trk_frac, .gear_cycles, .lambda, .mu_g, .mu_w, .lms_hp, .fa_enable,
      .lms_enable, .preset_start, .relock_enable, .carry_enable, .search_wait, .postdiv_sel, .clear_error, .loop_reset);

  assign loop_rst_n = rst_n & ~loop_reset;

  sulvo_logic u_logic (
      .clk, .rst_n(loop_rst_n), .early, .dz_out, .dz_sign, .fcw, .preset_coarse, .preset_fine, .preset_acc, .gain_taps,
      .fine_per_tap, .stage_weights, .alpha_acq, .beta_acq, .alpha_trk, .beta_trk, .beta_trk_frac, .gear_cycles,
      .lambda, .fa_enable,
      .preset_start, .lms_enable, .relock_enable, .carry_enable, .search_wait, .mu_g, .mu_w, .lms_hp,
      .phase_add(21'sd0), .phase_add_strobe(1'b0), .clear_error,
      .coarse, .fine, .p, .dc, .df, .restart, .locked, .lol, .fa_active, .error, .cal_error, .state,
      .gain_now, .ratio_now, .weights_now);
endmodule
