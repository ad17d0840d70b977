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

* sg13g2_nor2_1, extracted by Magic
.subckt sg13g2_nor2_1 Y A B VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 net1 A VDD VDD sg13_lv_pmos ad=0.1176p pd=1.33u as=0.4032p ps=2.96u w=1.12u l=0.13u pre_layout=0
X2 VSS B Y VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 Y B net1 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.1176p ps=1.33u w=1.12u l=0.13u pre_layout=0
Cw0 A B 5.647e-17
Cw1 A VDD 1.0369e-16
Cw2 A VSS 1.5404e-16
Cw3 A Y 8.57e-17
Cw4 B VDD 6.787e-17
Cw5 B VSS 1.4134e-16
Cw6 B Y 1.2405e-16
Cw7 VDD VSS 1.4884e-16
Cw8 VDD Y 1.4531e-16
Cw9 VDD net1 7.84e-18
Cw10 VSS Y 3.0197e-16
Cw11 Y net1 1.284e-17
.ends sg13g2_nor2_1

* sg13g2_a21oi_2, extracted by Magic
.subckt sg13g2_a21oi_2 Y A1 A2 B1 VDD VSS
X0 VDD A2 net1 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 net1 A1 VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X2 VDD A1 net1 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X3 net1 A2 VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X4 Y B1 net1 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 net1 B1 Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X6 net2 A2 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X7 Y A1 net2 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X8 net2 A1 Y VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X9 VSS A2 net2 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X10 Y B1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X11 VSS B1 Y VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
Cw0 A1 A2 2.8176e-16
Cw1 A1 VDD 1.076e-16
Cw2 A1 VSS 1.0239e-16
Cw3 A1 Y 8.676e-17
Cw4 A1 net1 2.11e-17
Cw5 A1 net2 2.7e-17
Cw6 A2 B1 3.865e-17
Cw7 A2 VDD 1.4998e-16
Cw8 A2 VSS 2.0968e-16
Cw9 A2 Y 1.0616e-16
Cw10 A2 net1 3.3451e-16
Cw11 A2 net2 2.581e-17
Cw12 B1 VDD 1.2306e-16
Cw13 B1 VSS 2.1848e-16
Cw14 B1 Y 1.8444e-16
Cw15 B1 net1 6.831e-17
Cw16 VDD VSS 1.8073e-16
Cw17 VDD Y 1.13e-17
Cw18 VDD net1 4.8066e-16
Cw19 VDD net2 1.48e-18
Cw20 VSS Y 2.6205e-16
Cw21 VSS net1 4.135e-17
Cw22 VSS net2 4.3601e-16
Cw23 Y net1 1.5425e-16
Cw24 Y net2 2.5347e-16
.ends sg13g2_a21oi_2

* sg13g2_nor3_2, extracted by Magic
.subckt sg13g2_nor3_2 Y A B C VDD VSS
X0 net3 A VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3864p ps=2.93u w=1.12u l=0.13u pre_layout=0
X1 VDD A net3 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X2 net3 B net2 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 net2 B net3 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X4 Y C net2 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 net2 C Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X6 Y A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2553p ps=2.17u w=0.74u l=0.13u pre_layout=0
X7 VSS A Y VSS sg13_lv_nmos ad=0.3293p pd=1.63u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X8 Y B VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.3293p ps=1.63u w=0.74u l=0.13u pre_layout=0
X9 VSS B Y VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X10 Y C VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X11 VSS C Y VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
Cw0 A B 4.077e-17
Cw1 A VDD 1.3209e-16
Cw2 A VSS 1.6091e-16
Cw3 A Y 9.469e-17
Cw4 A net3 7.441e-17
Cw5 B C 3.191e-17
Cw6 B VDD 1.2222e-16
Cw7 B VSS 1.4798e-16
Cw8 B Y 1.8488e-16
Cw9 B net2 2.287e-17
Cw10 B net3 7.308e-17
Cw11 C VDD 1.0305e-16
Cw12 C VSS 1.5412e-16
Cw13 C Y 2.2695e-16
Cw14 C net2 2.822e-17
Cw15 VDD VSS 2.3921e-16
Cw16 VDD Y 1.687e-17
Cw17 VDD net2 3.0271e-16
Cw18 VDD net3 3.4857e-16
Cw19 VSS Y 7.2703e-16
Cw20 VSS net2 4.445e-17
Cw21 VSS net3 4.09e-18
Cw22 Y net2 2.62e-16
Cw23 Y net3 8.152e-17
Cw24 net2 net3 2.1583e-16
.ends sg13g2_nor3_2

* sg13g2_nand2_2, extracted by Magic
.subckt sg13g2_nand2_2 Y A B VDD VSS
X0 VSS B net1 VSS sg13_lv_nmos ad=0.1368p pd=1.1u as=0.27p ps=2.19u w=0.72u l=0.13u pre_layout=0
X1 net1 B VSS VSS sg13_lv_nmos ad=0.1404p pd=1.11u as=0.1368p ps=1.1u w=0.72u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.4032p ps=2.96u w=1.12u l=0.13u pre_layout=0
X3 VDD B Y VDD sg13_lv_pmos ad=0.2184p pd=1.51u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X4 Y A net1 VSS sg13_lv_nmos ad=0.1368p pd=1.1u as=0.1404p ps=1.11u w=0.72u l=0.13u pre_layout=0
X5 net1 A Y VSS sg13_lv_nmos ad=0.2448p pd=2.12u as=0.1368p ps=1.1u w=0.72u l=0.13u pre_layout=0
X6 Y A VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2184p ps=1.51u w=1.12u l=0.13u pre_layout=0
X7 VDD A Y VDD sg13_lv_pmos ad=0.392p pd=2.94u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A B 3.564e-17
Cw1 A VDD 1.4335e-16
Cw2 A VSS 1.5171e-16
Cw3 A Y 2.911e-16
Cw4 A net1 2.502e-17
Cw5 B VDD 1.2437e-16
Cw6 B VSS 1.6923e-16
Cw7 B Y 1.2961e-16
Cw8 B net1 7.331e-17
Cw9 VDD VSS 2.0576e-16
Cw10 VDD Y 4.5423e-16
Cw11 VDD net1 2.92e-17
Cw12 VSS Y 3.85e-17
Cw13 VSS net1 4.3826e-16
Cw14 Y net1 1.9778e-16
.ends sg13g2_nand2_2

* sg13g2_nand2_1, extracted by Magic
.subckt sg13g2_nand2_1 Y A B VDD VSS
X0 net1 B VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A net1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A B 3.549e-17
Cw1 A VDD 1.3631e-16
Cw2 A VSS 1.1265e-16
Cw3 A Y 1.8104e-16
Cw4 B VDD 1.3471e-16
Cw5 B VSS 1.7568e-16
Cw6 B Y 9.606e-17
Cw7 VDD VSS 1.8798e-16
Cw8 VDD Y 3.5534e-16
Cw9 VSS Y 1.4921e-16
Cw10 VSS net1 9.54e-18
Cw11 Y net1 1.478e-17
.ends sg13g2_nand2_1

* sg13g2_a22oi_1, extracted by Magic
.subckt sg13g2_a22oi_1 Y A1 A2 B1 B2 VDD VSS
X0 Y B2 net1 VSS sg13_lv_nmos ad=0.2664p pd=1.46u as=0.13875p ps=1.115u w=0.74u l=0.13u pre_layout=0
X1 net2 A1 Y VSS sg13_lv_nmos ad=96.2f pd=1u as=0.2664p ps=1.46u w=0.74u l=0.13u pre_layout=0
X2 VDD A2 net3 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2744p ps=1.61u w=1.12u l=0.13u pre_layout=0
X3 Y B1 net3 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2716p ps=1.605u w=1.12u l=0.13u pre_layout=0
X4 net3 B2 Y VDD sg13_lv_pmos ad=0.2744p pd=1.61u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 net1 B1 VSS VSS sg13_lv_nmos ad=0.13875p pd=1.115u as=0.2553p ps=2.17u w=0.74u l=0.13u pre_layout=0
X6 net3 A1 VDD VDD sg13_lv_pmos ad=0.2716p pd=1.605u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X7 VSS A2 net2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=96.2f ps=1u w=0.74u l=0.13u pre_layout=0
Cw0 A1 A2 9.069e-17
Cw1 A1 B1 1.2371e-16
Cw2 A1 B2 1.1175e-16
Cw3 A1 VDD 1.439e-16
Cw4 A1 VSS 5.8051e-16
Cw5 A1 Y 3.0122e-16
Cw6 A1 net1 1.722e-17
Cw7 A1 net2 8.18e-18
Cw8 A1 net3 6.52e-18
Cw9 A2 B2 9.697e-17
Cw10 A2 VDD 1.3699e-16
Cw11 A2 VSS 1.9507e-16
Cw12 A2 Y 1.059e-17
Cw13 A2 net3 3.39e-18
Cw14 B1 B2 7.276e-17
Cw15 B1 VDD 7.987e-17
Cw16 B1 VSS 1.1707e-16
Cw17 B1 Y 9.499e-17
Cw18 B1 net1 1.87e-18
Cw19 B1 net3 4.199e-17
Cw20 B2 VDD 9.83e-17
Cw21 B2 VSS 1.0528e-16
Cw22 B2 Y 1.7877e-16
Cw23 B2 net3 6.277e-17
Cw24 VDD VSS 1.9377e-16
Cw25 VDD Y 2.971e-17
Cw26 VDD net3 3.0319e-16
Cw27 VSS Y 1.14e-17
Cw28 VSS net2 5.57e-18
Cw29 VSS net3 1.63e-18
Cw30 Y net1 2.36e-18
Cw31 Y net3 1.5632e-16
.ends sg13g2_a22oi_1

* sg13g2_nand3_1, extracted by Magic
.subckt sg13g2_nand3_1 Y A B C VDD VSS
X0 Y C VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 VDD B Y VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X3 net3 C VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2886p ps=2.26u w=0.74u l=0.13u pre_layout=0
X4 net2 B net3 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X5 Y A net2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
Cw0 A B 3.712e-17
Cw1 A VDD 7.823e-17
Cw2 A VSS 1.121e-16
Cw3 A Y 1.9738e-16
Cw4 B C 1.2786e-16
Cw5 B VDD 6.219e-17
Cw6 B VSS 7.32e-17
Cw7 B Y 1.4198e-16
Cw8 B net3 4.82e-18
Cw9 C VDD 1.0125e-16
Cw10 C VSS 1.4836e-16
Cw11 C Y 8.93e-18
Cw12 VDD VSS 1.5692e-16
Cw13 VDD Y 5.0606e-16
Cw14 VSS Y 1.568e-16
Cw15 VSS net2 7.08e-18
Cw16 VSS net3 1.185e-17
Cw17 Y net2 1.426e-17
Cw18 Y net3 6.09e-18
.ends sg13g2_nand3_1

* sg13g2_nor3_1, extracted by Magic
.subckt sg13g2_nor3_1 Y A B C VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1694p pd=1.21u as=0.2618p ps=2.22u w=0.77u l=0.13u pre_layout=0
X1 net3 A VDD VDD sg13_lv_pmos ad=0.2464p pd=1.56u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X2 VSS B Y VSS sg13_lv_nmos ad=0.1463p pd=1.15u as=0.1694p ps=1.21u w=0.77u l=0.13u pre_layout=0
X3 Y C VSS VSS sg13_lv_nmos ad=0.2618p pd=2.22u as=0.1463p ps=1.15u w=0.77u l=0.13u pre_layout=0
X4 net2 B net3 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2464p ps=1.56u w=1.12u l=0.13u pre_layout=0
X5 Y C net2 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A B 3.265e-17
Cw1 A VDD 1.048e-16
Cw2 A VSS 1.6219e-16
Cw3 A Y 5.12e-17
Cw4 B C 1.1131e-16
Cw5 B VDD 5.343e-17
Cw6 B VSS 7.32e-17
Cw7 B Y 1.5497e-16
Cw8 B net2 1.65e-18
Cw9 C VDD 5.605e-17
Cw10 C VSS 1.0951e-16
Cw11 C Y 8.229e-17
Cw12 VDD VSS 1.54e-16
Cw13 VDD Y 1.4949e-16
Cw14 VDD net2 7.16e-18
Cw15 VDD net3 1.349e-17
Cw16 VSS Y 3.8592e-16
Cw17 Y net2 2.655e-17
Cw18 Y net3 2.315e-17
.ends sg13g2_nor3_1

* sg13g2_a21oi_1, extracted by Magic
.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
X0 Y B1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 net1 A1 Y VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 VSS A2 net1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 net2 B1 Y VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X4 VDD A1 net2 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 net2 A2 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A1 A2 1.231e-16
Cw1 A1 B1 3.191e-17
Cw2 A1 VDD 5.94e-17
Cw3 A1 VSS 7.726e-17
Cw4 A1 Y 9.773e-17
Cw5 A1 net1 7.19e-18
Cw6 A1 net2 3.234e-17
Cw7 A2 VDD 6.857e-17
Cw8 A2 VSS 1.7377e-16
Cw9 A2 Y 3.66e-18
Cw10 A2 net2 7.418e-17
Cw11 B1 VDD 6.738e-17
Cw12 B1 VSS 1.4424e-16
Cw13 B1 Y 1.687e-16
Cw14 B1 net2 4.14e-18
Cw15 VDD VSS 1.3819e-16
Cw16 VDD Y 5.624e-17
Cw17 VDD net2 2.347e-16
Cw18 VSS Y 1.5002e-16
Cw19 VSS net1 1.118e-17
Cw20 VSS net2 3.831e-17
Cw21 Y net1 6.63e-18
Cw22 Y net2 1.5622e-16
.ends sg13g2_a21oi_1

* sg13g2_o21ai_1, extracted by Magic
.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
X0 VSS A1 net1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.15u pre_layout=0
X1 net14 A1 VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.15u pre_layout=0
X2 net1 A2 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.15u pre_layout=0
X3 Y B1 net1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.15u pre_layout=0
X4 Y A2 net14 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.15u pre_layout=0
X5 VDD B1 Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.15u pre_layout=0
Cw0 A1 A2 1.6466e-16
Cw1 A1 VDD 1.0532e-16
Cw2 A1 VSS 1.2584e-16
Cw3 A1 Y 4.15e-18
Cw4 A1 net1 8.993e-17
Cw5 A2 B1 1.3775e-16
Cw6 A2 VDD 7.355e-17
Cw7 A2 VSS 7.36e-17
Cw8 A2 Y 8.31e-18
Cw9 A2 net1 7.347e-17
Cw10 A2 net14 4.12e-18
Cw11 B1 VDD 7.683e-17
Cw12 B1 VSS 9.923e-17
Cw13 B1 Y 1.4887e-16
Cw14 B1 net1 3.43e-17
Cw15 VDD VSS 1.5947e-16
Cw16 VDD Y 2.5563e-16
Cw17 VDD net1 1.054e-17
Cw18 VDD net14 1.765e-17
Cw19 VSS Y 1.332e-16
Cw20 VSS net1 2.3844e-16
Cw21 Y net1 9.468e-17
Cw22 Y net14 1.075e-17
Cw23 net1 net14 2.02e-18
.ends sg13g2_o21ai_1

* sg13g2_a221oi_1, extracted by Magic
.subckt sg13g2_a221oi_1 Y A1 A2 B1 B2 C1 VDD VSS
X0 net2 A1 Y VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 VSS A2 net2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 net3 C1 Y VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 net1 B2 net3 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X4 net3 B1 net1 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 net1 A1 VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X6 VDD A2 net1 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X7 VSS C1 Y VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X8 net4 B2 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X9 Y B1 net4 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
Cw0 A1 A2 8.657e-17
Cw1 A1 B1 8.268e-17
Cw2 A1 VDD 7.221e-17
Cw3 A1 VSS 7.301e-17
Cw4 A1 Y 1.0553e-16
Cw5 A1 net1 1.014e-17
Cw6 A2 VDD 6.6e-17
Cw7 A2 VSS 8.233e-17
Cw8 A2 Y 2.5898e-16
Cw9 A2 net1 5.32e-18
Cw10 A2 net2 1.36e-18
Cw11 B1 B2 1.1204e-16
Cw12 B1 VDD 6.239e-17
Cw13 B1 VSS 6.872e-17
Cw14 B1 Y 1.1489e-16
Cw15 B1 net1 6.21e-18
Cw16 B1 net3 7.21e-18
Cw17 B2 C1 9.617e-17
Cw18 B2 VDD 5.138e-17
Cw19 B2 VSS 5.995e-17
Cw20 B2 Y 2.0204e-16
Cw21 B2 net1 2.24e-18
Cw22 B2 net3 1.026e-17
Cw23 C1 VDD 6.546e-17
Cw24 C1 VSS 1.0333e-16
Cw25 C1 Y 1.5487e-16
Cw26 C1 net3 3.7e-18
Cw27 VDD VSS 1.9988e-16
Cw28 VDD Y 1.487e-16
Cw29 VDD net1 2.5167e-16
Cw30 VDD net3 1.5372e-16
Cw31 VSS Y 5.6284e-16
Cw32 VSS net2 1.45e-18
Cw33 VSS net4 1.45e-18
Cw34 Y net1 4.1675e-16
Cw35 Y net2 1.669e-17
Cw36 Y net3 1.6061e-16
Cw37 Y net4 1.657e-17
Cw38 net1 net3 2.0304e-16
.ends sg13g2_a221oi_1

* sg13g2_xnor2_1, extracted by Magic
.subckt sg13g2_xnor2_1 Y A B VDD VSS
X0 net1 A VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.4536p ps=2.76u w=0.84u l=0.13u pre_layout=0
X1 VSS A net3 VSS sg13_lv_nmos ad=0.1898p pd=1.36u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 VDD B net1 VDD sg13_lv_pmos ad=0.2891p pd=1.695u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X3 net4 A VDD VDD sg13_lv_pmos ad=0.1428p pd=1.375u as=0.2891p ps=1.695u w=1.12u l=0.13u pre_layout=0
X4 net2 A VSS VSS sg13_lv_nmos ad=78.39999f pd=0.885u as=0.2272p ps=1.99u w=0.64u l=0.13u pre_layout=0
X5 net3 B VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1898p ps=1.36u w=0.74u l=0.13u pre_layout=0
X6 Y net1 net3 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X7 VDD net1 Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2408p ps=1.55u w=1.12u l=0.13u pre_layout=0
X8 Y B net4 VDD sg13_lv_pmos ad=0.2408p pd=1.55u as=0.1428p ps=1.375u w=1.12u l=0.13u pre_layout=0
X9 net1 B net2 VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=78.39999f ps=0.885u w=0.64u l=0.13u pre_layout=0
Cw0 A B 3.3597e-16
Cw1 A VDD 1.336e-16
Cw2 A VSS 3.1515e-16
Cw3 A Y 3.83e-18
Cw4 A net1 1.113e-16
Cw5 A net3 8.94e-18
Cw6 B VDD 2.0802e-16
Cw7 B VSS 1.28e-16
Cw8 B Y 5.406e-17
Cw9 B net1 3.1161e-16
Cw10 B net3 6.21e-18
Cw11 B net4 8.78e-18
Cw12 VDD VSS 2.2015e-16
Cw13 VDD Y 2.6194e-16
Cw14 VDD net1 2.1893e-16
Cw15 VDD net4 8.87e-18
Cw16 VSS Y 1.0604e-16
Cw17 VSS net1 3.013e-16
Cw18 VSS net2 1.14e-18
Cw19 VSS net3 1.3901e-16
Cw20 Y net1 1.8925e-16
Cw21 Y net3 3.58e-17
Cw22 Y net4 6.56e-18
Cw23 net1 net2 9.64e-18
Cw24 net1 net3 3.3493e-16
Cw25 net1 net4 1.05e-18
.ends sg13g2_xnor2_1

* sg13g2_or2_2, extracted by Magic
.subckt sg13g2_or2_2 X A B VDD VSS
X0 VSS net2 X VSS sg13_lv_nmos ad=0.2812p pd=2.24u as=0.1665p ps=1.19u w=0.74u l=0.13u pre_layout=0
X1 X net2 VDD VDD sg13_lv_pmos ad=0.252p pd=1.57u as=0.2226p ps=1.535u w=1.12u l=0.13u pre_layout=0
X2 net2 B VSS VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X3 VSS A net2 VSS sg13_lv_nmos ad=0.14642p pd=1.155u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X4 net3 B net2 VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X5 VDD net2 X VDD sg13_lv_pmos ad=0.4256p pd=3u as=0.252p ps=1.57u w=1.12u l=0.13u pre_layout=0
X6 VDD A net3 VDD sg13_lv_pmos ad=0.2226p pd=1.535u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X7 X net2 VSS VSS sg13_lv_nmos ad=0.1665p pd=1.19u as=0.14642p ps=1.155u w=0.74u l=0.13u pre_layout=0
Cw0 A B 1.3165e-16
Cw1 A VDD 8.123e-17
Cw2 A VSS 8.652e-17
Cw3 A X 1.607e-17
Cw4 A net2 1.8756e-16
Cw5 B VDD 2.2644e-16
Cw6 B VSS 1.2146e-16
Cw7 B X 8.94e-18
Cw8 B net2 1.3654e-16
Cw9 B net3 1.361e-17
Cw10 VDD VSS 1.6548e-16
Cw11 VDD X 2.8476e-16
Cw12 VDD net2 2.455e-16
Cw13 VDD net3 9.51e-18
Cw14 VSS X 1.8064e-16
Cw15 VSS net2 5.8083e-16
Cw16 X net2 1.8199e-16
Cw17 net2 net3 6.32e-18
.ends sg13g2_or2_2

* sg13g2_and2_1, extracted by Magic
.subckt sg13g2_and2_1 X A B VDD VSS
X0 X net4 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.1918p ps=1.5u w=1.12u l=0.13u pre_layout=0
X1 X net4 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1331p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 net4 A VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X3 VDD B net4 VDD sg13_lv_pmos ad=0.1918p pd=1.5u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X4 net2 A net4 VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X5 VSS B net2 VSS sg13_lv_nmos ad=0.1331p pd=1.12u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
Cw0 A B 5.836e-17
Cw1 A VDD 7.535e-17
Cw2 A VSS 3.5831e-16
Cw3 A net2 3.53e-18
Cw4 A net4 1.0387e-16
Cw5 B VDD 6.801e-17
Cw6 B VSS 7.206e-17
Cw7 B X 7.9e-18
Cw8 B net2 5.45e-18
Cw9 B net4 2.4247e-16
Cw10 VDD VSS 1.4267e-16
Cw11 VDD X 1.6207e-16
Cw12 VDD net4 3.8085e-16
Cw13 VSS X 2.0509e-16
Cw14 VSS net2 6.43e-18
Cw15 VSS net4 1.6328e-16
Cw16 X net2 1.53e-18
Cw17 X net4 1.0327e-16
Cw18 net2 net4 3.8e-18
.ends sg13g2_and2_1

* sg13g2_or2_1, extracted by Magic
.subckt sg13g2_or2_1 X A B VDD VSS
X0 net3 B net2 VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X1 VDD A net3 VDD sg13_lv_pmos ad=0.2226p pd=1.535u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X2 X net2 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1469p ps=1.155u w=0.74u l=0.13u pre_layout=0
X3 VSS A net2 VSS sg13_lv_nmos ad=0.1469p pd=1.155u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X4 net2 B VSS VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X5 X net2 VDD VDD sg13_lv_pmos ad=0.3976p pd=2.95u as=0.2226p ps=1.535u w=1.12u l=0.13u pre_layout=0
Cw0 A B 1.2616e-16
Cw1 A VDD 8.377e-17
Cw2 A VSS 8.486e-17
Cw3 A X 1.541e-17
Cw4 A net2 1.4464e-16
Cw5 B VDD 1.6003e-16
Cw6 B VSS 1.2047e-16
Cw7 B X 8.25e-18
Cw8 B net2 1.1704e-16
Cw9 B net3 1.062e-17
Cw10 VDD VSS 1.1383e-16
Cw11 VDD X 2.1736e-16
Cw12 VDD net2 1.7892e-16
Cw13 VDD net3 1.276e-17
Cw14 VSS X 1.9107e-16
Cw15 VSS net2 4.918e-16
Cw16 X net2 1.4445e-16
Cw17 net2 net3 7.3e-18
.ends sg13g2_or2_1

* sg13g2_a21o_1, extracted by Magic
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
X0 VSS net1 X VSS sg13_lv_nmos ad=0.15745p pd=1.175u as=0.2351p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 VDD A1 net3 VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.2125p ps=1.425u w=1u l=0.13u pre_layout=0
X2 VSS A2 net2 VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=81.6f ps=0.895u w=0.64u l=0.13u pre_layout=0
X3 net3 A2 VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X4 net1 B1 VSS VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.15745p ps=1.175u w=0.64u l=0.13u pre_layout=0
X5 net2 A1 net1 VSS sg13_lv_nmos ad=81.6f pd=0.895u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X6 net3 B1 net1 VDD sg13_lv_pmos ad=0.2125p pd=1.425u as=0.35p ps=2.7u w=1u l=0.13u pre_layout=0
X7 VDD net1 X VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A1 A2 5.923e-17
Cw1 A1 B1 1.3988e-16
Cw2 A1 VDD 6.624e-17
Cw3 A1 VSS 1.001e-16
Cw4 A1 net1 4.76e-18
Cw5 A1 net3 6.636e-17
Cw6 A2 VDD 5.852e-17
Cw7 A2 VSS 4.334e-16
Cw8 A2 net1 1.48e-18
Cw9 A2 net3 1.543e-17
Cw10 B1 VDD 7.268e-17
Cw11 B1 VSS 5.952e-17
Cw12 B1 net1 2.0007e-16
Cw13 B1 net3 4.481e-17
Cw14 VDD VSS 1.5504e-16
Cw15 VDD X 2.0523e-16
Cw16 VDD net1 3.2255e-16
Cw17 VDD net3 2.9318e-16
Cw18 VSS X 1.7763e-16
Cw19 VSS net1 3.7044e-16
Cw20 VSS net2 1.069e-17
Cw21 VSS net3 5.587e-17
Cw22 X net1 1.7404e-16
Cw23 net1 net3 1.3617e-16
.ends sg13g2_a21o_1

* padl_fa_1
.subckt padl_fa_1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
XMN1 pass_p A B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
XMP1 pass_p A_N B VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
XMN2 pass_p A_N B_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
XMP2 pass_p A B_N VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
XMN3 pass_pn A B_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
XMP3 pass_pn A_N B_N VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
XMN4 pass_pn A_N B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
XMP4 pass_pn A B VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
XMN5 prop pass_p VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMP5 prop pass_p VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMN6 prop_n pass_pn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMP6 prop_n pass_pn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMN7 pass_co prop CI_N VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
XMP7 pass_co prop_n CI_N VDD sg13_lv_pmos m=1 w=1.50u l=0.13u ng=1
XMN8 pass_co prop_n A_N VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP8 pass_co prop A_N VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMN9 pass_con prop CI VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
XMP9 pass_con prop_n CI VDD sg13_lv_pmos m=1 w=1.50u l=0.13u ng=1
XMN10 pass_con prop_n A VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP10 pass_con prop A VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMN11 CO pass_co VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
XMP11 CO pass_co VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
XMN12 CO_N pass_con VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
XMP12 CO_N pass_con VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
XMN13 pass_s CI prop VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP13 pass_s CI_N prop VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMN14 pass_s CI_N prop_n VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP14 pass_s CI prop_n VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMN15 pass_sn CI prop_n VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP15 pass_sn CI_N prop_n VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMN16 pass_sn CI_N prop VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP16 pass_sn CI prop VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMN17 S pass_s VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMP17 S pass_s VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
XMN18 S_N pass_sn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMP18 S_N pass_sn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ends padl_fa_1
