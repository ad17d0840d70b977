// \split[0].u_b drives three B pairs, the third through one sg13g2_buf_1 on each rail
module padl_pair (a,
    b,
    x);
 input a;
 input b;
 output [2:0] x;

 wire [0:0] a_t;
 wire [0:0] a_c;
 wire [0:0] b_t;
 wire [0:0] b_c;
 wire [2:0] x_c;
 wire net1;
 wire net2;

 padl_bufinv_1 \split[0].u_a  (.A(a),
    .X(a_t[0]),
    .X_N(a_c[0]));
 padl_bufinv_4 \split[0].u_b  (.A(b),
    .X(b_t[0]),
    .X_N(b_c[0]));
 sg13g2_buf_1 rebuffer1 (.A(b_t[0]),
    .X(net1));
 sg13g2_buf_1 rebuffer2 (.A(b_c[0]),
    .X(net2));
 padl_xor2_1 \row[0].u_xor  (.A(a_t[0]),
    .A_N(a_c[0]),
    .B(b_t[0]),
    .B_N(b_c[0]),
    .X(x[0]),
    .X_N(x_c[0]));
 padl_xor2_1 \row[1].u_xor  (.A(a_t[0]),
    .A_N(a_c[0]),
    .B(b_t[0]),
    .B_N(b_c[0]),
    .X(x[1]),
    .X_N(x_c[1]));
 padl_xor2_1 \row[2].u_xor  (.A(a_t[0]),
    .A_N(a_c[0]),
    .B(net1),
    .B_N(net2),
    .X(x[2]),
    .X_N(x_c[2]));
endmodule
