// Bang-bang PI filter on the fine DCO bank, with a two-step gain gear (acquisition, tracking) and a coarse carry
// that re-centres the fine bank near its rails (a coarse step is half the fine range). The fine code is the level
// integral + proportional (u8.8) through a first-order delta-sigma, so a step below one LSB acts on average.
module bb_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,           // 0: hold the codes
    input  logic        load,          // band search: fine = load_fine, integral to match
    input  logic [7:0]  load_fine,
    input  logic        carry_enable,
    input  logic        coarse_bottom,     // coarse at 0: no carry down
    input  logic        coarse_top,        // coarse at 511: no carry up
    input  logic        early,         // feedback before reference: DCO fast, raise fine
    input  logic        dz_out,        // phase error outside the dead zone
    input  logic [11:0] alpha_acq,     // integral gain, 2^-8 LSB
    input  logic [4:0]  beta_acq,      // proportional gain, LSB
    input  logic [11:0] alpha_trk,
    input  logic [4:0]  beta_trk,
    input  logic [3:0]  beta_trk_frac, // the tracking step's sixteenths of an LSB
    input  logic [7:0]  gear_cycles,   // quiet cycles before the tracking gains
    input  logic [7:0]  preset_fine,
    output logic [7:0]  fine,
    output logic        tracking,
    output logic        carry_down,        // this cycle: coarse - 1 and the integral + 128 LSB
    output logic        carry_up           // coarse + 1 and the integral - 128 LSB
);
  localparam logic [15:0] CARRY_LOW = 16'h1000, CARRY_HIGH = 16'hF000;   // fine 16 and 240 (u8.8)
  logic [15:0] integ;                  // u8.8
  logic [7:0]  residue;                // the delta-sigma's level left below the code's LSB, u0.8
  logic [15:0] integ_base;             // after this cycle's carry
  logic [7:0]  quiet_count;
  logic [7:0]  quiet_inc;
  logic        track_q;
  logic [31:0] acq_up, acq_down, trk_up, trk_down;   // {integ, fine, residue} for each gain set and sign
  logic [31:0] next_codes;

  // One filter step: integ += alpha*e clamped to u8.8; level = integ + prop*e clamped to u8.8 (prop in 2^-8
  // LSB); level + residue: fine its integer part (at most 255), residue its fraction.
  function automatic logic [31:0] filter_step(input logic [15:0] integ_now, input logic [7:0] residue_now,
                                              input logic [11:0] alpha, input logic [12:0] prop, input logic up);
    logic [16:0] sum;
    logic [15:0] integ_new;
    logic signed [18:0] level_sum;
    logic [15:0] level;
    logic [16:0] total;
    sum       = up ? {1'b0, integ_now} + {5'b0, alpha} : {1'b0, integ_now} - {5'b0, alpha};
    integ_new = sum[16] ? (up ? 16'hffff : 16'h0000) : sum[15:0];
    level_sum = up ? $signed({3'b000, integ_new}) + $signed({6'b0, prop})
                   : $signed({3'b000, integ_new}) - $signed({6'b0, prop});
    level     = (level_sum < 0) ? 16'h0000 : (level_sum > 19'sd65535) ? 16'hffff : level_sum[15:0];
    total     = {1'b0, level} + {9'b0, residue_now};
    return {integ_new, total[16] ? 8'hff : total[15:8], total[7:0]};
  endfunction

  // the carry is decided from registers only; early and dz_out come from this cycle's detectors, so all four
  // steps are formed and they only select
  assign carry_down = carry_enable & run & ~load & (integ < CARRY_LOW) & ~coarse_bottom;
  assign carry_up   = carry_enable & run & ~load & (integ > CARRY_HIGH) & ~coarse_top;
  assign integ_base = carry_down ? integ + 16'h8000 : carry_up ? integ - 16'h8000 : integ;
  assign acq_up     = filter_step(integ_base, residue, alpha_acq, {beta_acq, 8'd0}, 1'b1);
  assign acq_down   = filter_step(integ_base, residue, alpha_acq, {beta_acq, 8'd0}, 1'b0);
  assign trk_up     = filter_step(integ_base, residue, alpha_trk, {beta_trk, beta_trk_frac, 4'd0}, 1'b1);
  assign trk_down   = filter_step(integ_base, residue, alpha_trk, {beta_trk, beta_trk_frac, 4'd0}, 1'b0);
  assign tracking   = track_q & ~dz_out;  // back to acquisition as soon as the aid acts
  assign next_codes = tracking ? (early ? trk_up : trk_down) : (early ? acq_up : acq_down);

  assign quiet_inc = (quiet_count == 8'hff) ? 8'hff : quiet_count + 8'd1;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integ       <= {preset_fine, 8'h00};
      fine        <= preset_fine;
      residue     <= 8'd0;
      quiet_count <= 8'd0;
      track_q     <= 1'b0;
    end else if (load) begin
      integ       <= {load_fine, 8'h00};
      fine        <= load_fine;
      residue     <= 8'd0;
      quiet_count <= 8'd0;
      track_q     <= 1'b0;
    end else if (run) begin
      {integ, fine, residue} <= next_codes;
      if (dz_out) begin
        quiet_count <= 8'd0;
        track_q     <= 1'b0;
      end else begin
        quiet_count <= quiet_inc;
        track_q     <= (quiet_inc >= gear_cycles);
      end
    end
  end
endmodule
