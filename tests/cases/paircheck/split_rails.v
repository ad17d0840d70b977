// B pairs split between a padl_bufinv_4 and a padl_bufinv_1, each on the true rail of one XOR and the complement of the other
module padl_pair (a,
    b,
    c,
    x);
 input a;
 input b;
 input c;
 output [1:0] x;

 wire [0:0] a_t;
 wire [0:0] a_c;
 wire [1:0] b_t;
 wire [1:0] b_c;
 wire [1:0] x_c;

 padl_bufinv_1 \split[0].u_a  (.A(a),
    .X(a_t[0]),
    .X_N(a_c[0]));
 padl_bufinv_4 \split[0].u_b  (.A(b),
    .X(b_t[0]),
    .X_N(b_c[0]));
 padl_bufinv_1 \split[1].u_b  (.A(c),
    .X(b_t[1]),
    .X_N(b_c[1]));
 padl_xor2_1 \row[0].u_xor  (.A(a_t[0]),
    .A_N(a_c[0]),
    .B(b_t[0]),
    .B_N(b_c[1]),
    .X(x[0]),
    .X_N(x_c[0]));
 padl_xor2_1 \row[1].u_xor  (.A(a_t[0]),
    .A_N(a_c[0]),
    .B(b_t[1]),
    .B_N(b_c[0]),
    .X(x[1]),
    .X_N(x_c[1]));
endmodule
