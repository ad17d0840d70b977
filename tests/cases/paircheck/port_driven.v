// A_N from a top-level port
module padl_pair (a,
    b,
    a_n,
    x);
 input a;
 input b;
 input a_n;
 output x;

 wire [0:0] a_t;
 wire [0:0] a_c;
 wire \b_t[0] ;
 wire \b_c[0] ;
 wire \x_c[0] ;

 sg13g2_fill_1 FILLER_0_0 ();
 padl_bufinv_1 \split[0].u_a  (.A(a),
    .X(a_t[0]),
    .X_N(a_c[0]));
 padl_bufinv_4 \split[0].u_b  (.A(b),
    .X(\b_t[0] ),
    .X_N(\b_c[0] ));
 padl_xor2_1 \row[0].u_xor  (.A(a_t[0]),
    .A_N(a_n),
    .B(\b_t[0] ),
    .B_N(\b_c[0] ),
    .X(x),
    .X_N(\x_c[0] ));
endmodule
