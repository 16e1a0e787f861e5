// Loop sequencer: reset -> band search (integer N, fraction off) -> aid and bang-bang at integer N until lock ->
// fraction and LMS on with the aid blocked BLOCK cycles -> tracking (lock judged afresh). A loss of lock in
// tracking returns to acquisition when relock_enable is set. preset_start: reset enters tracking with the presets.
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
    output logic [2:0] state,
    output logic       search_start,
    output logic       searching,        // coarse and fine from the band search
    output logic       frac_on,          // modulator fraction in use
    output logic       aid_on,           // frequency aid allowed to act
    output logic       loop_on,          // bang-bang filter running
    output logic       lms_on,
    output logic       lock_restart,     // lock judged afresh from the next cycle
    output logic       tracking          // the lock flag counts for the user
);
  localparam logic [2:0] SEARCH = 3'd1, ACQUIRE = 3'd2, FRACTION = 3'd3, TRACK = 3'd4;

  logic [5:0] block_count;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state       <= preset_start ? TRACK : SEARCH;
      block_count <= 6'd0;
    end else begin
      case (state)
        SEARCH:   if (search_done) state <= ACQUIRE;
        ACQUIRE:  if (locked) begin
                    state       <= FRACTION;
                    block_count <= 6'd0;
                  end
        FRACTION: begin
                    block_count <= block_count + 6'd1;
                    if (block_count == 6'(BLOCK - 1)) state <= TRACK;
                  end
        TRACK:    if (loss && relock_enable) state <= ACQUIRE;
        default:  state <= SEARCH;
      endcase
    end
  end

  assign search_start = (state == SEARCH) & ~search_busy & ~search_done;
  assign searching    = (state == SEARCH);
  assign frac_on      = (state == FRACTION) || (state == TRACK);
  assign loop_on      = (state == ACQUIRE) || frac_on;
  assign aid_on       = fa_enable & ((state == ACQUIRE) || (state == TRACK)) & ~aid_hold;
  assign lms_on       = lms_enable & frac_on;
  assign lock_restart = (state == ACQUIRE) & locked;
  assign tracking     = (state == TRACK);
endmodule
