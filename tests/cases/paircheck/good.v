module padl_showcase (clk,
    parity,
    a,
    b,
    x);
 input clk;
 output parity;
 input [1:0] a;
 input [1:0] b;
 output [1:0] x;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire clknet_0_clk;
 wire \a_q[0] ;
 wire \a_q[1] ;
 wire \b_q[0] ;
 wire \b_q[1] ;
 wire [1:0] a_t;
 wire [1:0] a_c;
 wire \b_t[0] ;
 wire \b_t[1] ;
 wire \b_c[0] ;
 wire \b_c[1] ;
 wire \x_t[0] ;
 wire \x_t[1] ;
 wire \x_c[0] ;
 wire \x_c[1] ;
 wire \node_t[1] ;
 wire \node_c[1] ;

 sg13g2_decap_8 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_8 ();
 sg13g2_fill_1 FILLER_1_0 ();
 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_1 input1 (.A(a[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(a[1]),
    .X(net2));
 sg13g2_buf_1 input3 (.A(b[0]),
    .X(net3));
 sg13g2_buf_1 input4 (.A(b[1]),
    .X(net4));
 sg13g2_tiehi \a_q[0]$_DFF_P__5  (.L_HI(net5));
 sg13g2_dfrbpq_1 \a_q[0]$_DFF_P_  (.RESET_B(net5),
    .D(net1),
    .Q(\a_q[0] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \a_q[1]$_DFF_P_  (.RESET_B(net5),
    .D(net2),
    .Q(\a_q[1] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \b_q[0]$_DFF_P_  (.RESET_B(net5),
    .D(net3),
    .Q(\b_q[0] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \b_q[1]$_DFF_P_  (.RESET_B(net5),
    .D(net4),
    .Q(\b_q[1] ),
    .CLK(clknet_0_clk));
 padl_bufinv_1 \split[0].u_a  (.A(\a_q[0] ),
    .X(a_t[0]),
    .X_N(a_c[0]));
 padl_bufinv_4 \split[0].u_b  (.A(\b_q[0] ),
    .X(\b_t[0] ),
    .X_N(\b_c[0] ));
 padl_bufinv_1 \split[1].u_a  (.A(\a_q[1] ),
    .X(a_t[1]),
    .X_N(a_c[1]));
 padl_bufinv_4 \split[1].u_b  (.A(\b_q[1] ),
    .X(\b_t[1] ),
    .X_N(\b_c[1] ));
 padl_xor2_1 \row[0].u_xor  (.A(a_t[0]),
    .A_N(a_c[0]),
    .B(\b_t[0] ),
    .B_N(\b_c[0] ),
    .X(\x_t[0] ),
    .X_N(\x_c[0] ));
 padl_xor2_1 \row[1].u_xor  (.A(a_t[1]),
    .A_N(a_c[1]),
    .B(\b_t[1] ),
    .B_N(\b_c[1] ),
    .X(\x_t[1] ),
    .X_N(\x_c[1] ));
 padl_xor2_1 \tree[1].u_xor  (.A(\x_t[0] ),
    .A_N(\x_c[0] ),
    .B(\x_t[1] ),
    .B_N(\x_c[1] ),
    .X(\node_t[1] ),
    .X_N(\node_c[1] ));
 sg13g2_dfrbpq_1 \x[0]$_DFF_P_  (.RESET_B(net5),
    .D(\x_t[0] ),
    .Q(net6),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \x[1]$_DFF_P_  (.RESET_B(net5),
    .D(\x_t[1] ),
    .Q(net7),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \parity$_DFF_P_  (.RESET_B(net5),
    .D(\node_t[1] ),
    .Q(net8),
    .CLK(clknet_0_clk));
 sg13g2_buf_1 output9 (.A(net6),
    .X(x[0]));
 sg13g2_buf_1 output10 (.A(net7),
    .X(net11));
 sg13g2_buf_1 output11 (.A(net8),
    .X(parity));
 assign x[1] = net11;
endmodule
