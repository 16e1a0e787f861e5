// First-order delta-sigma modulator: divider modulus p and the residue acc that the DTC cancels.
// A jump of +x (2^-20 DCO periods) into the accumulator delays the feedback edge by x DCO periods.
// Aid jump plus a written phase step may pass one period: the carry then reaches -2..3. The aid's
// jump arrives late (detector), so every sum is formed for -lambda, 0, +lambda and the jump selects.
// The DTC map reads the registered residue; p and the code leave the top two edges later.
module dsm (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [24:0]        fcw,        // u5.20 division ratio N
    input  logic               frac_on,    // 0: integer N (fraction ignored)
    input  logic signed [20:0] jump_base,  // written phase step this cycle, 2^-20 DCO periods
    input  logic [19:0]        lambda,     // aid jump
    input  logic               jump_up,    // aid jumps +lambda (late: from this cycle's detector)
    input  logic               jump_down,  // aid jumps -lambda
    input  logic [19:0]        preset_acc,
    output logic [4:0]         p,          // modulus for the divider, 8..31
    output logic [19:0]        acc         // residue after this step's carry
);
  logic [4:0]         fcw_int;
  logic [19:0]        fcw_frac;
  logic signed [23:0] base;                // acc + fraction + written step
  logic signed [23:0] sum_down, sum_hold, sum_up;   // -2^21 .. 4*2^20
  logic [4:0]         p_down, p_hold, p_up;
  logic [4:0]         p_preset;

  // Modulus from a sum: carry = floor(sum / 2^20), -2..3, clamped to the divider's range.
  function automatic logic [4:0] modulus(input logic [4:0] n, input logic signed [23:0] total);
    logic signed [6:0] m;
    m = $signed({2'b00, n}) + 7'($signed(total[23:20]));   // a part-select is unsigned
    return (m < 7'sd8) ? 5'd8 : (m > 7'sd31) ? 5'd31 : m[4:0];
  endfunction

  assign fcw_int  = fcw[24:20];
  assign fcw_frac = frac_on ? fcw[19:0] : 20'd0;
  assign base     = $signed({4'b0000, acc}) + $signed({4'b0000, fcw_frac}) + 24'(jump_base);
  assign sum_hold = base;
  assign sum_up   = base + $signed({4'b0000, lambda});
  assign sum_down = base - $signed({4'b0000, lambda});

  assign p_down   = modulus(fcw_int, sum_down);
  assign p_hold   = modulus(fcw_int, sum_hold);
  assign p_up     = modulus(fcw_int, sum_up);
  assign p_preset = (fcw_int < 5'd8) ? 5'd8 : fcw_int;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      acc <= preset_acc;
      p   <= p_preset;
    end else begin
      acc <= jump_up ? sum_up[19:0] : jump_down ? sum_down[19:0] : sum_hold[19:0];
      p   <= jump_up ? p_up         : jump_down ? p_down         : p_hold;
    end
  end
endmodule
