// padl_bufinv_4 rail splitter

`timescale 1ns/1ps

module padl_bufinv_4 (A, X, X_N);
  input A;
  output X;
  output X_N;

  buf (X, A);
  not (X_N, A);

  // Written by python -m char.specify from lib/padl_typ_1p20V_25C.lib; do not edit.
  // Each delay is the table entry at input slew index 1 (0.0966 ns)
  // and load index 1 of the output's own load axis, counted from 0.
  specify
    (A => X) = (0.0975, 0.1010);
    (A => X_N) = (0.0928, 0.1016);
  endspecify
endmodule
