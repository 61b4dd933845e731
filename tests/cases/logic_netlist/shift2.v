// Two-bit shift register in kit cells, a case for the pin-order check
module shift2(d, en, clk, rst_n, q);
  input d;
  wire d;
  input en;
  wire en;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  wire _1_;
  wire _2_;
  sg13g2_mux2_1 _3_ (
    .A0(q[0]),
    .A1(d),
    .S(en),
    .X(_0_)
  );
  sg13g2_nor2b_1 _4_ (
    .A(en),
    .B_N(q[0]),
    .Y(_1_)
  );
  sg13g2_a21oi_1 _5_ (
    .A1(_2_),
    .A2(en),
    .B1(_1_),
    .Y(q[1])
  );
  sg13g2_dfrbpq_1 _6_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _7_ (
    .CLK(clk),
    .D(q[1]),
    .Q(_2_),
    .RESET_B(rst_n)
  );
endmodule
