// Two bits of a carry group. Bit 0 gives C_0(0) and C_0(1) on their own padl_bufinv_4, bit 1
// selects between them and G_1 by the X pair of a row XOR, with G_1 on a padl_bufinv_4 for each
// chain, and the carry-in selects the group carry through a padl_bufinv_1.
module padl_group (a,
    b,
    ci,
    g,
    either,
    gco);
 input [1:0] a;
 input [1:0] b;
 input ci;
 input [1:0] g;
 input either;
 output gco;

 wire \a_t[1] ;
 wire \a_c[1] ;
 wire \b_t[1] ;
 wire \b_c[1] ;
 wire \x_t[1] ;
 wire \x_c[1] ;
 wire \g0_t[1] ;
 wire \g0_c[1] ;
 wire \g1_t[1] ;
 wire \g1_c[1] ;
 wire \carry0_t[0] ;
 wire \carry0_c[0] ;
 wire \carry1_t[0] ;
 wire \carry1_c[0] ;
 wire \carry0_t[1] ;
 wire \carry0_c[1] ;
 wire \carry1_t[1] ;
 wire \carry1_c[1] ;
 wire select_t;
 wire select_c;

 padl_bufinv_1 \split[1].u_a  (.A(a[1]),
    .X(\a_t[1] ),
    .X_N(\a_c[1] ));
 padl_bufinv_4 \split[1].u_b  (.A(b[1]),
    .X(\b_t[1] ),
    .X_N(\b_c[1] ));
 padl_xor2_1 \row[1].u_xor  (.A(\a_t[1] ),
    .A_N(\a_c[1] ),
    .B(\b_t[1] ),
    .B_N(\b_c[1] ),
    .X(\x_t[1] ),
    .X_N(\x_c[1] ));
 padl_bufinv_4 u_carry0 (.A(g[0]),
    .X(\carry0_t[0] ),
    .X_N(\carry0_c[0] ));
 padl_bufinv_4 u_carry1 (.A(either),
    .X(\carry1_t[0] ),
    .X_N(\carry1_c[0] ));
 padl_bufinv_4 \group[1].u_g0  (.A(g[1]),
    .X(\g0_t[1] ),
    .X_N(\g0_c[1] ));
 padl_bufinv_4 \group[1].u_g1  (.A(g[1]),
    .X(\g1_t[1] ),
    .X_N(\g1_c[1] ));
 padl_ccs_1 \group[1].u_c0  (.S(\x_t[1] ),
    .S_N(\x_c[1] ),
    .A0(\g0_t[1] ),
    .A0_N(\g0_c[1] ),
    .A1(\carry0_t[0] ),
    .A1_N(\carry0_c[0] ),
    .X(\carry0_t[1] ),
    .X_N(\carry0_c[1] ));
 padl_ccs_1 \group[1].u_c1  (.S(\x_t[1] ),
    .S_N(\x_c[1] ),
    .A0(\g1_t[1] ),
    .A0_N(\g1_c[1] ),
    .A1(\carry1_t[0] ),
    .A1_N(\carry1_c[0] ),
    .X(\carry1_t[1] ),
    .X_N(\carry1_c[1] ));
 padl_bufinv_1 u_select (.A(ci),
    .X(select_t),
    .X_N(select_c));
 padl_ccs_1 u_gco (.S(select_t),
    .S_N(select_c),
    .A0(\carry0_t[1] ),
    .A0_N(\carry0_c[1] ),
    .A1(\carry1_t[1] ),
    .A1_N(\carry1_c[1] ),
    .X(gco),
    .X_N());
endmodule
