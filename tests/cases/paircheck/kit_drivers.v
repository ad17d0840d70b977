// rails from an inverter, an undriven net, a net with two drivers and a constant
module padl_pair (a,
    b,
    x);
 input a;
 input b;
 output [1:0] x;

 wire [0:0] a_t;
 wire [0:0] a_c;
 wire \b_t[0] ;
 wire \b_c[0] ;
 wire \x_c[0] ;
 wire \x_c[1] ;
 wire net1;

 padl_bufinv_1 \split[0].u_a  (.A(a),
    .X(a_t[0]),
    .X_N(a_c[0]));
 sg13g2_inv_1 _1_ (.A(a_t[0]),
    .Y(net1));
 sg13g2_tielo _2_ (.L_LO(a_c[0]));
 padl_xor2_1 \row[0].u_xor  (.A(a_t[0]),
    .A_N(net1),
    .B(\b_t[0] ),
    .B_N(\b_c[0] ),
    .X(x[0]),
    .X_N(\x_c[0] ));
 padl_xor2_1 \row[1].u_xor  (.A(a_t[0]),
    .A_N(a_c[0]),
    .B(1'b0),
    .B_N(1'b1),
    .X(x[1]),
    .X_N(\x_c[1] ));
endmodule
