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

  // Written by python -m char.specify from lib/padl_typ_1p20V_25C.lib; do not edit.
  // Each delay is the table entry at input slew index 1 (0.0966 ns)
  // and load index 1 of the output's own load axis, counted from 0.
  specify
    (A => S) = (0.2974, 0.3382);
    (A_N => S) = (0.2974, 0.3382);
    (B => S) = (0.2910, 0.3322);
    (B_N => S) = (0.2910, 0.3322);
    (CI => S) = (0.1853, 0.2254);
    (CI_N => S) = (0.1853, 0.2254);
    (A => S_N) = (0.3288, 0.3757);
    (A_N => S_N) = (0.3288, 0.3757);
    (B => S_N) = (0.3213, 0.3680);
    (B_N => S_N) = (0.3213, 0.3680);
    (CI => S_N) = (0.1982, 0.2380);
    (CI_N => S_N) = (0.1982, 0.2380);
    (A => CO) = (0.2993, 0.3098);
    (A_N => CO) = (0.2993, 0.3098);
    (B => CO) = (0.2914, 0.3059);
    (B_N => CO) = (0.2914, 0.3059);
    (CI => CO) = (0.1369, 0.1309);
    (CI_N => CO) = (0.1369, 0.1309);
    (A => CO_N) = (0.3086, 0.3014);
    (A_N => CO_N) = (0.3086, 0.3014);
    (B => CO_N) = (0.3026, 0.2978);
    (B_N => CO_N) = (0.3026, 0.2978);
    (CI => CO_N) = (0.1365, 0.1318);
    (CI_N => CO_N) = (0.1365, 0.1318);
  endspecify
endmodule
