// APB register block of the loop logic (8-bit address, 32-bit data, no wait states, read data and the error
// registered at the setup phase's end); reset values: a cold start at 812.5 MHz (N = 16.25). Unmapped addresses,
// writes to status and writes of a value out of range answer with pslverr and change nothing.
// map (ranges: a write outside one answers pslverr and keeps the old word):
//   00 fcw[24:0], N 10.0-20.0 (500-1000 MHz)   04 preset_coarse[8:0], preset_fine[23:16]   08 preset_acc[19:0]
//   0C gain_taps[15:0], fine_per_tap[27:16] (presets, each >= 1)   10 alpha_acq[11:0] (>= 1), beta_acq[20:16]
//   14 alpha_trk[11:0] (>= 1), beta_trk_frac[15:12] (1/16 LSB), beta_trk[20:16], gear_cycles[31:24]
//   18 lambda[19:0]
//   1C mu_g[3:0], mu_w[7:4] (each <= 12), lms_hp[9:8] (gain LMS: 0 sign-sign, n sign-data on the residue
//      high-passed at 2^-n)
//   20 enables: fa[0], lms[1], preset_start[2], relock[3], carry[4]; search_wait[15:8] (>= 3)   24 postdiv_sel[1:0]
//   28 control (write 1): clear_error[0], loop restart[1] (the loop logic in reset four cycles, registers kept)
//   2C status (read): locked[0], lol[1], error[2], cal_error[3], fa_active[4], state[10:8], coarse[24:16]
//   30 status (read): gain_now[15:0], ratio_now[27:16]   34 status (read): fine[7:0], p[12:8]
//   38 stage_weight0[15:0], stage_weight1[31:16]   3C stage_weight2, stage_weight3   40 stage_weight4[15:0]
//      (presets, u12.4 fine LSBs, each >= 1; 1C[7:4] was the fine ratio's LMS step, now the weights')
//   44, 48, 4C status (read): weights in use, packed as 38, 3C, 40
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // status from the loop
    input  logic        locked,
    input  logic        lol,
    input  logic        error,
    input  logic        cal_error,
    input  logic        fa_active,
    input  logic [2:0]  state,
    input  logic [8:0]  coarse,
    input  logic [7:0]  fine,
    input  logic [4:0]  p,
    input  logic [15:0] gain_now,
    input  logic [11:0] ratio_now,
    input  logic [4:0][15:0] weights_now,
    // settings
    output logic [24:0] fcw,
    output logic [8:0]  preset_coarse,
    output logic [7:0]  preset_fine,
    output logic [19:0] preset_acc,
    output logic [15:0] gain_taps,
    output logic [11:0] fine_per_tap,
    output logic [4:0][15:0] stage_weights,
    output logic [11:0] alpha_acq,
    output logic [4:0]  beta_acq,
    output logic [11:0] alpha_trk,
    output logic [4:0]  beta_trk,
    output logic [3:0]  beta_trk_frac,
    output logic [7:0]  gear_cycles,
    output logic [19:0] lambda,
    output logic [3:0]  mu_g,
    output logic [3:0]  mu_w,
    output logic [1:0]  lms_hp,
    output logic        fa_enable,
    output logic        lms_enable,
    output logic        preset_start,
    output logic        relock_enable,
    output logic        carry_enable,
    output logic [7:0]  search_wait,
    output logic [1:0]  postdiv_sel,
    output logic        clear_error,
    output logic        loop_reset        // four cycles (the DTC map's stages fill): the loop restarts from these settings
);
  localparam logic [24:0] FCW_MIN = 25'd10 << 20, FCW_MAX = 25'd20 << 20;   // N 10-20: 500-1000 MHz
  localparam logic [3:0]  MU_MAX = 4'd12;        // a step of 2^11 LSB: one tap of g, the fine range of a weight
  localparam logic [7:0]  SEARCH_WAIT_MIN = 8'd3;   // the restart, its release and a comparison in a step

  logic [2:0] loop_reset_count;
  logic write, read, mapped, writable, in_range, refused, refused_q;
  logic [31:0] read_word, read_data;

  // a word's fields within the ranges the loop is built for; a word the divider or the LMS can't take is refused
  always_comb begin
    case (paddr)
      8'h00:   in_range = pwdata[24:0] >= FCW_MIN && pwdata[24:0] <= FCW_MAX;
      8'h0C:   in_range = pwdata[15:0] != 16'd0 && pwdata[27:16] != 12'd0;
      8'h10,
      8'h14:   in_range = pwdata[11:0] != 12'd0;
      8'h1C:   in_range = pwdata[3:0] <= MU_MAX && pwdata[7:4] <= MU_MAX;
      8'h20:   in_range = pwdata[15:8] >= SEARCH_WAIT_MIN;
      8'h38,
      8'h3C:   in_range = pwdata[15:0] != 16'd0 && pwdata[31:16] != 16'd0;
      8'h40:   in_range = pwdata[15:0] != 16'd0;
      default: in_range = 1'b1;
    endcase
  end
  assign mapped   = (paddr[1:0] == 2'b00) && (paddr <= 8'h4C);
  assign writable = mapped && (paddr <= 8'h28 || (paddr >= 8'h38 && paddr <= 8'h40));
  assign refused  = pwrite ? ~(writable & in_range) : ~mapped;

  // Address and data are held from the setup phase through the access phase: the error is judged at the setup
  // phase's end and registered, off the combinational path from the pads to pslverr.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)               refused_q <= 1'b0;
    else if (psel & ~penable) refused_q <= refused;
  end

  assign pready     = 1'b1;
  assign loop_reset = (loop_reset_count != 3'd0);
  assign write    = psel & penable & pwrite & ~refused_q;
  assign read     = psel & ~pwrite;
  assign pslverr  = psel & penable & refused_q;

  // The configuration bank: each word's flops clocked only at its write (clock_gate) and reset asynchronously by
  // rst_n, reset_sync's flop, to the shipped values: no hold or reset gate in front of a flop. The clock also runs
  // in reset, so a reset held from time zero (no falling edge) takes at the first edge.
  localparam int WORDS = 13;
  localparam logic [8*WORDS-1:0] WORD_ADDRESS = {8'h40, 8'h3C, 8'h38, 8'h24, 8'h20, 8'h1C, 8'h18, 8'h14, 8'h10,
                                                 8'h0C, 8'h08, 8'h04, 8'h00};
  logic [WORDS-1:0] word_clk;
  for (genvar w = 0; w < WORDS; w++) begin : g_word
    clock_gate u_gate (.clk, .enable(!rst_n || (write && paddr == WORD_ADDRESS[8*w +: 8])), .gated_clk(word_clk[w]));
  end

  always_ff @(posedge word_clk[0] or negedge rst_n)
    if (!rst_n) fcw <= {5'd16, 20'h40000};
    else        fcw <= pwdata[24:0];
  always_ff @(posedge word_clk[1] or negedge rst_n)
    if (!rst_n) {preset_fine, preset_coarse} <= {8'd128, 9'd256};
    else        {preset_fine, preset_coarse} <= {pwdata[23:16], pwdata[8:0]};
  always_ff @(posedge word_clk[2] or negedge rst_n)
    if (!rst_n) preset_acc <= 20'd0;
    else        preset_acc <= pwdata[19:0];
  // the drawn DTC at tt (model bench figures, datasheet: tap 106.47 ps, fine LSB 1.542 ps, tau_dz 380.5 ps), through the loop bench's design rules: 11.56 taps a period at
  // 812.5 MHz, 69.06 fine LSBs a tap (u7.5)
  always_ff @(posedge word_clk[3] or negedge rst_n)
    if (!rst_n) {fine_per_tap, gain_taps} <= {12'd2210, 16'd23674};
    else        {fine_per_tap, gain_taps} <= {pwdata[27:16], pwdata[15:0]};
  // acquisition: 31 fine LSBs proportional (the field's top; 17.6 ps at the feedback edge at tt, where the rule's
  // 20 ps needs 34 at the DCO's K_T of ~35 fs), integral over 16
  always_ff @(posedge word_clk[4] or negedge rst_n)
    if (!rst_n) {beta_acq, alpha_acq} <= {5'd31, 12'd496};
    else        {beta_acq, alpha_acq} <= {pwdata[20:16], pwdata[11:0]};
  // tracking: 1.5 fine LSB proportional (through the fine code's delta-sigma), the same ratio: the DCO's fine gain is
  // two coarse steps over 255 codes, so 0.75 LSB left the loop under 1 MHz at ff_hot (model bench's noisy run)
  always_ff @(posedge word_clk[5] or negedge rst_n)
    if (!rst_n) {gear_cycles, beta_trk, beta_trk_frac, alpha_trk} <= {8'd64, 5'd1, 4'd8, 12'd24};
    else        {gear_cycles, beta_trk, beta_trk_frac, alpha_trk} <= {pwdata[31:24], pwdata[20:0]};
  always_ff @(posedge word_clk[6] or negedge rst_n)
    if (!rst_n) lambda <= 20'h4_f276;      // 380.5 ps at 812.5 MHz (tau_dz)
    else        lambda <= pwdata[19:0];
  // mu_g 7: the gain's step over the weights', the scale settles first; mu_w 2: the stage weights learn, 1/8 fine
  // LSB a step (the spur rows); lms_hp 3: the gain LMS without the sign-sign's bias at slow fractions
  always_ff @(posedge word_clk[7] or negedge rst_n)
    if (!rst_n) {lms_hp, mu_w, mu_g} <= {2'd3, 4'd2, 4'd7};
    else        {lms_hp, mu_w, mu_g} <= pwdata[9:0];
  always_ff @(posedge word_clk[8] or negedge rst_n)
    if (!rst_n) {search_wait, carry_enable, relock_enable, preset_start, lms_enable, fa_enable} <= {8'd32, 5'b11011};
    else        {search_wait, carry_enable, relock_enable, preset_start, lms_enable, fa_enable} <=
                {pwdata[15:8], pwdata[4:0]};
  always_ff @(posedge word_clk[9] or negedge rst_n)
    if (!rst_n) postdiv_sel <= 2'd0;
    else        postdiv_sel <= pwdata[1:0];
  logic [31:0] weights_10, weights_32;
  logic [15:0] weights_4;
  always_ff @(posedge word_clk[10] or negedge rst_n)   // 2^k taps, u12.4
    if (!rst_n) weights_10 <= {16'(1105) << 1, 16'(1105)};
    else        weights_10 <= pwdata;
  always_ff @(posedge word_clk[11] or negedge rst_n)
    if (!rst_n) weights_32 <= {16'(1105) << 3, 16'(1105) << 2};
    else        weights_32 <= pwdata;
  always_ff @(posedge word_clk[12] or negedge rst_n)
    if (!rst_n) weights_4 <= 16'(1105) << 4;
    else        weights_4 <= pwdata[15:0];
  assign stage_weights = {weights_4, weights_32, weights_10};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clear_error      <= 1'b0;
      loop_reset_count <= 3'd0;
    end else begin
      clear_error <= write && paddr == 8'h28 && pwdata[0];
      loop_reset_count <= (write && paddr == 8'h28 && pwdata[1]) ? 3'd4 :
                          (loop_reset_count != 3'd0) ? loop_reset_count - 3'd1 : 3'd0;
    end
  end

  always_comb begin
    read_word = 32'd0;
    case (paddr)
      8'h00: read_word = {7'd0, fcw};
      8'h04: read_word = {8'd0, preset_fine, 7'd0, preset_coarse};
      8'h08: read_word = {12'd0, preset_acc};
      8'h0C: read_word = {4'd0, fine_per_tap, gain_taps};
      8'h10: read_word = {11'd0, beta_acq, 4'd0, alpha_acq};
      8'h14: read_word = {gear_cycles, 3'd0, beta_trk, beta_trk_frac, alpha_trk};
      8'h18: read_word = {12'd0, lambda};
      8'h1C: read_word = {22'd0, lms_hp, mu_w, mu_g};
      8'h20: read_word = {16'd0, search_wait, 3'd0, carry_enable, relock_enable, preset_start, lms_enable, fa_enable};
      8'h24: read_word = {30'd0, postdiv_sel};
      8'h2C: read_word = {7'd0, coarse, 5'd0, state, 3'd0, fa_active, cal_error, error, lol, locked};
      8'h30: read_word = {4'd0, ratio_now, gain_now};
      8'h34: read_word = {19'd0, p, fine};
      8'h38: read_word = {stage_weights[1], stage_weights[0]};
      8'h3C: read_word = {stage_weights[3], stage_weights[2]};
      8'h40: read_word = {16'd0, stage_weights[4]};
      8'h44: read_word = {weights_now[1], weights_now[0]};
      8'h48: read_word = {weights_now[3], weights_now[2]};
      8'h4C: read_word = {16'd0, weights_now[4]};
      default: read_word = 32'd0;
    endcase
  end

  // The read word is taken at the end of the setup phase and held through the access phase: no combinational
  // path from paddr to prdata, whose 40 % budgets each way left 4 ns at the slow corner (the flow's worst path)
  logic read_clk;
  clock_gate u_read_gate (.clk, .enable(!rst_n || (psel & ~penable & ~pwrite)), .gated_clk(read_clk));
  always_ff @(posedge read_clk or negedge rst_n)
    if (!rst_n) read_data <= 32'd0;
    else        read_data <= read_word;
  assign prdata = (read & penable) ? read_data : 32'd0;
endmodule
