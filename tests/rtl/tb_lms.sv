// Directed bench of lms: gain (sign-sign, and sign-data on the high-passed residue) and stage-weight update signs
// with the code one register late, steps, freeze after the aid, none at integer N, clamps and cal_error, the
// rescale at a word change, the aid hold after it, the weights' leak.
`timescale 1ns/1ps
module tb_lms;
  `include "check.svh"

  logic        clk = 0, rst_n = 0, run = 1, early = 0, dz_out = 0, aid_step = 0;
  logic [7:0]  residue = '0;
  logic [4:0]  dc = '0;
  logic        dtc_over = 0, frac_on = 1;
  logic [24:0] fcw = {5'd16, 20'h40000};                 // 16.25
  logic [15:0] preset_gain = 16'h5400;                   // 10.5 taps
  logic [11:0] preset_ratio = 12'h300;                   // 24 LSBs a tap
  logic [4:0][15:0] preset_weights = {16'd6144, 16'd3072, 16'd1536, 16'd768, 16'd384};   // 2^k taps
  logic [3:0]  mu_g = 4'd3, mu_w = 4'd2;                 // steps 4 and 2 LSB
  logic [1:0]  lms_hp = 2'd0;                            // sign-sign first
  logic [24:0] fcw_active, fcw_active_next;
  logic [15:0] gain_taps;
  logic [11:0] fine_per_tap;
  logic [4:0][15:0] weights;
  logic        rescaling, aid_hold, hopping, cal_error;

  lms #(.GAIN_GEAR(0)) dut (.*);   // the steps without the gain's gear (the loop's cases run it)
  always #10 clk = ~clk;

  // one cycle: inputs set after the falling edge, outputs read after the rising edge; q: residue >= 1/2
  task automatic cycle_residue(input bit e, input logic [7:0] r, input logic [4:0] stages);
    early = e; residue = r; dc = stages;
    @(posedge clk); #1;
    @(negedge clk);
  endtask
  task automatic cycle(input bit e, input bit q, input logic [4:0] stages);
    cycle_residue(e, {q, 7'h25}, stages);
  endtask

  // gain and its fraction, in 2^-8 LSB
  function automatic int fine_gain();
    return int'({gain_taps, dut.gain_frac});
  endfunction

  // weights against the presets plus a step count per stage
  function automatic bit weights_are(input int d4, input int d3, input int d2, input int d1, input int d0);
    int want [5] = '{d0, d1, d2, d3, d4};
    for (int k = 0; k < 5; k++) if (weights[k] != 16'(int'(preset_weights[k]) + 2 * want[k])) return 0;
    return 1;
  endfunction

  int g0, r0, seen_clamps;
  logic [24:0] word_old;
  logic [63:0] want_q;
  logic [15:0] want_g;
  bit          clamped;
  logic [4:0][15:0] w0;
  initial begin
    repeat (2) @(posedge clk);
    #1 check(gain_taps == 16'h5400 && fine_per_tap == 12'h300 && weights == preset_weights && fcw_active == fcw &&
             !cal_error, "reset: presets");
    @(negedge clk) rst_n = 1;

    // residue and stage signs reach the update one cycle late: the first cycle's update uses the reset's zeros.
    // Early (delay short): g down with q < 1/2, up with q >= 1/2; w_k down with stage k on, up with it off.
    cycle(1, 1, 5'b00101);
    check(gain_taps == 16'h5400 - 4 && weights_are(1, 1, 1, 1, 1), "early, q < 1/2, stages off (reset's)");
    cycle(1, 0, 5'b00000);
    check(gain_taps == 16'h5400 && weights_are(2, 2, 0, 2, 0), "early, q >= 1/2, stages 2 and 0 on");
    cycle(0, 0, 5'b11111);
    check(gain_taps == 16'h5400 + 4 && weights_are(1, 1, -1, 1, -1), "late, q < 1/2, stages off: w down");
    cycle(0, 1, 5'b00000);
    check(gain_taps == 16'h5400 + 8 && weights_are(2, 2, 0, 2, 0), "late with every stage on: w up");
    check(fine_per_tap == 12'h300, "r held at its preset");

    // freeze: the aid's cycle and 32 after
    g0 = gain_taps; w0 = weights;
    aid_step = 1; cycle(1, 1, 5'b00001); aid_step = 0;
    for (int k = 0; k < 32; k++) cycle(1, 1, 5'b00001);
    check(gain_taps == g0 && weights == w0, $sformatf("frozen 33 cycles: %h", gain_taps));
    cycle(1, 1, 5'b00001);
    check(gain_taps == g0 + 4 && weights[0] == w0[0] - 2 && weights[1] == w0[1] + 2, "runs again after the freeze");
    w0 = weights;
    run = 0; cycle(1, 1, 5'b00001);
    check(gain_taps == g0 + 4 && weights == w0, "held while not run"); run = 1;

    // clamp: cal_error
    mu_g = 4'd15; mu_w = 4'd0;
    cycle(1, 1, 0);
    cycle(1, 1, 0);
    check(!cal_error && gain_taps == 16'hd40c, "two steps of 2^14 below the clamp");
    cycle(1, 1, 0);
    check(gain_taps == 16'hffff && cal_error, $sformatf("clamped at the top: %h, cal_error", gain_taps));
    // a stage weight at either clamp: cal_error, the gain's LMS off
    rst_n = 0; mu_g = 4'd0; mu_w = 4'd2; preset_weights[4] = 16'hfffe; preset_weights[0] = 16'd2;
    cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
    check(!cal_error && weights == preset_weights, "reset clears cal_error");
    cycle(1, 0, 0);
    check(weights[4] == 16'hffff && weights[0] == 16'd4 && cal_error, "w4 clamped at the top");
    rst_n = 0; cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
    cycle(0, 0, 0);
    check(weights[0] == 16'd1 && weights[4] == 16'hfffc && cal_error, "w0 clamped at 1");
    // a clamped df: cal_error with the fraction on, LMS running or not; none with the fraction off
    rst_n = 0; mu_w = 4'd0; cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
    run = 0; frac_on = 0; dtc_over = 1; cycle(0, 0, 0);
    check(!cal_error, "df clamped, fraction off: no cal_error");
    frac_on = 1; cycle(0, 0, 0);
    check(cal_error, "df clamped, fraction on, LMS off: cal_error");
    dtc_over = 0; run = 1;
    rst_n = 0; mu_g = 4'd3; mu_w = 4'd2; preset_weights[4] = 16'd6144; preset_weights[0] = 16'd384;
    cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
    check(!cal_error && gain_taps == 16'h5400 && weights == preset_weights, "reset clears cal_error");

    // word change to 12.5: g rescaled by 16.25 / 12.5, the new word in use 19 cycles later, no update meanwhile
    run = 0;
    fcw = {5'd12, 20'h80000};
    cycle(0, 0, 0);
    check(rescaling && hopping && fcw_active == {5'd16, 20'h40000} && fcw_active_next == fcw_active,
          "rescaling, old word still in use");
    for (int k = 0; k < 17; k++) cycle(0, 0, 0);
    check(rescaling && fcw_active_next == fcw, "rescaling for 18 cycles; the new word comes at the next edge");
    cycle(0, 0, 0);
    check(!rescaling && fcw_active == fcw && gain_taps == 16'h6d33,
          $sformatf("rescaled: g %h (want 6d33 = floor(0x5400 * 1.3)), word %h", gain_taps, fcw_active));
    // hop: after 64 cycles without an aid action the aid is held, until 32 cycles inside the window
    for (int k = 0; k < 63; k++) cycle(0, 0, 0);
    check(!aid_hold, "not held after 63 idle cycles");
    cycle(0, 0, 0);
    check(aid_hold, "held after 64 idle cycles");
    dz_out = 1; for (int k = 0; k < 10; k++) cycle(0, 0, 0); dz_out = 0;
    for (int k = 0; k < 31; k++) cycle(0, 0, 0);
    check(aid_hold, "still held after 31 cycles inside");
    cycle(0, 0, 0);
    check(!aid_hold && !hopping, "released after 32 cycles inside");
    // integer word: no update, no hold after its rescale
    run = 1; fcw = {5'd20, 20'h0};
    for (int k = 0; k < 19; k++) cycle(0, 0, 0);
    g0 = gain_taps; w0 = weights;
    check(fcw_active == fcw && gain_taps == 16'(27955 * 125 / 200), $sformatf("to 20.0: g %0d", gain_taps));
    for (int k = 0; k < 100; k++) cycle(1, 1, 5'b10101);
    check(gain_taps == g0 && weights == w0 && !aid_hold, "integer N: no LMS, no hold");
    // mu = 0: that gain stays
    fcw = {5'd16, 20'h40000};
    for (int k = 0; k < 19; k++) cycle(0, 0, 0);
    mu_w = 4'd0; g0 = gain_taps; r0 = fine_per_tap; w0 = weights;
    for (int k = 0; k < 80; k++) cycle(k[0], k[1], k[4:0]);
    check(weights == w0 && fine_per_tap == r0 && gain_taps != g0, "mu_w = 0: weights held, g calibrated");
    mu_g = 4'd0; mu_w = 4'd2; g0 = gain_taps;
    for (int k = 0; k < 80; k++) cycle(k[0], k[1], k[4:0]);
    check(weights != w0 && gain_taps == g0, "mu_g = 0: g held, weights calibrated");

    // lms_hp = 2: g += e * (q - LP(q)) * 2^(mu_g-1) / 256, LP(q) += (q - LP(q)) / 4, q one register late
    rst_n = 0; mu_g = 4'd3; mu_w = 4'd0; lms_hp = 2'd2;
    cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
    cycle_residue(1, 8'd200, 0);
    check(fine_gain() == 16'h5400 * 256, "reset's q = 0, LP = 0: no step");
    cycle_residue(1, 8'd100, 0);
    check(fine_gain() == 16'h5400 * 256 + 800 && dut.q_lp == 16'd12800,
          $sformatf("early, q 200, LP 0: +200 * 4 / 256 LSB (%0d), LP 50.0 (%0d)", fine_gain(), dut.q_lp));
    cycle_residue(0, 8'd0, 0);
    check(fine_gain() == 16'h5400 * 256 + 600 && dut.q_lp == 16'd16000,
          $sformatf("late, q 100, LP 50: -50 * 4 (%0d), LP 62.5 (%0d)", fine_gain(), dut.q_lp));
    cycle_residue(1, 8'd0, 0);
    check(fine_gain() == 16'h5400 * 256 + 352 && dut.q_lp == 16'd12000,
          $sformatf("early, q 0, LP 62: -62 * 4 (%0d), LP down by a quarter (%0d)", fine_gain(), dut.q_lp));
    lms_hp = 2'd1;
    cycle_residue(0, 8'd0, 0);
    check(fine_gain() == 16'h5400 * 256 + 352 + 46 * 4 && dut.q_lp == 16'd6000,
          $sformatf("lms_hp = 1: late, q 0, LP 46: +46 * 4 (%0d), LP halved (%0d)", fine_gain(), dut.q_lp));
    lms_hp = 2'd0; g0 = gain_taps;
    cycle(1, 1, 0);
    check(gain_taps == g0 - 4 && dut.gain_frac == 0, "lms_hp = 0: early, last q < 1/2: g down 4, the fraction cleared");
    // sign-data clamps: cal_error, the fraction cleared
    lms_hp = 2'd3; mu_g = 4'd15;
    for (int k = 0; k < 6; k++) cycle_residue(1, 8'd255, 0);
    check(gain_taps == 16'hffff && dut.gain_frac == 0 && cal_error,
          $sformatf("early, q > LP: clamped at the top (%h.%h)", gain_taps, dut.gain_frac));
    rst_n = 0; cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
    cycle_residue(0, 8'd255, 0);
    for (int k = 0; k < 6; k++) cycle_residue(0, 8'd255, 0);
    check(gain_taps == 16'd1 && dut.gain_frac == 0 && cal_error,
          $sformatf("late, q > LP: clamped at 1 (%h.%h)", gain_taps, dut.gain_frac));
    // a rescale loads its quotient with no fraction
    rst_n = 0; mu_g = 4'd3; lms_hp = 2'd2; cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
    cycle_residue(1, 8'd200, 0); cycle_residue(1, 8'd100, 0);
    check(dut.gain_frac == 8'd32 && !cal_error, "fraction 32 before the rescale");
    run = 0; fcw = {5'd12, 20'h80000};
    for (int k = 0; k < 19; k++) cycle(0, 0, 0);
    check(!rescaling && fcw_active == fcw && gain_taps == 16'(int'(16'h5403) * 13 / 10) && dut.gain_frac == 0,
          $sformatf("rescaled from 5403.20: %h.%h", gain_taps, dut.gain_frac));
    // the weights' leak, on every eighth edge from reset: the stages in use (all from reset) step together toward
    // their references' sum, whatever the error; a stage out of use over a whole window toward its own reference
    run = 1; mu_g = 4'd0; mu_w = 4'd2; fcw = {5'd16, 20'h40000};
    preset_weights = {16'd6144, 16'd3072, 16'd1536, 16'd768 - 16'd40, 16'd384 + 16'd20};   // sum 20 under 2^k taps'
    rst_n = 0; cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
    for (int k = 0; k < 7; k++) cycle(k % 2 == 0, 0, 0);   // four steps up, three down: the sum 10 under
    w0 = weights;
    cycle(0, 0, 0);                                        // late with every stage off: each w down, but leaking
    check(weights[0] == w0[0] + 2 && weights[1] == w0[1] + 2 && weights[4] == w0[4] + 2,
          $sformatf("leak: every stage in use up together (w0 %0d, over its reference)", weights[0]));
    preset_weights = {16'd6144 + 16'd100, 16'd3072 - 16'd100, 16'd1536, 16'd768, 16'd384};
    rst_n = 0; cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
    for (int k = 0; k < 256; k++) cycle(k % 2 == 0, 0, 5'b00111);
    check(dut.stages_used == 5'b00111, $sformatf("stages 3 and 4 out of use after a window (%b)", dut.stages_used));
    for (int k = 0; k < 7; k++) cycle(k % 2 == 0, 0, 5'b00111);
    w0 = weights;
    cycle(1, 0, 5'b00111);                                 // early: stages 3 and 4 (off) would step up
    check(weights[4] == w0[4] - 2 && weights[3] == w0[3] + 2, "leak: each stage out of use toward its own reference");
    check(weights[0] - w0[0] == weights[1] - w0[1] && weights[1] - w0[1] == weights[2] - w0[2],
          "leak: the stages in use together");
    // a stage on in every judged code of a window, or off in every one, takes no step on the error (its delay is
    // the same in each edge); one that turned both ways does
    for (int k = 0; k < 248; k++) cycle(k % 2 == 0, 0, 5'b00111);   // the rest of a window of one code
    check(dut.stages_varied == 5'b00000, $sformatf("no stage varied in that window (%b)", dut.stages_varied));
    w0 = weights;
    cycle(1, 0, 5'b00111);                                 // not the leak's edge: early
    check(weights == w0, "no step on the error for stages held on or off through the window");
    for (int k = 0; k < 255; k++) cycle(k % 2 == 0, 0, (k % 2 == 0) ? 5'b00111 : 5'b00110);
    check(dut.stages_varied == 5'b00001, $sformatf("stage 0 varied in that window (%b)", dut.stages_varied));
    cycle(1, 0, 5'b00111);
    w0 = weights;
    cycle(1, 0, 5'b00111);                                 // early, stage 0 on in the code judged: w0 down
    check(weights[0] == w0[0] - 2 && weights[1] == w0[1] && weights[2] == w0[2] && weights[4] == w0[4],
          $sformatf("stage 0 alone steps on the error (w0 %0d from %0d)", weights[0], w0[0]));
    // the rescale against its rule, 300 random words and gains from reset (run off): g * N_old / N_new, past
    // 0xFFFF clamped to it and to 1 below it, each clamp with cal_error, 19 cycles from the word's change
    run = 0; mu_g = 4'd0; mu_w = 4'd0; seen_clamps = 0;
    for (int n = 0; n < 300; n++) begin
      preset_gain = 16'($urandom_range(1, 16'hffff));
      fcw = 25'($urandom_range(6 << 20, (32 << 20) - 1));
      rst_n = 0; cycle(0, 0, 0); cycle(0, 0, 0); rst_n = 1;
      word_old = fcw;
      fcw = (n % 7 == 3) ? 25'($urandom_range(1, 1 << 20)) : 25'($urandom_range(6 << 20, (32 << 20) - 1));
      want_q = (64'(preset_gain) * 64'(word_old)) / 64'(fcw);
      want_g = (want_q > 64'hffff) ? 16'hffff : (want_q == 0) ? 16'd1 : 16'(want_q);
      clamped = 0;
      for (int k = 0; k < 19; k++) begin
        cycle(0, 0, 0);
        clamped |= cal_error;
      end
      seen_clamps += int'(want_q > 64'hffff || want_q == 0);
      check(!rescaling && fcw_active == fcw && gain_taps == want_g && clamped == (want_q > 64'hffff || want_q == 0),
            $sformatf("rescale %0d: %h * %h / %h: g %h, want %h", n, preset_gain, word_old, fcw, gain_taps, want_g));
    end
    check(seen_clamps > 20, $sformatf("rescale clamps reached: %0d", seen_clamps));
    finish_checks("tb_lms");
  end
endmodule
