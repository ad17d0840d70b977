* LEF test cell without PININFO

.SUBCKT padl_test_inv A X VDD VSS
MN X A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP X A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
