// kit cells only
module padl_pair (a,
    b,
    x);
 input a;
 input b;
 output x;

 wire net1;

 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_xor2_1 _1_ (.A(a),
    .B(b),
    .X(net1));
 sg13g2_buf_1 output1 (.A(net1),
    .X(x));
endmodule
