// padl_xor2_1 DPL XOR2/XNOR2

`timescale 1ns/1ps

module padl_xor2_1 (A, A_N, B, B_N, X, X_N);
  input A;
  input A_N;
  input B;
  input B_N;
  output X;
  output X_N;

  // A pair with both rails equal is broken: drive x on both outputs
  wire legal = (A ^ A_N) & (B ^ B_N);

  assign X = legal ? A ^ B : 1'bx;
  assign X_N = legal ? !(A ^ B) : 1'bx;

  // Written by python -m char.specify from lib/padl_typ_1p20V_25C.lib; do not edit.
  // Each delay is the table entry at input slew index 1 (0.0966 ns)
  // and load index 1 of the output's own load axis, counted from 0.
  specify
    (A => X) = (0.1414, 0.1291);
    (A_N => X) = (0.1414, 0.1291);
    (B => X) = (0.1360, 0.1261);
    (B_N => X) = (0.1360, 0.1261);
    (A => X_N) = (0.1424, 0.1302);
    (A_N => X_N) = (0.1424, 0.1302);
    (B => X_N) = (0.1367, 0.1270);
    (B_N => X_N) = (0.1367, 0.1270);
  endspecify
endmodule
