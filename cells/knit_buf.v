// knit_buf CML buffer

// A and A_N are one differential line and switch together, as do Y and Y_N.
module knit_buf (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;

  assign Y = A;
  assign Y_N = A_N;
endmodule
