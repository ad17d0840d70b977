* padl_fa_1 DPL full adder
*
* S = A ^ B ^ CI and CO = maj(A, B, CI), both rails of every input and
* output. Three stages of pass networks, each node restored by an inverter,
* so each pass node carries the complement of the output it drives:
*
* Propagate. prop = A ^ B as in padl_xor2_1: pass_p = A ? B : B_N drives
* prop and pass_pn = A ? B_N : B drives prop_n. The A pair selects and the
* B pair is passed.
*
* Carry. CO = prop ? CI : A: pass_co = prop ? CI_N : A_N drives CO and
* pass_con = prop ? CI : A drives CO_N. Each branch is a transmission gate,
* the nMOS gated by one prop rail and the pMOS by the other. The carry path
* from CI to CO is one transmission gate and one inverter.
*
* Sum. S = CI ? prop_n : prop, an inversion select: pass_s = CI ? prop :
* prop_n drives S and pass_sn = CI ? prop_n : prop drives S_N. The carry
* pair drives only the gates of the four small sum-select gates on each
* rail, and the local prop rails are passed.
*
* Widths. The propagate stage and the sum inverters are those of padl_xor2_1
* (0.50/0.90 um pass devices, inverters of sg13g2_inv_1). The carry stage
* was sized for a ripple in which each CO pair drives the next CI pair and
* its sum-select gates with 3 fF of wire on each rail (cells/fa/sweep.sp,
* schematic, typical corner, delay a bit over bits 3 to 7). With carry
* inverters of one sg13g2_inv_1 the bit took 88 to 93 ps at every carry pass
* width tried (0.60/0.90 to 1.20/1.80 um). Two sg13g2_inv_1 (1.48/2.24 um)
* with carry pass devices of 1.00/1.50 um brought it to 74.7 ps. Wider
* devices gained 1 to 3 ps (71.6 ps at 1.20/1.80 um and 2.6 sg13g2_inv_1),
* because a larger inverter loads the previous carry as much more as it
* drives harder. The sum-select devices are 0.30 um, the narrowest that
* takes a diffusion contact, and at 0.15 um they would gain 3.5 ps a bit.
* The generate branch (A pair) is two fingers of 0.30 um, because in the
* layout each carry multiplexer is a DPL network whose generate devices sit
* under the same gates as the carry devices of the other row. The deck
* does not sweep this width.
*
* Fingers. The layout keeps every island between raised row edges, so that
* the gate bars of the propagate and sum networks pass under and over the
* inverters; the inverters are therefore drawn as fingers of 0.37/0.56 um
* (two for sg13g2_inv_1, four for the carry inverters), and the carry pass
* devices as two fingers each.
*
.SUBCKT padl_fa_1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VDD:B VSS:B
* propagate
MN1 pass_p A B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 pass_p A_N B VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN2 pass_p A_N B_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 pass_p A B_N VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN3 pass_pn A B_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP3 pass_pn A_N B_N VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN4 pass_pn A_N B VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP4 pass_pn A B VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MN5 prop pass_p VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=2
MP5 prop pass_p VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=2
MN6 prop_n pass_pn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=2
MP6 prop_n pass_pn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=2
* carry
MN7 pass_co prop CI_N VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=2
MP7 pass_co prop_n CI_N VDD sg13_lv_pmos m=1 w=1.50u l=0.13u ng=2
MN8 pass_co prop_n A_N VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=2
MP8 pass_co prop A_N VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=2
MN9 pass_con prop CI VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=2
MP9 pass_con prop_n CI VDD sg13_lv_pmos m=1 w=1.50u l=0.13u ng=2
MN10 pass_con prop_n A VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=2
MP10 pass_con prop A VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=2
MN11 CO pass_co VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=4
MP11 CO pass_co VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=4
MN12 CO_N pass_con VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=4
MP12 CO_N pass_con VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=4
* sum
MN13 pass_s CI prop VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP13 pass_s CI_N prop VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN14 pass_s CI_N prop_n VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP14 pass_s CI prop_n VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN15 pass_sn CI prop_n VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP15 pass_sn CI_N prop_n VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN16 pass_sn CI_N prop VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP16 pass_sn CI prop VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN17 S pass_s VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=2
MP17 S pass_s VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=2
MN18 S_N pass_sn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=2
MP18 S_N pass_sn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=2
.ENDS
