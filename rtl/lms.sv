// Sign-sign LMS of the DTC gain g (taps per DCO period) and of the fine LSBs per tap r, and the frequency word
// in use. g += 2^(mu_g-1) * e * sgn(q - 1/2), r += 2^(mu_r-1) * e * sgn(rem - 1/2) (mu = 0: off), e = +1 for
// feedback early, where q and rem (the residue and the tap remainder) belong to the code that made this
// feedback edge. r is only identifiable where the remainders fall on both sides of 1/2. Frozen while
// the aid acts and FREEZE cycles after, at integer N and while not run. A new word rescales g by N_old/N_new
// (sequential divide) before it takes effect; once the aid has been idle HOP_IDLE cycles after that, the aid
// is held so the LMS works outside the window too, until HOP_QUIET cycles inside it.
module lms #(
    parameter int FREEZE    = 32,
    parameter int HOP_IDLE  = 64,
    parameter int HOP_QUIET = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,            // sequencer: fraction on and LMS enabled
    input  logic        early,
    input  logic        dz_out,
    input  logic        aid_step,
    input  logic        q_half,         // residue >= 1/2 of the code registered this cycle (with dc/df)
    input  logic        rem_half,       // tap remainder >= 1/2 of that code
    input  logic [24:0] fcw,            // word asked for (u5.20)
    input  logic [15:0] preset_gain,    // u5.11 taps per DCO period
    input  logic [11:0] preset_ratio,   // u7.5 fine LSBs per tap
    input  logic [3:0]  mu_g,
    input  logic [3:0]  mu_r,
    output logic [24:0] fcw_active,     // word in use by the modulator
    output logic [15:0] gain_taps,
    output logic [11:0] fine_per_tap,
    output logic        rescaling,
    output logic        aid_hold,
    output logic        cal_error       // an update reached a clamp: the DTC can't cancel the residue
);
  localparam logic [15:0] G_MIN = 16'd1, G_MAX = 16'hffff;
  localparam logic [11:0] R_MIN = 12'd1, R_MAX = 12'hfff;

  // the code of feedback edge k+2 is registered at edge j: the sign reaching us now is one register older
  logic        q_half_d, rem_half_d;
  logic [5:0]  freeze_count;
  logic        update;
  logic        up_g, up_r;
  logic [16:0] step_g;
  logic [12:0] step_r;
  logic [16:0] g_sum;
  logic [12:0] r_sum;

  assign update = run & ~rescaling & (fcw_active[19:0] != 20'd0) & ~aid_step & (freeze_count == 6'd0);
  assign up_g   = (early == q_half_d);
  assign up_r   = (early == rem_half_d);
  assign step_g = 17'd1 << (mu_g - 4'd1);   // mu = 0: that gain is not calibrated
  assign step_r = 13'd1 << (mu_r - 4'd1);
  assign g_sum  = up_g ? {1'b0, gain_taps} + step_g : {1'b0, gain_taps} - step_g;
  assign r_sum  = up_r ? {1'b0, fine_per_tap} + step_r : {1'b0, fine_per_tap} - step_r;

  // rescale: quotient of g * N_old by N_new, one bit a cycle from bit 17
  logic [40:0] dividend;               // u10.31, then the remainder
  logic [24:0] fcw_new;
  logic [4:0]  quotient_bit;
  logic [17:0] quotient, quotient_next;
  logic [42:0] divisor_shifted;
  logic        take;

  assign divisor_shifted = {18'd0, fcw_new} << quotient_bit;
  assign take            = {2'b00, dividend} >= divisor_shifted;
  assign quotient_next   = take ? quotient | (18'd1 << quotient_bit) : quotient;

  // hop: 0 none, 1 waiting for the aid to be idle, 2 aid held
  logic [1:0] hop;
  logic [6:0] hop_count;

  assign aid_hold = (hop == 2'd2);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      q_half_d     <= 1'b0;
      rem_half_d   <= 1'b0;
      freeze_count <= 6'd0;
      gain_taps    <= preset_gain;
      fine_per_tap <= preset_ratio;
      fcw_active   <= fcw;
      fcw_new      <= fcw;
      rescaling    <= 1'b0;
      dividend     <= '0;
      quotient_bit <= 5'd0;
      quotient     <= '0;
      hop          <= 2'd0;
      hop_count    <= 7'd0;
      cal_error    <= 1'b0;
    end else begin
      q_half_d     <= q_half;
      rem_half_d   <= rem_half;
      freeze_count <= aid_step ? 6'(FREEZE) : (freeze_count != 6'd0) ? freeze_count - 6'd1 : 6'd0;

      if (update && mu_g != 4'd0) begin
        if (g_sum[16] || g_sum[15:0] < G_MIN) begin
          gain_taps <= up_g ? G_MAX : G_MIN;
          cal_error <= 1'b1;
        end else begin
          gain_taps <= g_sum[15:0];
        end
      end
      if (update && mu_r != 4'd0) begin
        if (r_sum[12] || r_sum[11:0] < R_MIN) begin
          fine_per_tap <= up_r ? R_MAX : R_MIN;
          cal_error    <= 1'b1;
        end else begin
          fine_per_tap <= r_sum[11:0];
        end
      end

      if (!rescaling) begin
        if (fcw != fcw_active) begin
          rescaling    <= 1'b1;
          fcw_new      <= fcw;
          dividend     <= 41'(gain_taps) * 41'(fcw_active);
          quotient     <= '0;
          quotient_bit <= 5'd17;
        end
      end else begin
        if (take) dividend <= 41'({2'b00, dividend} - divisor_shifted);
        quotient     <= quotient_next;
        quotient_bit <= quotient_bit - 5'd1;
        if (quotient_bit == 5'd0) begin
          rescaling  <= 1'b0;
          fcw_active <= fcw_new;
          if (quotient_next > 18'(G_MAX) || quotient_next < 18'(G_MIN)) begin
            gain_taps <= (quotient_next > 18'(G_MAX)) ? G_MAX : G_MIN;
            cal_error <= 1'b1;
          end else begin
            gain_taps <= quotient_next[15:0];
          end
        end
      end

      // after a word change: wait for the aid to go idle, then hold it while the LMS works outside the window
      if (rescaling && quotient_bit == 5'd0) begin
        hop       <= (fcw_new[19:0] != 20'd0) ? 2'd1 : 2'd0;
        hop_count <= 7'd0;
      end else if (hop == 2'd1) begin
        hop_count <= aid_step ? 7'd0 : hop_count + 7'd1;
        if (!aid_step && hop_count == 7'(HOP_IDLE - 1)) begin
          hop       <= 2'd2;
          hop_count <= 7'd0;
        end
      end else if (hop == 2'd2) begin
        hop_count <= dz_out ? 7'd0 : hop_count + 7'd1;
        if (!dz_out && hop_count == 7'(HOP_QUIET - 1)) hop <= 2'd0;
      end
    end
  end
endmodule
