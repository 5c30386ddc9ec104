// four inverters and one flop: 4 x 0.5 nW + 2 nW = 4 nW, 2.5 nA at 1.6 V
module tiny_top (clk, d, q);
  input clk;
  input d;
  output q;
  wire n0, n1, n2, n3;

  tiny_inv i0 (.A(d), .Y(n0));
  tiny_inv i1 (.A(n0), .Y(n1));
  tiny_inv i2 (.A(n1), .Y(n2));
  tiny_inv i3 (.A(n2), .Y(n3));
  tiny_dff flop (.CLK(clk), .D(n3), .Q(q));
endmodule
