// timed path complex, written by lavfwatch from the stages of its chain
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4;

  sg13g2_a22oi_1 stage1 (.A1(in), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n1));
  sg13g2_mux2_1 stage2 (.A0(n1), .A1(1'b0), .S(1'b0), .X(n2));
  sg13g2_xor2_1 stage3 (.A(n2), .B(1'b0), .X(n3));
  sg13g2_mux2_1 stage4 (.S(n3), .A0(1'b0), .A1(1'b1), .X(n4));
  sg13g2_xor2_1 stage5 (.B(n4), .A(1'b1), .X(out));
endmodule
