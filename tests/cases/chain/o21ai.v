// timed path o21ai, written by lavfwatch from the stages of its chain
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  sg13g2_inv_8 stage1 (.A(in), .Y(n1));
  sg13g2_o21ai_1 stage2 (.B1(n1), .A1(1'b1), .A2(1'b0), .Y(n2));
  sg13g2_nor2_2 stage3 (.A(n2), .B(1'b0), .Y(n3));
  sg13g2_o21ai_1 stage4 (.A1(n3), .A2(1'b0), .B1(1'b1), .Y(out));
endmodule
