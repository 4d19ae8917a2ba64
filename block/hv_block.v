// hv_block: a small block on the hv row cells, for the routed check.
// Every row cell of the library appears at least once.
module hv_block (
  input  a,
  input  b,
  output [3:0] y,
  output yb,
  output hi,
  output lo
);
  wire an, ab, bb;
  wire [2:0] bn;

  // a: inverter, buffer, fan-out of four
  hv_inv_1 u_a0 (.A(a), .Y(an));
  hv_buf_2 u_a1 (.A(an), .X(ab));
  hv_inv_1 u_y0 (.A(ab), .Y(y[0]));
  hv_inv_1 u_y1 (.A(ab), .Y(y[1]));
  hv_inv_1 u_y2 (.A(ab), .Y(y[2]));
  hv_inv_1 u_y3 (.A(ab), .Y(y[3]));

  // b: buffer and a chain of four inverters
  hv_buf_2 u_b0 (.A(b), .X(bb));
  hv_inv_1 u_b1 (.A(bb), .Y(bn[0]));
  hv_inv_1 u_b2 (.A(bn[0]), .Y(bn[1]));
  hv_inv_1 u_b3 (.A(bn[1]), .Y(bn[2]));
  hv_inv_1 u_b4 (.A(bn[2]), .Y(yb));

  // constants
  hv_tiehi u_hi (.HI(hi));
  hv_tielo u_lo (.LO(lo));
endmodule
