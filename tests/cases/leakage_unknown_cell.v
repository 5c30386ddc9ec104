// tiny_latch is not in leakage_tiny.lib
module tiny_top (clk, d, q);
  input clk;
  input d;
  output q;
  wire n0;

  tiny_inv inverter (.A(d), .Y(n0));
  tiny_latch latch (.GATE(clk), .D(n0), .Q(q));
endmodule
