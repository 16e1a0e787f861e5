// Lock detector: lock after 64 quiet cycles; loss after 8 dead-zone cycles within one
// aligned block of 32 cycles (a burst split over a block boundary may need up to 14).
module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic dz_out,
    input  logic aid_step,
    output logic locked,
    output logic lol             // set on loss of lock, held until the next lock
);
  logic [6:0] quiet_count;       // saturates at 64
  logic [6:0] quiet_next;
  logic [4:0] block_count;
  logic [3:0] miss_count;        // saturates at 8
  logic [3:0] miss_next;
  logic       quiet;
  logic       loss;

  assign quiet      = ~dz_out & ~aid_step;
  assign quiet_next = !quiet ? 7'd0 : (quiet_count == 7'd64) ? 7'd64 : quiet_count + 7'd1;
  assign miss_next  = (dz_out && miss_count != 4'd8) ? miss_count + 4'd1 : miss_count;
  assign loss       = locked & (miss_next == 4'd8);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      quiet_count <= 7'd0;
      block_count <= 5'd0;
      miss_count  <= 4'd0;
      locked      <= 1'b0;
      lol         <= 1'b0;
    end else begin
      quiet_count <= quiet_next;
      block_count <= block_count + 5'd1;
      miss_count  <= (block_count == 5'd31) ? 4'd0 : miss_next;
      if (loss) begin
        locked <= 1'b0;
        lol    <= 1'b1;
      end else if (quiet_next == 7'd64) begin
        locked <= 1'b1;
        lol    <= 1'b0;
      end
    end
  end
endmodule
