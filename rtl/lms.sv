// LMS of the DTC gain g (taps per DCO period: sign-data on the high-passed residue, or sign-sign) and sign-sign
// LMS of the coarse stage weights w_k (fine LSBs); the frequency word in use, with g rescaled by N_old/N_new at a
// change and the aid held afterwards while the LMS works outside the window. The fine LSBs per tap r is held.
module lms #(
    parameter int FREEZE    = 32,
    parameter int HOP_IDLE  = 64,
    parameter int HOP_QUIET = 32,
    parameter int HOP_LIMIT = 2048,     // watchdog: the hop's wait and hold end this many cycles after the rescale
    parameter int GAIN_GEAR = 1024      // cycles with the fraction on at the gain's doubled step (0: none)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,            // sequencer: fraction on and LMS enabled
    input  logic        early,
    input  logic        dz_out,
    input  logic        aid_step,
    input  logic [7:0]  residue,        // residue's top bits (acc[19:12]) of the code registered this cycle
    input  logic [4:0]  dc,             // coarse stages of that code
    input  logic        dtc_over,       // that code's remainder was past 1.5 fine ranges (dtc_map)
    input  logic        frac_on,
    input  logic [24:0] fcw,            // word asked for (u5.20)
    input  logic [15:0] preset_gain,    // u5.11 taps per DCO period
    input  logic [11:0] preset_ratio,   // u7.5 fine LSBs per tap
    input  logic [4:0][15:0] preset_weights,  // u12.4 fine LSBs of coarse stage k
    input  logic [3:0]  mu_g,
    input  logic [3:0]  mu_w,
    input  logic [1:0]  lms_hp,         // gain LMS: 0 sign-sign, n > 0 sign-data on q - LP(q), pole 1 - 2^-n
    output logic [24:0] fcw_active,     // word in use by the modulator
    output logic [24:0] fcw_active_next,  // the word in use after this edge
    output logic [15:0] gain_taps,
    output logic [11:0] fine_per_tap,
    output logic [4:0][15:0] weights,
    output logic        rescaling,
    output logic        aid_hold,
    output logic        hopping,        // rescaling, or the hop's wait and hold under way
    output logic        cal_error       // one cycle for each edge at which an update reached a clamp, or with
                                        // the fraction on a code was far past the line's reach (lock_detect
                                        // makes it a loss and keeps the user's sticky flag)
);
  import arith::*;
  localparam int FW = $clog2(FREEZE + 1), HW = $clog2((HOP_IDLE > HOP_QUIET ? HOP_IDLE : HOP_QUIET) + 1);
  localparam logic [15:0] G_MIN = 16'd1, G_MAX = 16'hffff;
  localparam logic [15:0] W_MIN = 16'd1, W_MAX = 16'hffff;
  localparam int GW = GAIN_GEAR > 0 ? $clog2(GAIN_GEAR + 1) : 1;
  localparam int WEIGHT_LEAK = 8;      // one weight update in 8 is the leak's (the scale's pin)
  localparam int WEIGHT_PIN  = 32;     // one in 32 updates every stage toward its own reference instead
  localparam int USE_WINDOW  = 256;    // cycles over which a stage counts as in use: its bit on in a judged code

  // the code of feedback edge k+2 is registered at edge j: the sign reaching us now is one register older
  logic [7:0]  q_d;
  logic [4:0]  dc_d;
  logic [15:0] q_lp;                   // low-pass of q_d, u8.8
  logic [7:0]  gain_frac;              // g below its LSB, 2^-8, for the sign-data steps
  logic signed [16:0] lp_diff, lp_step;
  logic signed [8:0]  hp;              // q_d - LP(q_d), the sign-data LMS's regressor: a register, formed from
                                       // the residue and LP's next value (off the gain's one-cycle path)
  logic [15:0] q_lp_next;
  logic signed [25:0] hp_step;         // in 2^-8 LSB of g
  logic [FW-1:0] freeze_count;
  logic [GW-1:0] gear_count;           // cycles with the fraction on, saturating at GAIN_GEAR
  logic        gear_on;                // before GAIN_GEAR the gain steps at mu_g + 1: it settles first, then finer
  logic signed [26:0] hp_shifted;
  // the rescale's (below)
  localparam int MULTIPLY_STEPS = 8, RESCALE_STEPS = 18;
  logic [24:0] fcw_new;
  logic [4:0]  scale_step;             // 0 .. RESCALE_STEPS - 1
  logic [24:0] scale_high;             // P's bits 40:16 after the multiply, then the division's remainder
  logic [17:0] scale_low;              // g, shifted out as P's bits 15:0 shift in (at 17:2), then the quotient
  logic        quotient_high;          // a quotient bit at 17 or 16: past G_MAX
  logic        multiplying, dividing_top;   // step < MULTIPLY_STEPS, step == MULTIPLY_STEPS: registers, as they
                                         // select the adders' operands
  logic [26:0] first_a, first_b, first_c, save_sum, save_carry, first_sum, second_a, second_sum;
  logic        next_bit, take_first, take_second;
  logic        update;
  logic        gain_up;              // g's step upward: e * sgn(q - 1/2) (sign-sign) or e (sign-data, signed step)
  logic [4:0]  up_w;
  logic [16:0] step_g, step_w;
  logic [15:0] step_w_and_above;       // bits at and above the weights' step
  logic signed [25:0] gain_step;       // in 2^-8 LSB of g
  logic [25:0] gain_base, gain_plus, gain_minus, gain_sum;
  logic [26:0] plus_a, plus_b, minus_a, minus_b, plus_sum, minus_sum;
  logic        gain_plus_clamped, gain_minus_clamped, gain_clamped;
  logic [4:0][15:0] w_plus, w_minus, w_next;
  logic [4:0]  w_clamped, w_clamped_plus, w_clamped_minus;
  logic [$clog2(USE_WINDOW)-1:0] leak_count;   // free-running; its low bits time the leak, its wrap the window
  logic        leak, pin;
  logic [4:0]  stages_seen;          // stages on in a judged code in this window so far
  logic [4:0]  stages_used;          // the same over the last whole window (all before one)
  logic [4:0]  stages_seen_off;      // stages off in a judged code in this window so far
  logic [4:0]  stages_varied;        // on in one judged code and off in another over the last whole window
  logic signed [19:0] used_excess;     // the weights of the stages in use less their references
  logic [4:0][15:0] w_reference;       // 2^k taps of the ratio in use, u12.4
  logic [4:0]  below_reference;
  logic [4:0]  w_hold;

  // e = +1 for feedback early (delay short); mu = 0: off. lms_hp = 0: g += 2^(mu_g-1)*e*sgn(q - 1/2).
  // lms_hp = n > 0: g += 2^(mu_g-1)*e*(q - LP(q)) / 256. At slow fractions the loop tracks the residue's ramp and
  // flips decisions in step with sgn(q - 1/2), which biased the sign-sign g 0.9-2.5 % (model); the loop can't
  // track the high-passed residue. w_k -= 2^(mu_w-1)*e*sgn(dc_k - 1/2): early with stage k on, the stage is
  // shorter than w_k, so w_k down; with it off, up. A stage on in every judged code of the last window, or off in
  // every one, takes no such step: its delay is then the same in each edge, which the loop's phase takes up, so the
  // error says nothing of it (stepping on the decisions' mean walked such a stage to its clamp, the gain with it).
  // r has no LMS: with the weights learned only g * r sets D, and the weights already carry the line's scale
  // (a ratio LMS on the remainder's half moved the k16 gain by up to 14 % in the model, spurs no better).
  // Frozen while the aid acts and FREEZE cycles after, at integer N, while rescaling and while not run.
  assign update = run & ~rescaling & (fcw_active[19:0] != 20'd0) & ~aid_step & (freeze_count == '0);
  // One update in WEIGHT_LEAK is the leak's instead: the gain and the weights share one scale that a channel of
  // few residues leaves free (they drifted together). The stages in use step together toward their references'
  // sum, which sets that scale and leaves their mismatch to the error (a leak toward each stage's own reference
  // held a stage that turns seldom, at slow fractions, near 2^k taps against its mismatch); a stage out of use
  // steps toward its own reference. One in WEIGHT_PIN updates every stage steps toward its own reference: that holds
  // the stages in use apart where a table's error would trade one for another (the model bench's 14-code table).
  assign leak   = (leak_count[$clog2(WEIGHT_LEAK)-1:0] == $clog2(WEIGHT_LEAK)'(WEIGHT_LEAK - 1));
  assign pin    = (leak_count[$clog2(WEIGHT_PIN)-1:0] == $clog2(WEIGHT_PIN)'(WEIGHT_PIN - 1));
  for (genvar k = 0; k < 5; k++) begin : g_reference
    assign w_reference[k] = 16'((17'(fine_per_tap) << k) >> 1);
  end
  for (genvar k = 0; k < 5; k++) begin : g_reference_compare
    assign below_reference[k] = weights[k] < w_reference[k];
  end
  assign used_excess = (stages_used[0] ? 20'(weights[0]) : 20'd0) + (stages_used[1] ? 20'(weights[1]) : 20'd0)
                     + (stages_used[2] ? 20'(weights[2]) : 20'd0) + (stages_used[3] ? 20'(weights[3]) : 20'd0)
                     + (stages_used[4] ? 20'(weights[4]) : 20'd0)
                     - (stages_used[0] ? 20'(w_reference[0]) : 20'd0) - (stages_used[1] ? 20'(w_reference[1]) : 20'd0)
                     - (stages_used[2] ? 20'(w_reference[2]) : 20'd0) - (stages_used[3] ? 20'(w_reference[3]) : 20'd0)
                     - (stages_used[4] ? 20'(w_reference[4]) : 20'd0);
  for (genvar k = 0; k < 5; k++) begin : g_leak
    assign w_hold[k] = leak ? ((stages_used[k] && !pin) ? (used_excess == 20'sd0) : (weights[k] == w_reference[k]))
                            : !stages_varied[k];
    assign up_w[k]   = !leak ? (early ^ dc_d[k])
                     : (stages_used[k] && !pin) ? used_excess[19] : below_reference[k];
  end
  assign gear_on = (GAIN_GEAR > 0) && (mu_g != 4'd0) && (mu_g != 4'd15) && (gear_count != GW'(GAIN_GEAR));
  // steps by 2^(mu_g + gear_on - 1): shifted by mu_g, then halved without the gear (no adder before the shifter;
  // mu = 0: that gain is not calibrated and its step is not used)
  assign step_g = gear_on ? 17'd1 << mu_g : (17'd1 << mu_g) >> 1;
  assign step_w = 17'd1 << (mu_w - 4'd1);
  assign step_w_and_above = 16'hffff << (mu_w - 4'd1);
  assign lp_diff    = $signed({1'b0, q_d, 8'd0}) - $signed({1'b0, q_lp});
  assign lp_step    = lp_diff >>> lms_hp;
  assign q_lp_next  = q_lp + 16'(lp_step);
  assign hp_shifted = 27'(hp) <<< mu_g;
  assign hp_step    = gear_on ? hp_shifted[25:0] : 26'(hp_shifted >>> 1);   // early: code short, more g where q > LP
  // One adder each way for both LMS: sign-data steps {g, g_frac} by the signed hp_step, sign-sign steps g by
  // step_g with the fraction left out (so it clears). early comes late (the detector latches at the reference's
  // rise, 8 ns before this edge): both sums and their clamps are formed from registers, and early only selects.
  assign gain_step  = (lms_hp != 2'd0) ? hp_step : $signed({1'b0, step_g, 8'd0});
  assign gain_base  = {2'b00, gain_taps, (lms_hp != 2'd0) ? gain_frac : 8'd0};
  // the two adders serve the rescale while it runs (the LMS is frozen then): first_sum and second_sum below
  assign plus_a     = rescaling ? save_sum : {gain_base[25], gain_base};
  assign plus_b     = rescaling ? save_carry : {gain_step[25], gain_step};
  assign minus_a    = rescaling ? second_a : {gain_base[25], gain_base};
  assign minus_b    = rescaling ? {2'b00, fcw_new} : {gain_step[25], gain_step};
  assign plus_sum   = plus_a + plus_b;
  assign minus_sum  = minus_a + ~minus_b + 27'd1;
  assign gain_plus  = plus_sum[25:0];
  assign gain_minus = minus_sum[25:0];
  assign gain_plus_clamped  = gain_plus[25] || gain_plus[24] || gain_plus[23:8] == 16'd0;    // past 0xFFFF or below 1
  assign gain_minus_clamped = gain_minus[25] || gain_minus[24] || gain_minus[23:8] == 16'd0;
  assign gain_up      = (lms_hp != 2'd0) ? early : (early == q_d[7]);
  assign gain_sum     = gain_up ? gain_plus : gain_minus;
  assign gain_clamped = gain_up ? gain_plus_clamped : gain_minus_clamped;
  for (genvar k = 0; k < 5; k++) begin : g_stage
    // w + 2^m and w - 2^m as an increment and a decrement of the bits at and above m (no carry enters them); the
    // clamps from the weight and the step beside them: w + 2^m past 0xFFFF where the bits at and above m are all
    // set, w - 2^m below 1 where w <= 2^m. early comes late: it only selects.
    assign w_plus[k]          = ((weights[k] | ~step_w_and_above) + 16'd1) & step_w_and_above
                                | (weights[k] & ~step_w_and_above);
    assign w_minus[k]         = ((weights[k] & step_w_and_above) - 16'd1) & step_w_and_above
                                | (weights[k] & ~step_w_and_above);
    assign w_clamped_plus[k]  = &(weights[k] | ~step_w_and_above);
    assign w_clamped_minus[k] = ((weights[k] & step_w_and_above) == 16'd0) || (weights[k] == step_w[15:0]);
    assign w_next[k]          = w_hold[k] ? weights[k]
                              : up_w[k] ? (w_clamped_plus[k] ? W_MAX : w_plus[k])
                                        : (w_clamped_minus[k] ? W_MIN : w_minus[k]);
    assign w_clamped[k]       = ~w_hold[k] & (up_w[k] ? w_clamped_plus[k] : w_clamped_minus[k]);
  end

  // Rescale in 18 steps on two adders, the quotient of g * N_old by N_new as a divider one bit a step from bit 17
  // gave it: the product P two bits of g a step (8 steps, shifting into the register from the top), a restoring
  // division two quotient bits a step (9 steps: bits 17 and 16 on P's top bits alone, then 15..0), the gain's load.

  // first adder: high + b0 * N_old + b1 * 2 N_old (a row of full adders takes the three to two), or the division's
  // {remainder, next bit} - N_new; the second adder the bit after on what the first left
  assign first_a    = multiplying  ? {2'b00, scale_high} :
                      dividing_top ? {3'b000, scale_high[24:1]} : {1'b0, scale_high, scale_low[17]};
  assign next_bit   = dividing_top ? scale_high[0] : scale_low[16];
  assign first_b    = multiplying ? (scale_low[0] ? {2'b00, fcw_active} : 27'd0) : ~{2'b00, fcw_new};
  assign first_c    = multiplying ? (scale_low[1] ? {1'b0, fcw_active, 1'b0} : 27'd0) : 27'd0;
  assign save_sum   = first_a ^ first_b ^ first_c;
  assign save_carry = {(first_a[25:0] & first_b[25:0]) | (first_c[25:0] & (first_a[25:0] ^ first_b[25:0])),
                       ~multiplying};   // the subtraction's + 1
  assign first_sum  = plus_sum;
  assign take_first = ~first_sum[26];   // {remainder, bit} >= N_new
  assign second_a   = {1'b0, take_first ? first_sum[24:0] : first_a[24:0], next_bit};
  assign second_sum = minus_sum;
  assign take_second = ~second_sum[26];

  // the gear's count clocked only while it moves: it saturates at GAIN_GEAR with the fraction on, rests at 0 off
  logic gear_clk;
  clock_gate u_gear_gate (.clk, .enable(!rst_n | (frac_on ? (gear_count != GW'(GAIN_GEAR)) : (gear_count != '0))),
                          .gated_clk(gear_clk));
  always_ff @(posedge gear_clk) gear_count <= (!rst_n || !frac_on) ? '0 : gear_count + 1'b1;

  // The rescale's registers clocked only while it runs and at its start, with no reset (each loads at the start
  // before it is read) and no hold gate of their own
  logic scale_clk;
  clock_gate u_scale_gate (.clk, .enable(rst_n & (rescaling | (fcw != fcw_active))), .gated_clk(scale_clk));

  // the ratio loads in reset alone (on the free clock: a bench whose clock starts high at time zero sees one edge
  // fewer through a gate, and the map's stages would fill a cycle late); the word in use in reset and at the
  // rescale's end, clocked only then
  logic word_clk;
  clock_gate u_word_gate (.clk, .enable(!rst_n | (rescaling && scale_step == 5'(RESCALE_STEPS - 1))),
                          .gated_clk(word_clk));
  always_ff @(posedge clk) begin
    if (!rst_n) fine_per_tap <= preset_ratio;
  end
  always_ff @(posedge word_clk) begin
    if (!rst_n) fcw_active <= fcw;
    else        fcw_active <= fcw_new;
  end

  always_ff @(posedge scale_clk) begin
    if (!rescaling) begin
      fcw_new      <= fcw;
      scale_step   <= '0;
      multiplying  <= 1'b1;
      dividing_top <= 1'b0;
      scale_high   <= '0;
      scale_low    <= {2'b00, gain_taps};
    end else begin
      scale_step   <= scale_step + 1'b1;
      multiplying  <= (scale_step < 5'(MULTIPLY_STEPS - 1));
      dividing_top <= (scale_step == 5'(MULTIPLY_STEPS - 1));
      if (multiplying) begin
        {scale_high, scale_low} <= {first_sum[26:2], first_sum[1:0], scale_low[17:2]};
      end else begin
        scale_high <= take_second ? second_sum[24:0] : second_a[24:0];
        if (dividing_top) quotient_high <= take_first | take_second;                 // bits 17, 16
        else              scale_low     <= {scale_low[15:0], take_first, take_second};
      end
    end
  end

  // hop: 0 none, 1 waiting for the aid to be idle HOP_IDLE cycles, 2 aid held until HOP_QUIET cycles inside
  logic [1:0] hop;
  logic [HW-1:0] hop_count;
  logic [$clog2(HOP_LIMIT)-1:0] hop_watch;   // cycles since the hop began

  assign aid_hold        = (hop == 2'd2);
  assign fcw_active_next = (rescaling && scale_step == 5'(RESCALE_STEPS - 1)) ? fcw_new : fcw_active;
  assign hopping  = rescaling | (hop != 2'd0);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      q_d          <= '0;
      hp           <= '0;
      dc_d         <= '0;
      q_lp         <= '0;
      gain_frac    <= '0;
      leak_count   <= '0;
      stages_seen  <= '0;
      stages_used  <= '1;
      stages_seen_off <= '0;
      stages_varied   <= '1;
      gain_taps    <= preset_gain;
      weights      <= preset_weights;
      rescaling    <= 1'b0;
      cal_error    <= 1'b0;
    end else begin
      cal_error    <= 1'b0;            // set again below by this edge's clamp
      q_d          <= residue;
      hp           <= $signed({1'b0, residue}) - $signed({1'b0, q_lp_next[15:8]});   // q_d - LP after this edge
      dc_d         <= dc;
      q_lp         <= q_lp_next;
      leak_count   <= leak_count + 1'b1;
      if (leak_count == '1) begin
        stages_used     <= stages_seen | dc_d;
        stages_varied   <= (stages_seen | dc_d) & (stages_seen_off | ~dc_d);
        stages_seen     <= '0;
        stages_seen_off <= '0;
      end else begin
        stages_seen     <= stages_seen | dc_d;
        stages_seen_off <= stages_seen_off | ~dc_d;
      end

      // gain_frac clears whenever g loads other than by a sign-data step (clamps, sign-sign, the rescale)
      if (update && mu_g != 4'd0) begin
        if (gain_clamped) begin
          gain_taps <= (!gain_sum[25] && gain_sum[24]) ? G_MAX : G_MIN;
          gain_frac <= '0;
          cal_error <= 1'b1;
        end else begin
          {gain_taps, gain_frac} <= gain_sum[23:0];
        end
      end
      if (update && mu_w != 4'd0) begin
        weights <= w_next;
        if (|w_clamped) cal_error <= 1'b1;
      end
      if (frac_on && dtc_over) cal_error <= 1'b1;   // LMS on or off: a gain or weights past the line's reach

      if (!rescaling) begin
        if (fcw != fcw_active) rescaling <= 1'b1;
      end else if (scale_step == 5'(RESCALE_STEPS - 1)) begin
        rescaling <= 1'b0;
        gain_frac <= '0;
        if (quotient_high || scale_low[15:0] == 16'd0) begin
          gain_taps <= quotient_high ? G_MAX : G_MIN;
          cal_error <= 1'b1;
        end else begin
          gain_taps <= scale_low[15:0];
        end
      end

    end
  end

  // the freeze count clocked only while it runs, the hop's registers only while a hop is under way (or starts)
  logic freeze_clk, hop_clk;
  clock_gate u_freeze_gate (.clk, .enable(!rst_n | aid_step | (freeze_count != '0)), .gated_clk(freeze_clk));
  clock_gate u_hop_gate (.clk, .enable(!rst_n | (hop != 2'd0) | (hop_watch != '0)
                                       | (rescaling && scale_step == 5'(RESCALE_STEPS - 1))), .gated_clk(hop_clk));
  always_ff @(posedge freeze_clk) begin
    if (!rst_n) freeze_count <= '0;
    else        freeze_count <= aid_step ? FW'(FREEZE) : (freeze_count != '0) ? freeze_count - 1'b1 : '0;
  end

  always_ff @(posedge hop_clk) begin
    if (!rst_n) begin
      hop       <= 2'd0;
      hop_count <= '0;
      hop_watch <= '0;
    end else begin
      // after a word change: wait for the aid to go idle, then hold it while the LMS works outside the window;
      // the watchdog ends both after HOP_LIMIT cycles, so a loop kept outside gets its aid and reacquisition back
      hop_watch <= (hop != 2'd0) ? hop_watch + 1'b1 : '0;
      if (rescaling && scale_step == 5'(RESCALE_STEPS - 1)) begin
        hop       <= (fcw_new[19:0] != 20'd0) ? 2'd1 : 2'd0;
        hop_count <= '0;
        hop_watch <= '0;
      end else if (hop != 2'd0 && hop_watch == $clog2(HOP_LIMIT)'(HOP_LIMIT - 1)) begin
        hop       <= 2'd0;
      end else if (hop == 2'd1) begin
        hop_count <= aid_step ? '0 : hop_count + 1'b1;
        if (!aid_step && hop_count == HW'(HOP_IDLE - 1)) begin
          hop       <= 2'd2;
          hop_count <= '0;
        end
      end else if (hop == 2'd2) begin
        hop_count <= dz_out ? '0 : hop_count + 1'b1;
        if (!dz_out && hop_count == HW'(HOP_QUIET - 1)) hop <= 2'd0;
      end
    end
  end
endmodule
