// padl_fa_1 DPL full adder

`timescale 1ns/1ps

module padl_fa_1 (A, A_N, B, B_N, CI, CI_N, S, S_N, CO, CO_N);
  input A;
  input A_N;
  input B;
  input B_N;
  input CI;
  input CI_N;
  output S;
  output S_N;
  output CO;
  output CO_N;

  // A pair with both rails equal is broken: drive x on every output
  wire legal = (A ^ A_N) & (B ^ B_N) & (CI ^ CI_N);

  assign S = legal ? A ^ B ^ CI : 1'bx;
  assign S_N = legal ? !(A ^ B ^ CI) : 1'bx;
  assign CO = legal ? (A & B) | (CI & (A ^ B)) : 1'bx;
  assign CO_N = legal ? !((A & B) | (CI & (A ^ B))) : 1'bx;
endmodule
