// padl_bufinv_4 rail splitter

`timescale 1ns/1ps

module padl_bufinv_4 (A, X, X_N);
  input A;
  output X;
  output X_N;

  buf (X, A);
  not (X_N, A);
endmodule
