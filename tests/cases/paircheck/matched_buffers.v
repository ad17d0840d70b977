// both rails through sg13g2_buf_4 then sg13g2_buf_1, A_N also through an assign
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
 wire net2;
 wire net3;
 wire net4;
 wire \rail_c[0] ;

 sg13g2_fill_1 FILLER_0_0 ();
 padl_bufinv_1 \split[0].u_a  (.A(a),
    .X(a_t[0]),
    .X_N(a_c[0]));
 padl_bufinv_4 \split[0].u_b  (.A(b),
    .X(\b_t[0] ),
    .X_N(\b_c[0] ));
 sg13g2_buf_4 rebuffer1 (.A(a_t[0]),
    .X(net1));
 sg13g2_buf_1 rebuffer2 (.A(net1),
    .X(net2));
 sg13g2_buf_4 rebuffer3 (.A(a_c[0]),
    .X(net3));
 sg13g2_buf_1 rebuffer4 (.A(net3),
    .X(net4));
 assign \rail_c[0]  = net4;
 padl_xor2_1 \row[0].u_xor  (.A(net2),
    .A_N(\rail_c[0] ),
    .B(\b_t[0] ),
    .B_N(\b_c[0] ),
    .X(x),
    .X_N(\x_c[0] ));
endmodule
