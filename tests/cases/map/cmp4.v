module cmp4 (a, b, gt, eq, lt, odd);
  input [3:0] a, b;
  output gt, eq, lt, odd;

  assign gt = a > b;
  assign eq = a == b;
  assign lt = a < b;
  assign odd = ^(a ^ b);
endmodule
