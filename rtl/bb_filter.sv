// Bang-bang PI filter on the fine DCO bank, with a two-step gain gear (acquisition, tracking) and a coarse carry
// that re-centres the fine bank near its rails by half its range (the specification's coarse step). The fine code
// is the level integral + proportional (u8.8) through a first-order delta-sigma: a sub-LSB step acts on average.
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
  // carry below fine 16 (integ < 0x1000) and above 240 (integ > 0xF000), u8.8
  logic [15:0] integ;                  // u8.8
  logic [7:0]  residue;                // the delta-sigma's level left below the code's LSB, u0.8
  logic [15:0] integ_base;             // after this cycle's carry
  logic [7:0]  quiet_count;
  logic [7:0]  quiet_inc;
  logic        track_q;
  logic [31:0] acq_up, acq_down, trk_up, trk_down;   // {integ, fine, residue} for each gain set and sign
  logic [31:0] next_codes;

  // One filter step: integ += alpha*e clamped to u8.8; level = integ + prop*e clamped to u8.8 (prop in 2^-8
  // LSB); level + residue: fine its integer part (at most 255), residue its fraction. Both steps go one way, so the
  // level is integ + (alpha + prop)*e clamped once: formed beside the integral's step (carry-save, then one fast
  // adder), not after it, and the integral's own step on a ripple adder (it feeds no code this cycle).
  function automatic logic [31:0] filter_step(input logic [15:0] integ_now, input logic [7:0] residue_now,
                                              input logic [11:0] alpha, input logic [12:0] prop, input logic up);
    logic [31:0] sum;
    logic [15:0] integ_new;
    logic [17:0] a, b, c, save, carry, level_sum;
    logic [18:0] sum_odd;
    logic [15:0] level;
    logic [8:0]  low, high;
    sum       = up ? 32'(arith::ripple_add(32'(integ_now), 32'(alpha), 1'b0))
                   : arith::ripple_sub(32'(integ_now), 32'(alpha));
    integ_new = sum[16] ? (up ? 16'hffff : 16'h0000) : sum[15:0];
    // integ +- alpha +- prop in 18 bits: bit 17 set where the sum went below 0, bit 16 where it passed 0xFFFF
    a         = {2'b00, integ_now};
    b         = up ? {6'd0, alpha} : ~{6'd0, alpha};
    c         = up ? {5'd0, prop} : ~{5'd0, prop};
    save      = a ^ b ^ c;
    carry     = {(a[16:0] & b[16:0]) | (c[16:0] & (a[16:0] ^ b[16:0])), ~up};   // down: the two complements' + 1
    sum_odd   = {save, 1'b1} + {carry, ~up};                                    // and the other + 1
    level_sum = sum_odd[18:1];
    level     = up ? (level_sum[16] ? 16'hffff : level_sum[15:0]) : (level_sum[17] ? 16'h0000 : level_sum[15:0]);
    // level + residue: the residue reaches the low byte alone, the high byte takes its carry
    low       = {1'b0, level[7:0]} + {1'b0, residue_now};
    high      = {1'b0, level[15:8]} + {8'd0, low[8]};
    return {integ_new, high[8] ? 8'hff : high[7:0], low[7:0]};
  endfunction

  // the carry is decided from registers only; early and dz_out come from this cycle's detectors, so all four
  // steps are formed and they only select
  assign carry_down = carry_enable & run & ~load & (integ[15:12] == 4'h0) & ~coarse_bottom;
  assign carry_up   = carry_enable & run & ~load & (integ[15:12] == 4'hF && integ[11:0] != 12'd0) & ~coarse_top;
  // a carry down has integ below 0x1000 and adds 0x8000, a carry up has it above 0xF000 and takes 0x8000: bit 15 flips
  assign integ_base = {integ[15] ^ (carry_down | carry_up), integ[14:0]};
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
    end else if (load) begin
      integ       <= {load_fine, 8'h00};
      fine        <= load_fine;
      residue     <= 8'd0;
    end else if (run) begin
      {integ, fine, residue} <= next_codes;
    end
  end

  // the quiet count and the gear flag clocked only where they can move: saturated at 255 with the gear on (255 is
  // past any gear_cycles) and quiet, they hold (in tracking)
  logic quiet_clk;
  clock_gate u_quiet_gate (.clk, .enable(!rst_n | load | (run & (dz_out | (quiet_count != 8'hff) | ~track_q))),
                           .gated_clk(quiet_clk));
  always_ff @(posedge quiet_clk) begin
    if (!rst_n || load) begin
      quiet_count <= 8'd0;
      track_q     <= 1'b0;
    end else if (run) begin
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
