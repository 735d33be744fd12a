// timed path inv_nor, written by lavfwatch from the stages of its chain
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  sg13g2_inv_8 stage1 (.A(in), .Y(n1));
  sg13g2_nor2_2 stage2 (.A(n1), .B(1'b0), .Y(n2));
  sg13g2_inv_8 stage3 (.A(n2), .Y(n3));
  sg13g2_nor2_2 stage4 (.B(n3), .A(1'b0), .Y(out));
endmodule
