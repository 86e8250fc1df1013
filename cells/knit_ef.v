// knit_ef emitter follower

// Y and Y_N are a low-impedance follower output at L2, for taps that are no
// knit input; A and A_N are one differential line and switch together.
module knit_ef (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;

  assign Y = A;
  assign Y_N = A_N;
endmodule
