* The cells of bench chain
* padl_bufinv_1, extracted by Magic
.subckt padl_bufinv_1 A X X_N VDD VSS
X0 n1 A VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X1 n1 A VSS VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X2 VDD n2 X_N VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 X n1 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X4 X n1 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X5 VSS n2 X_N VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 A VSS n2 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X7 A VDD n2 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 A VDD 2.086e-16
Cw1 A VSS 2.9017e-16
Cw2 A n1 1.1287e-16
Cw3 A n2 2.6399e-16
Cw4 VDD VSS 4.7411e-16
Cw5 VDD X 1.4129e-16
Cw6 VDD X_N 1.4266e-16
Cw7 VDD n1 2.9728e-16
Cw8 VDD n2 2.8602e-16
Cw9 VSS X 1.8024e-16
Cw10 VSS X_N 1.8027e-16
Cw11 VSS n1 2.5792e-16
Cw12 VSS n2 2.2663e-16
Cw13 X n1 8.847e-17
Cw14 X_N n2 9.248e-17
.ends padl_bufinv_1

* padl_xor2_1, extracted by Magic
.subckt padl_xor2_1 A A_N B B_N X X_N VDD VSS
X0 B_N A_N pass_xn VDD sg13_lv_pmos ad=0.306p pd=2.48u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X1 VDD pass_x X VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X2 B_N A_N pass_x VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X3 pass_xn A B_N VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X4 B A_N pass_xn VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X5 X_N pass_xn VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X6 pass_x A B_N VDD sg13_lv_pmos ad=0.171p pd=1.28u as=0.306p ps=2.48u w=0.9u l=0.13u pre_layout=0
X7 VSS pass_x X VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X8 pass_x A B VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X9 B A_N pass_x VDD sg13_lv_pmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X10 pass_xn A B VDD sg13_lv_pmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X11 X_N pass_xn VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A A_N 2.4681e-16
Cw1 A B 8.691e-17
Cw2 A B_N 4.737e-17
Cw3 A VDD 1.0278e-16
Cw4 A VSS 2.4509e-16
Cw5 A pass_x 9.682e-17
Cw6 A pass_xn 7.311e-17
Cw7 A_N B 4.373e-17
Cw8 A_N B_N 1.1801e-16
Cw9 A_N VDD 2.1079e-16
Cw10 A_N VSS 1.3481e-16
Cw11 A_N pass_x 7.298e-17
Cw12 A_N pass_xn 9.657e-17
Cw13 B B_N 2.5209e-16
Cw14 B VDD 3.059e-17
Cw15 B VSS 6.8033e-16
Cw16 B X 1.01e-17
Cw17 B pass_x 2.1163e-16
Cw18 B pass_xn 1.6523e-16
Cw19 B_N VDD 6.661e-16
Cw20 B_N VSS 1.2339e-16
Cw21 B_N X_N 1.01e-17
Cw22 B_N pass_x 1.7721e-16
Cw23 B_N pass_xn 2.2122e-16
Cw24 VDD VSS 2.0394e-16
Cw25 VDD X 1.4258e-16
Cw26 VDD X_N 1.4597e-16
Cw27 VDD pass_x 1.3025e-16
Cw28 VDD pass_xn 1.3086e-16
Cw29 VSS X 1.8168e-16
Cw30 VSS X_N 1.7829e-16
Cw31 VSS pass_x 1.6401e-16
Cw32 VSS pass_xn 1.641e-16
Cw33 X pass_x 8.568e-17
Cw34 X_N pass_xn 8.568e-17
Cw35 pass_x pass_xn 2.494e-17
.ends padl_xor2_1

* padl_bufinv_4, extracted by Magic
.subckt padl_bufinv_4 A X X_N VDD VSS
X0 A VDD n2 VSS sg13_lv_nmos ad=0.2856p pd=2.36u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X1 X n1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 VSS n1 X VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 X_N n2 VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X4 VDD n2 X_N VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 A VSS n2 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 X n1 VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.203p ps=1.5u w=1.12u l=0.13u pre_layout=0
X7 VDD n1 X VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X8 VSS n2 X_N VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X9 X n1 VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X10 X_N n2 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X11 VDD n1 X VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X12 n1 A VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X13 VDD A n1 VDD sg13_lv_pmos ad=0.203p pd=1.5u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X14 X_N n2 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X15 n1 A VSS VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X16 VSS n2 X_N VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X17 VSS A n1 VSS sg13_lv_nmos ad=0.13395p pd=1.12u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X18 VDD n2 X_N VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X19 X_N n2 VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X20 X n1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.13395p ps=1.12u w=0.74u l=0.13u pre_layout=0
X21 VSS n1 X VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 2.7715e-16
Cw1 A VSS 3.2246e-16
Cw2 A X 3.58e-18
Cw3 A n1 1.745e-16
Cw4 A n2 2.6882e-16
Cw5 VDD VSS 5.1789e-16
Cw6 VDD X 4.7847e-16
Cw7 VDD X_N 5.0664e-16
Cw8 VDD n1 4.5484e-16
Cw9 VDD n2 4.8869e-16
Cw10 VSS X 3.5449e-16
Cw11 VSS X_N 3.8036e-16
Cw12 VSS n1 4.2998e-16
Cw13 VSS n2 4.4227e-16
Cw14 X n1 2.1432e-16
Cw15 X_N n2 1.8297e-16
.ends padl_bufinv_4

* sg13g2_buf_1, extracted by Magic
.subckt sg13g2_buf_1 X A VDD VSS
X0 X net1 VSS VSS sg13_lv_nmos ad=0.2886p pd=2.26u as=0.14875p ps=1.16u w=0.74u l=0.13u pre_layout=0
X1 X net1 VDD VDD sg13_lv_pmos ad=0.42p pd=2.99u as=0.2114p ps=1.54u w=1.12u l=0.13u pre_layout=0
X2 VDD A net1 VDD sg13_lv_pmos ad=0.2114p pd=1.54u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X3 VSS A net1 VSS sg13_lv_nmos ad=0.14875p pd=1.16u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
Cw0 A VDD 8.16e-17
Cw1 A VSS 9.943e-17
Cw2 A X 1.43e-18
Cw3 A net1 2.3529e-16
Cw4 VDD VSS 1.2141e-16
Cw5 VDD X 9.007e-17
Cw6 VDD net1 2.1522e-16
Cw7 VSS X 1.9609e-16
Cw8 VSS net1 2.5922e-16
Cw9 X net1 2.4411e-16
.ends sg13g2_buf_1

* sg13g2_inv_1, extracted by Magic
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A VDD 1.1028e-16
Cw1 A VSS 1.7806e-16
Cw2 A Y 7.236e-17
Cw3 VDD VSS 1.3996e-16
Cw4 VDD Y 1.7546e-16
Cw5 VSS Y 2.1734e-16
.ends sg13g2_inv_1

* sg13g2_xor2_1, extracted by Magic
.subckt sg13g2_xor2_1 X A B VDD VSS
X0 VSS net1 X VSS sg13_lv_nmos ad=0.3108p pd=2.32u as=0.1628p ps=1.18u w=0.74u l=0.13u pre_layout=0
X1 VDD A net5 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X2 net5 B VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X3 X net1 net5 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X4 net6 A VDD VDD sg13_lv_pmos ad=0.1225p pd=1.245u as=0.36p ps=2.72u w=1u l=0.13u pre_layout=0
X5 net1 A VSS VSS sg13_lv_nmos ad=0.17462p pd=1.185u as=0.374p ps=2.46u w=0.55u l=0.13u pre_layout=0
X6 net1 B net6 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.1225p ps=1.245u w=1u l=0.13u pre_layout=0
X7 VSS B net1 VSS sg13_lv_nmos ad=0.15245p pd=1.17u as=0.17462p ps=1.185u w=0.55u l=0.13u pre_layout=0
X8 net3 A VSS VSS sg13_lv_nmos ad=88.8f pd=0.98u as=0.15245p ps=1.17u w=0.74u l=0.13u pre_layout=0
X9 X B net3 VSS sg13_lv_nmos ad=0.1628p pd=1.18u as=88.8f ps=0.98u w=0.74u l=0.13u pre_layout=0
Cw0 A B 1.3385e-16
Cw1 A VDD 1.728e-16
Cw2 A VSS 3.9928e-16
Cw3 A X 3.04e-18
Cw4 A net1 7.768e-17
Cw5 A net5 1.008e-17
Cw6 B VDD 1.4698e-16
Cw7 B VSS 1.9656e-16
Cw8 B X 1.747e-17
Cw9 B net1 2.9617e-16
Cw10 B net3 4.27e-18
Cw11 B net5 1.121e-17
Cw12 VDD VSS 1.9336e-16
Cw13 VDD X 4.11e-17
Cw14 VDD net1 2.0368e-16
Cw15 VDD net5 2.0664e-16
Cw16 VDD net6 1.058e-17
Cw17 VSS X 2.595e-16
Cw18 VSS net1 2.2269e-16
Cw19 VSS net3 7.6e-18
Cw20 X net1 2.1684e-16
Cw21 X net3 4.65e-18
Cw22 X net5 9.723e-17
Cw23 net1 net5 3.7141e-16
Cw24 net1 net6 9.76e-18
.ends sg13g2_xor2_1
