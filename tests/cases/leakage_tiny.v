// four inverters and one flop: 4 x 0.5 nW + 2 nW = 4 nW, 2.5 nA at 1.6 V
module tiny_stage (a, y);
  input a;
  output y;

  tiny_inv inverter (.A(a), .Y(y));
endmodule

(* top =  1  *)
(* src = "tiny.sv:9.1-20.10" *)
module tiny_top (clk, d, q);
  input clk;
  input d;
  output q;
  wire \n[0] ;
  wire n1;
  wire n2;
  wire n3;

  tiny_inv \first[0]  (.A(d), .Y(\n[0] ));
  tiny_inv _2_ (.A(\n[0] ), .Y(n1));
  tiny_stage stage_a (.a(n1), .y(n2));
  tiny_stage stage_b (.a(n2), .y(n3));
  (* keep *)
  tiny_dff flop (.CLK(clk), .D(n3), .Q(q));
  assign unused = 1'b0;
endmodule
