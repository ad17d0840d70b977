// A through one buffer, A_N direct
module padl_pair (a,
    b,
    x);
 input a;
 input b;
 output x;

 wire [0:0] a_t;
 wire [0:0] a_c;
 wire \b_t[0] ;
 wire \b_c[0] ;
 wire \x_c[0] ;
 wire net1;

 sg13g2_fill_1 FILLER_0_0 ();
 padl_bufinv_1 \split[0].u_a  (.A(a),
    .X(a_t[0]),
    .X_N(a_c[0]));
 padl_bufinv_4 \split[0].u_b  (.A(b),
    .X(\b_t[0] ),
    .X_N(\b_c[0] ));
 sg13g2_buf_2 rebuffer1 (.A(a_t[0]),
    .X(net1));
 padl_xor2_1 \row[0].u_xor  (.A(net1),
    .A_N(a_c[0]),
    .B(\b_t[0] ),
    .B_N(\b_c[0] ),
    .X(x),
    .X_N(\x_c[0] ));
endmodule
