// timed path a22oi_xor2, written by lavfwatch from the stages of its chain
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  sg13g2_a22oi_1 stage1 (.B1(in), .A1(1'b0), .A2(1'b1), .B2(1'b1), .Y(n1));
  sg13g2_xor2_1 stage2 (.A(n1), .B(1'b1), .X(n2));
  sg13g2_a22oi_1 stage3 (.A2(n2), .A1(1'b1), .B1(1'b1), .B2(1'b0), .Y(n3));
  sg13g2_xor2_1 stage4 (.B(n3), .A(1'b0), .X(out));
endmodule
