// Bang-bang PI filter on the fine DCO bank, with a two-step gain gear (acquisition, tracking).
module bb_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,           // 0: hold the codes
    input  logic        load,          // band search: fine = load_fine, integral to match
    input  logic [7:0]  load_fine,
    input  logic        early,         // feedback before reference: DCO fast, raise fine
    input  logic        dz_out,        // phase error outside the dead zone
    input  logic [11:0] alpha_acq,     // integral gain, 2^-8 LSB
    input  logic [4:0]  beta_acq,      // proportional gain, LSB
    input  logic [11:0] alpha_trk,
    input  logic [4:0]  beta_trk,
    input  logic [7:0]  gear_cycles,   // quiet cycles before the tracking gains
    input  logic [7:0]  preset_fine,
    output logic [7:0]  fine,
    output logic        tracking
);
  logic [15:0] integ;                  // u8.8
  logic [7:0]  quiet_count;
  logic [7:0]  quiet_inc;
  logic        track_q;
  logic [23:0] acq_up, acq_down, trk_up, trk_down;   // {integ, fine} for each gain set and sign
  logic [23:0] next_codes;

  // One filter step: integ += alpha*e clamped to u8.8, fine = round(integ) + beta*e clamped to 0..255.
  function automatic logic [23:0] filter_step(input logic [15:0] integ_now, input logic [11:0] alpha,
                                              input logic [4:0] beta, input logic up);
    logic [16:0] sum;
    logic [15:0] integ_new;
    logic [8:0]  rounded;               // 0..256
    logic signed [10:0] fine_sum;
    logic [7:0]  fine_new;
    sum       = up ? {1'b0, integ_now} + {5'b0, alpha} : {1'b0, integ_now} - {5'b0, alpha};
    integ_new = sum[16] ? (up ? 16'hffff : 16'h0000) : sum[15:0];
    rounded   = 9'(({1'b0, integ_new} + 17'd128) >> 8);
    fine_sum  = up ? $signed({2'b00, rounded}) + $signed({6'b0, beta})
                   : $signed({2'b00, rounded}) - $signed({6'b0, beta});
    fine_new  = (fine_sum < 0) ? 8'd0 : (fine_sum > 11'sd255) ? 8'd255 : fine_sum[7:0];
    return {integ_new, fine_new};
  endfunction

  // early and dz_out come from this cycle's detectors: all four steps are formed, they only select.
  assign acq_up     = filter_step(integ, alpha_acq, beta_acq, 1'b1);
  assign acq_down   = filter_step(integ, alpha_acq, beta_acq, 1'b0);
  assign trk_up     = filter_step(integ, alpha_trk, beta_trk, 1'b1);
  assign trk_down   = filter_step(integ, alpha_trk, beta_trk, 1'b0);
  assign tracking   = track_q & ~dz_out;  // back to acquisition as soon as the aid acts
  assign next_codes = tracking ? (early ? trk_up : trk_down) : (early ? acq_up : acq_down);

  assign quiet_inc = (quiet_count == 8'hff) ? 8'hff : quiet_count + 8'd1;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integ       <= {preset_fine, 8'h00};
      fine        <= preset_fine;
      quiet_count <= 8'd0;
      track_q     <= 1'b0;
    end else if (load) begin
      integ       <= {load_fine, 8'h00};
      fine        <= load_fine;
      quiet_count <= 8'd0;
      track_q     <= 1'b0;
    end else if (run) begin
      {integ, fine} <= next_codes;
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
