* LEF test cell with ports in reverse order

.SUBCKT padl_test_inv VSS VDD X
+ A
*.PININFO VSS:B VDD:B X:O A:I
MN X A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP X A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
