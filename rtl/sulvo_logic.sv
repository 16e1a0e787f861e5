// Sulvo loop logic, clocked on the reference's falling edge (clk = inverted reference).
// Pipeline: logic edge j follows reference edge k, whose comparisons (early, dz_out, dz_sign) are the inputs.
// coarse and fine are registered at edge j and act at once. The modulator's step of edge j leaves as p and
// dc/df at edge j+2 (the DTC map's two stages; p waits beside it). The divider loads p on its next output
// edge and the DTC loads dc/df on the next falling edge of ckfb, so both act on feedback edge k+4.
module sulvo_logic (
    input  logic               clk,
    input  logic               rst_n,            // synchronous, over four edges at least with the settings known
    input  logic               early,
    input  logic               dz_out,
    input  logic               dz_sign,
    input  logic [24:0]        fcw,
    input  logic [8:0]         preset_coarse,
    input  logic [7:0]         preset_fine,
    input  logic [19:0]        preset_acc,
    input  logic [15:0]        gain_taps,        // preset DTC gain, u5.11 taps per DCO period
    input  logic [11:0]        fine_per_tap,     // preset fine LSBs per tap, u7.5
    input  logic [4:0][15:0]   stage_weights,    // preset coarse stage weights, u12.4 fine LSBs
    input  logic [11:0]        alpha_acq,
    input  logic [4:0]         beta_acq,
    input  logic [11:0]        alpha_trk,
    input  logic [4:0]         beta_trk,
    input  logic [3:0]         beta_trk_frac,    // the tracking step's sixteenths of a fine LSB
    input  logic [7:0]         gear_cycles,
    input  logic [19:0]        lambda,
    input  logic               fa_enable,
    input  logic               preset_start,     // 1: reset enters tracking with the presets
    input  logic               lms_enable,
    input  logic               relock_enable,    // loss of lock in tracking returns to acquisition
    input  logic               carry_enable,     // coarse carry when the fine bank nears a rail
    input  logic [7:0]         search_wait,      // band search: cycles from a step's start to its reading, >= 3
    input  logic [3:0]         mu_g,             // LMS steps: 2^(mu-1) LSB
    input  logic [3:0]         mu_w,
    input  logic [1:0]         lms_hp,           // gain LMS: 0 sign-sign, n > 0 sign-data, residue high-passed
    input  logic signed [20:0] phase_add,
    input  logic               phase_add_strobe,
    input  logic               clear_error,      // clears the sticky error flag
    output logic [8:0]         coarse,
    output logic [7:0]         fine,
    output logic [4:0]         p,
    output logic [4:0]         dc,
    output logic [6:0]         df,
    output logic               restart,          // band search: restart MMD and PFD on the reference
    output logic               locked,
    output logic               lol,
    output logic               fa_active,
    output logic               error,            // sticky: a loss of lock since reset or the last clear
    output logic               cal_error,        // sticky: a calibration clamp since reset or the last clear
    output logic [2:0]         state,
    output logic [15:0]        gain_now,         // LMS gains in use
    output logic [11:0]        ratio_now,
    output logic [4:0][15:0]   weights_now
);
  localparam logic [7:0] SEARCH_FINE = 8'd64;    // 25 % of the fine range (a coarse step is half of it)

  logic               frac_on, aid_on, loop_on, lms_on, searching, search_start, lock_restart, tracking;
  logic               seq_aid_on, seq_loop_on, seq_lms_on, dz_seen;
  logic [1:0]         settle;             // edges left whose comparisons precede the logic's first codes
  logic               search_busy, search_done;
  logic [8:0]         search_trial, search_result;
  logic               aid_step, aid_sign, aid_hold, rescaling, hopping;
  logic               lock_raw, loss, bb_tracking, carry_down, carry_up;
  logic               cal_event;          // lms: a clamp this cycle
  logic [24:0]        fcw_active, fcw_active_next;
  logic               frac_on_next;
  logic [19:0]        frac_word;          // the fraction in use, registered: off the modulator's one-cycle path
  logic [19:0]        acc;
  logic [4:0]         p_step;             // the modulator's modulus, two edges ahead of p
  logic [1:0][4:0]    p_wait;
  logic [1:0][7:0]    residue_wait;       // the residue's top bits, kept with their code for the LMS
  logic               dtc_over;

  sequencer u_sequencer (
      .clk, .rst_n, .preset_start, .fa_enable, .lms_enable, .relock_enable, .search_busy, .search_done,
      .locked(lock_raw), .loss, .aid_hold, .hopping, .state, .search_start, .searching, .frac_on, .frac_on_next,
      .aid_on(seq_aid_on), .loop_on(seq_loop_on), .lms_on(seq_lms_on), .lock_restart, .tracking);

  // After reset the feedback edges of the next two comparisons still run on the presets' modulus and code (the
  // DTC map's stages): the filters, aid and LMS hold and the window's output is not counted.
  always_ff @(posedge clk) begin
    if (!rst_n)              settle <= 2'd2;
    else if (settle != 2'd0) settle <= settle - 2'd1;
  end
  assign loop_on = seq_loop_on & (settle == 2'd0);
  assign aid_on  = seq_aid_on & (settle == 2'd0);
  assign lms_on  = seq_lms_on & (settle == 2'd0);
  assign dz_seen = dz_out & (settle == 2'd0);

  band_search u_band_search (
      .clk, .rst_n, .start(search_start), .dz_sign, .wait_cycles(search_wait), .trial(search_trial),
      .restart, .busy(search_busy), .done(search_done), .result(search_result));

  fa_filter u_fa_filter (
      .clk, .rst_n, .aid_on, .dz_out(dz_seen), .dz_sign, .preset_coarse, .load(searching), .load_coarse(search_trial),
      .carry_down, .carry_up, .coarse, .fa_active, .step(aid_step), .sign(aid_sign));

  bb_filter u_bb_filter (
      .clk, .rst_n, .run(loop_on), .load(searching), .load_fine(SEARCH_FINE), .carry_enable,
      .coarse_bottom(coarse == 9'd0), .coarse_top(coarse == 9'd511), .early, .dz_out(dz_seen),
      .alpha_acq, .beta_acq, .alpha_trk, .beta_trk, .beta_trk_frac, .gear_cycles, .preset_fine, .fine, .tracking(bb_tracking),
      .carry_down, .carry_up);

  lms u_lms (
      .clk, .rst_n, .run(lms_on), .early, .dz_out(dz_seen), .aid_step, .residue(residue_wait[1]), .dc, .dtc_over,
      .frac_on,
      .fcw, .preset_gain(gain_taps), .preset_ratio(fine_per_tap), .preset_weights(stage_weights), .mu_g, .mu_w,
      .lms_hp,
      .fcw_active, .fcw_active_next, .gain_taps(gain_now), .fine_per_tap(ratio_now), .weights(weights_now),
      .rescaling, .aid_hold, .hopping, .cal_error(cal_event));

  // frac_on and the word in use as they will be after this edge, so frac_word equals frac_on ? fraction : 0; it
  // can move only in reset, while rescaling or where frac_on changes, so it is clocked only then
  logic frac_clk;
  clock_gate u_frac_gate (.clk, .enable(!rst_n | rescaling | (frac_on_next != frac_on)), .gated_clk(frac_clk));
  always_ff @(posedge frac_clk) begin
    if (!rst_n) frac_word <= preset_start ? fcw[19:0] : 20'd0;
    else        frac_word <= frac_on_next ? fcw_active_next[19:0] : 20'd0;
  end

  // Aid jump and written phase step share the accumulator; the aid's is selected last.
  dsm u_dsm (
      .clk, .rst_n, .fcw({fcw_active[24:20], frac_word}), .frac_on(1'b1),
      .jump_base(phase_add_strobe ? phase_add : 21'sd0), .lambda,
      .jump_up(aid_step & aid_sign), .jump_down(aid_step & ~aid_sign), .preset_acc,
      .p(p_step), .acc);

  // The map runs on the registered residue: the aid's choice is made before it, so one map serves.
  dtc_map u_map (.clk, .acc, .gain_taps(gain_now), .fine_per_tap(ratio_now), .weights(weights_now),
                 .dc, .df, .over(dtc_over));

  always_ff @(posedge clk) begin   // p and the residue wait two edges beside the map
    if (!rst_n) begin
      p_wait       <= {2{p_step}};   // the preset modulus, whatever the map holds (it fills in reset)
      residue_wait <= {2{preset_acc[19:12]}};
    end else begin
      p_wait       <= {p_wait[0], p_step};
      residue_wait <= {residue_wait[0], acc[19:12]};
    end
  end
  assign p = p_wait[1];

  lock_detect u_lock_detect (
      .clk, .rst_n, .dz_out(dz_seen), .aid_step, .cal_event, .clear_error, .restart(lock_restart), .timing(frac_on),
      .locked(lock_raw),
      .loss, .lol, .error, .cal_error);

  assign locked = lock_raw & tracking;
endmodule
