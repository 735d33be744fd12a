module inverter (a, y);
  input a;
  output y;
  unit_inv u1 (.A(a), .Y(y));
endmodule
