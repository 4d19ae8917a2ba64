// hv_block: a small block on the hv row cells, for the routed check.
// Every row cell of the library appears at least once.
module hv_block (
  input  a,
  input  b,
  input  [2:0] p,
  input  [2:0] q,
  input  ci,
  output [3:0] y,
  output yb,
  output [2:0] s,
  output co,
  output ya,
  output hi,
  output lo
);
  wire an, ab, bb;
  wire [2:0] bn;
  wire [1:0] c;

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

  // p + q + ci: three-bit ripple chain of mirror adders
  hv_fa_mirror_1 u_fa0 (.A(p[0]), .B(q[0]), .CI(ci), .S(s[0]), .CO(c[0]));
  hv_fa_mirror_1 u_fa1 (.A(p[1]), .B(q[1]), .CI(c[0]), .S(s[1]), .CO(c[1]));
  hv_fa_mirror_1 u_fa2 (.A(p[2]), .B(q[2]), .CI(c[1]), .S(s[2]), .CO(co));

  // and-or-invert on the carry and the a and b paths
  hv_aoi21_1 u_ao (.A1(an), .A2(bn[0]), .B1(c[1]), .Y(ya));

  // constants
  hv_tiehi u_hi (.HI(hi));
  hv_tielo u_lo (.LO(lo));
endmodule
