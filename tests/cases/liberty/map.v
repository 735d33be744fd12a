module map (
    input a,
    input b,
    input c,
    input d,
    output y,
    output z
);
  assign y = (a | b) & ~c;
  assign z = (a & d) | (b ^ c);
endmodule
