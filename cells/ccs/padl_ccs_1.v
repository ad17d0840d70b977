// padl_ccs_1 DPL multiplexer of the conditional carry selection

`timescale 1ns/1ps

module padl_ccs_1 (S, S_N, A0, A0_N, A1, A1_N, X, X_N);
  input S;
  input S_N;
  input A0;
  input A0_N;
  input A1;
  input A1_N;
  output X;
  output X_N;

  // A pair with both rails equal is broken: drive x on both outputs
  wire legal = (S ^ S_N) & (A0 ^ A0_N) & (A1 ^ A1_N);

  assign X = legal ? (S & A1) | (!S & A0) : 1'bx;
  assign X_N = legal ? !((S & A1) | (!S & A0)) : 1'bx;

  // Written by python -m char.specify from lib/padl_typ_1p20V_25C.lib; do not edit.
  // Each delay is the table entry at input slew index 1 (0.0966 ns)
  // and load index 1 of the output's own load axis, counted from 0.
  specify
    (S => X) = (0.1363, 0.1301);
    (S_N => X) = (0.1363, 0.1301);
    (A0 => X) = (0.1317, 0.1248);
    (A0_N => X) = (0.1317, 0.1248);
    (A1 => X) = (0.1316, 0.1247);
    (A1_N => X) = (0.1316, 0.1247);
    (S => X_N) = (0.1363, 0.1301);
    (S_N => X_N) = (0.1363, 0.1301);
    (A0 => X_N) = (0.1317, 0.1248);
    (A0_N => X_N) = (0.1317, 0.1248);
    (A1 => X_N) = (0.1316, 0.1247);
    (A1_N => X_N) = (0.1316, 0.1247);
  endspecify
endmodule
