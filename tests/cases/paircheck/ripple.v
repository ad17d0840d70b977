// Two full adders in a ripple, each data pair on its own padl_bufinv_4 and the carry of
// \ripple[0].u_fa on the CI pair of \ripple[1].u_fa
module padl_ripple (a,
    b,
    ci,
    co,
    sum);
 input [1:0] a;
 input [1:0] b;
 input ci;
 output co;
 output [1:0] sum;

 wire \addend_a_t[0] ;
 wire \addend_a_t[1] ;
 wire \addend_a_c[0] ;
 wire \addend_a_c[1] ;
 wire \addend_b_t[0] ;
 wire \addend_b_t[1] ;
 wire \addend_b_c[0] ;
 wire \addend_b_c[1] ;
 wire \carry_t[0] ;
 wire \carry_t[1] ;
 wire \carry_c[0] ;
 wire \carry_c[1] ;
 wire \carry_c[2] ;
 wire \sum_c[0] ;
 wire \sum_c[1] ;

 padl_bufinv_4 \operand[0].u_a  (.A(a[0]),
    .X(\addend_a_t[0] ),
    .X_N(\addend_a_c[0] ));
 padl_bufinv_4 \operand[0].u_b  (.A(b[0]),
    .X(\addend_b_t[0] ),
    .X_N(\addend_b_c[0] ));
 padl_bufinv_4 \operand[1].u_a  (.A(a[1]),
    .X(\addend_a_t[1] ),
    .X_N(\addend_a_c[1] ));
 padl_bufinv_4 \operand[1].u_b  (.A(b[1]),
    .X(\addend_b_t[1] ),
    .X_N(\addend_b_c[1] ));
 padl_bufinv_4 u_ci (.A(ci),
    .X(\carry_t[0] ),
    .X_N(\carry_c[0] ));
 padl_fa_1 \ripple[0].u_fa  (.A(\addend_a_t[0] ),
    .A_N(\addend_a_c[0] ),
    .B(\addend_b_t[0] ),
    .B_N(\addend_b_c[0] ),
    .CI(\carry_t[0] ),
    .CI_N(\carry_c[0] ),
    .CO(\carry_t[1] ),
    .CO_N(\carry_c[1] ),
    .S(sum[0]),
    .S_N(\sum_c[0] ));
 padl_fa_1 \ripple[1].u_fa  (.A(\addend_a_t[1] ),
    .A_N(\addend_a_c[1] ),
    .B(\addend_b_t[1] ),
    .B_N(\addend_b_c[1] ),
    .CI(\carry_t[1] ),
    .CI_N(\carry_c[1] ),
    .CO(co),
    .CO_N(\carry_c[2] ),
    .S(sum[1]),
    .S_N(\sum_c[1] ));
endmodule
