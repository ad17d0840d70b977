* Port lines of the cells that signoff supplies to the chain bench, in the order of their extracted netlists
.subckt padl_bufinv_1 A X X_N VDD VSS
.ends padl_bufinv_1
.subckt padl_xor2_1 A A_N B B_N X X_N VDD VSS
.ends padl_xor2_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends sg13g2_buf_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt sg13g2_xor2_1 X A B VDD VSS
.ends sg13g2_xor2_1
