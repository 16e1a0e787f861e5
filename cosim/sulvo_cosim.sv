// d_cosim wrapper of sulvo_logic for ngspice (built with vlnggen; bench code, not synthesised).
// din  = {dz_sign, dz_out, early, rst_n, cklogic}                  (cklogic: inverted reference)
// dout = {restart, fa_active, lol, locked, df[6:0], dc[4:0], p[4:0], fine[7:0]}   (29 bits), dcoarse = coarse[8:0]
// Two outputs because vlnggen's shim reads a port bit with an int mask (1 << i): bits 31 and up of a
// port wider than 32 bits come out wrong. d_cosim sees dcoarse[8..0], then dout[28..0] (MSB first);
// mk/cosim.mk checks that order.
// Configuration: preset.hex in the simulator's working folder, one hex word a line:
//   fcw, preset_coarse, preset_fine, preset_acc, gain_taps, fine_per_tap, alpha_acq, beta_acq,
//   alpha_trk, beta_trk, beta_trk_frac (1/16 LSB), gear_cycles, lambda, fa_enable, kick_cycle,
//   kick_value (21-bit two's complement),
//   stage_weight0 .. stage_weight4 (u12.4 fine LSBs)
module sulvo_cosim (
    input  logic [4:0]  din,
    output logic [28:0] dout,
    output logic [8:0]  dcoarse
);
  localparam int WORDS = 21;
  localparam int WIDTH [WORDS] = '{25, 9, 8, 20, 16, 12, 12, 5, 12, 5, 4, 8, 20, 1, 16, 21, 16, 16, 16, 16, 16};

  logic [31:0] words [WORDS];

  // vlnggen's shim frees the VerilatedContext after setup: $fopen then corrupts the heap and
  // $fatal deadlocks on the context's mutex. So no $fopen (a missing file leaves the marker words)
  // and a bad file ends the run through libc's raise(SIGABRT).
  import "DPI-C" function int raise(input int sig);

  initial begin
    for (int i = 0; i < WORDS; i++) words[i] = 32'hffff_ffff;
    $readmemh("preset.hex", words);
    for (int i = 0; i < WORDS; i++)
      if ((words[i] >> WIDTH[i]) != 0) begin
        $display("ERROR: sulvo_cosim: preset.hex missing, short, or word %0d wider than %0d bits", i, WIDTH[i]);
        $fflush;
        void'(raise(6));
      end
  end

  logic        clk, rst_n, early, dz_out, dz_sign;
  assign {dz_sign, dz_out, early, rst_n, clk} = din;

  logic [24:0] fcw;
  logic [8:0]  preset_coarse;
  logic [7:0]  preset_fine;
  logic [19:0] preset_acc;
  logic [15:0] gain_taps;
  logic [11:0] fine_per_tap, alpha_acq, alpha_trk;
  logic [4:0]  beta_acq, beta_trk;
  logic [3:0]  beta_trk_frac;
  logic [7:0]  gear_cycles;
  logic [19:0] lambda;
  logic        fa_enable;
  logic [15:0] kick_cycle;
  logic signed [20:0] kick_value;
  logic [4:0][15:0] stage_weights;

  assign fcw           = words[0][24:0];
  assign preset_coarse = words[1][8:0];
  assign preset_fine   = words[2][7:0];
  assign preset_acc    = words[3][19:0];
  assign gain_taps     = words[4][15:0];
  assign fine_per_tap  = words[5][11:0];
  assign alpha_acq     = words[6][11:0];
  assign beta_acq      = words[7][4:0];
  assign alpha_trk     = words[8][11:0];
  assign beta_trk      = words[9][4:0];
  assign beta_trk_frac = words[10][3:0];
  assign gear_cycles   = words[11][7:0];
  assign lambda        = words[12][19:0];
  assign fa_enable     = words[13][0];
  assign kick_cycle    = words[14][15:0];
  assign kick_value    = words[15][20:0];
  assign stage_weights = {words[20][15:0], words[19][15:0], words[18][15:0], words[17][15:0], words[16][15:0]};

  // Logic cycles since reset release: cycle 0 is the first edge with rst_n high; kick_cycle ffff: none.
  logic [15:0] cycle;
  logic        kick;
  always_ff @(posedge clk) begin
    if (!rst_n)
      cycle <= 16'd0;
    else if (cycle != 16'hffff)
      cycle <= cycle + 16'd1;
  end
  assign kick = rst_n && (kick_cycle != 16'hffff) && (cycle == kick_cycle);

  logic [8:0] coarse;
  logic [7:0] fine;
  logic [4:0] p, dc;
  logic [6:0] df;
  logic       locked, lol, fa_active, restart;

  sulvo_logic u_logic (
      .clk, .rst_n, .early, .dz_out, .dz_sign, .fcw, .preset_coarse, .preset_fine, .preset_acc,
      .gain_taps, .fine_per_tap, .stage_weights, .alpha_acq, .beta_acq, .alpha_trk, .beta_trk, .beta_trk_frac,
      .gear_cycles, .lambda, .fa_enable, .phase_add(kick_value), .phase_add_strobe(kick), .clear_error(1'b0),
      // preset start, no LMS, no reacquisition: the transistor run is tracking from preset codes
      .preset_start(1'b1), .lms_enable(1'b0), .relock_enable(1'b0), .carry_enable(1'b0), .search_wait(8'd32),
      .mu_g(4'd0), .mu_w(4'd0), .lms_hp(2'd2),
      .coarse, .fine, .p, .dc, .df, .locked, .lol, .fa_active, .restart,
      // not used by the loop run
      .error(), .cal_error(), .state(), .gain_now(), .ratio_now(), .weights_now());

  // While reset is low the DCO, divider and DTC see the presets, before any clock edge: the DTC code of the
  // preset residue by dtc_map's arithmetic in one step (its stages fill over the four edges in reset).
  logic [4:0]  preset_p, preset_dc;
  logic [6:0]  preset_df;
  logic [15:0] preset_left;
  logic [12:0] preset_rounded;
  assign preset_p = (fcw[24:20] < 5'd8) ? 5'd8 : fcw[24:20];
  always_comb begin
    logic [27:0] lsb_per_period;
    logic [32:0] product;
    lsb_per_period = gain_taps * fine_per_tap;
    product        = preset_acc[19:5] * lsb_per_period[27:10];   // the map's narrowed product
    preset_left    = product[32:17];
    for (int k = 4; k >= 0; k--) begin
      preset_dc[k] = (preset_left >= stage_weights[k]);
      if (preset_dc[k]) preset_left = preset_left - stage_weights[k];
    end
    preset_rounded = 13'(({1'b0, preset_left} + 17'd8) >> 4);
    preset_df      = (preset_rounded > 13'd127) ? 7'd127 : preset_rounded[6:0];
  end

  assign dout    = rst_n ? {restart, fa_active, lol, locked, df, dc, p, fine}
                         : {4'b0000, preset_df, preset_dc, preset_p, preset_fine};
  assign dcoarse = rst_n ? coarse : preset_coarse;
endmodule
