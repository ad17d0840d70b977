* padl_xor2_1 DPL XOR2/XNOR2
*
* X = A ^ B and X_N = !(A ^ B), from both rails of A and B. Each output is
* restored by an inverter, so its pass node carries the complement:
* pass_x = A ? B : B_N drives X and pass_xn = A ? B_N : B drives X_N. The A
* pair selects and the B pair is passed. Every pull-up and pull-down of a pass
* node runs through one nMOS and one pMOS, because the nMOS gated by one A rail
* and the pMOS gated by the other pass the same B rail. The B rails therefore
* carry the charge of the pass nodes, and a B pair on a real driver droops
* while the A pair switches (benches/shared_rail.sp).
*
* Widths. The restoring inverters are the size of sg13g2_inv_1 (0.74/1.12
* um). The pass widths started from the paper's ratio, nMOS one third and
* pMOS two thirds of a CPL pass nMOS, and were swept on this schematic at the
* typical corner (cells/xor2/sweep.sp: 50 ps select slew, 10 fF on each
* output, B pair on a padl_bufinv_1 and on ideal sources). Widening the pMOS
* from 0.5 to 0.9 um shortened the slower A-to-X edge from 101 to 89 ps on
* ideal sources and from 119 to 109 ps on the splitter, and past 0.9 um the
* rising edge slowed again. The nMOS was kept at 0.5 um, because 0.6 um and
* more gained 2 ps and loaded the A pair more. On the splitter the A-to-X
* delay was 1.16 to 1.30 times that on ideal sources for every width tried,
* and the ratio grew with the pMOS width. At the grid slew of 96.6 ps it came
* within 1.10 only with splitter outputs of 2.5 times sg13g2_inv_1 or more
* (1.09 at 0.5/0.9 um), so no pass width alone meets the data-pin fan-out
* limit on padl_bufinv_1.
*
.SUBCKT padl_xor2_1 A A_N B B_N X X_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O X_N:O VDD:B VSS:B
MN1 pass_x A B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 pass_x A_N B VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN2 pass_x A_N B_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 pass_x A B_N VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN3 pass_xn A B_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP3 pass_xn A_N B_N VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN4 pass_xn A_N B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP4 pass_xn A B VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN5 X pass_x VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5 X pass_x VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN6 X_N pass_xn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP6 X_N pass_xn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
