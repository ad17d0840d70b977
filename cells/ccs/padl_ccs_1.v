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
endmodule
