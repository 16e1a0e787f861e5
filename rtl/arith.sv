// Ripple-carry arithmetic: one full-adder cell a bit, the smallest adder, for sums with a register on each side and
// time to spare (about 0.8 ns a bit at the slow corner); the operators (+, -) map to the flow's parallel-prefix
// adder, about six cells a bit, for the paths that need its speed.
package arith;
  localparam int WIDTH = 32;

  // a + b + carry_in; bit WIDTH is the carry out (operands zero-extended by the caller)
  function automatic logic [WIDTH:0] ripple_add(input logic [WIDTH-1:0] a, input logic [WIDTH-1:0] b,
                                                input logic carry_in);
    logic carry;
    carry = carry_in;
    for (int i = 0; i < WIDTH; i++) begin
      ripple_add[i] = a[i] ^ b[i] ^ carry;
      carry         = (a[i] & b[i]) | (carry & (a[i] ^ b[i]));
    end
    ripple_add[WIDTH] = carry;
  endfunction

  // a - b modulo 2^WIDTH: for a and b below 2^n, bits n-1..0 the difference and bit n (every bit above) set where
  // b > a
  function automatic logic [WIDTH-1:0] ripple_sub(input logic [WIDTH-1:0] a, input logic [WIDTH-1:0] b);
    logic [WIDTH:0] sum;
    sum        = ripple_add(a, ~b, 1'b1);
    ripple_sub = sum[WIDTH-1:0];
  endfunction

endpackage
