// Loop sequencer: reset -> band search (integer N) -> aid and bang-bang at integer N until lock -> fraction and
// LMS on, aid blocked BLOCK cycles -> tracking; a loss in tracking -> acquisition. preset_start: reset -> tracking.
module sequencer #(
    parameter int BLOCK = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       preset_start,
    input  logic       fa_enable,
    input  logic       lms_enable,
    input  logic       relock_enable,
    input  logic       search_busy,
    input  logic       search_done,
    input  logic       locked,           // lock_detect
    input  logic       loss,             // lock_detect: loss of lock this cycle
    input  logic       aid_hold,         // lms: aid held after a word change
    input  logic       hopping,          // lms: a word change under way (rescale, aid, hold)
    output logic [2:0] state,
    output logic       search_start,
    output logic       searching,        // coarse and fine from the band search
    output logic       frac_on,          // modulator fraction in use
    output logic       frac_on_next,     // frac_on after this edge: lets the top register the fraction
    output logic       aid_on,           // frequency aid allowed to act
    output logic       loop_on,          // bang-bang filter running
    output logic       lms_on,
    output logic       lock_restart,     // lock judged afresh from the next cycle
    output logic       tracking          // the lock flag counts for the user
);
  localparam logic [2:0] SEARCH = 3'd1, ACQUIRE = 3'd2, FRACTION = 3'd3, TRACK = 3'd4;

  localparam int BW = $clog2(BLOCK);
  logic [BW-1:0] block_count, block_next;
  logic [2:0] state_next;

  always_comb begin
    state_next = state;
    block_next = block_count;
    case (state)
      SEARCH:   if (search_done) state_next = ACQUIRE;
      ACQUIRE:  if (locked) begin
                  state_next = FRACTION;
                  block_next = '0;
                end
      FRACTION: begin
                  block_next = block_count + 1'b1;
                  if (block_count == BW'(BLOCK - 1)) state_next = TRACK;
                end
      TRACK:    if (loss && relock_enable && !hopping) state_next = ACQUIRE;   // a word change: the aid's
      default:  state_next = SEARCH;
    endcase
  end

  // clocked only where they can move: in tracking both hold until the state leaves it
  logic state_clk;
  clock_gate u_state_gate (.clk, .enable(!rst_n | (state != TRACK) | (state_next != TRACK)), .gated_clk(state_clk));
  always_ff @(posedge state_clk) begin
    if (!rst_n) begin
      state       <= preset_start ? TRACK : SEARCH;
      block_count <= '0;
    end else begin
      state       <= state_next;
      block_count <= block_next;
    end
  end

  assign frac_on_next = (state_next == FRACTION) || (state_next == TRACK);

  assign search_start = (state == SEARCH) & ~search_busy & ~search_done;
  assign searching    = (state == SEARCH);
  assign frac_on      = (state == FRACTION) || (state == TRACK);
  assign loop_on      = (state == ACQUIRE) || frac_on;
  assign aid_on       = fa_enable & ((state == ACQUIRE) || (state == TRACK)) & ~aid_hold;
  assign lms_on       = lms_enable & frac_on;
  assign lock_restart = (state == ACQUIRE) & locked;
  assign tracking     = (state == TRACK);
endmodule
