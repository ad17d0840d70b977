* test_split, a rail splitter for the characteriser tests
.subckt test_split A X X_N VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
X1 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
X2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 X_N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X5 X_N A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends test_split
