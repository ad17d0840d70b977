* padl_ccs_1 DPL multiplexer of the conditional carry selection
*
* X = S ? A1 : A0 and X_N = !X, from both rails of S, A0 and A1. Each output
* is restored by an inverter, so its pass node carries the complement:
* pass_x = S ? A1_N : A0_N drives X and pass_xn = S ? A1 : A0 drives X_N.
* Each branch is a transmission gate, the nMOS gated by one S rail and the
* pMOS by the other, so every pull-up and pull-down of a pass node runs
* through one nMOS and one pMOS. The path from A0 or A1 to X is one
* transmission gate and one inverter; the path from S to X is the gates of
* the four pass devices on each rail and one inverter.
*
* Use. In the form C_j(k) = P_j ? C_{j-1}(k) : G_j the carry enters on A1;
* in the paper's form S is the previous carry, A0 = X_j Y_j and A1 = X_j +
* Y_j; a group select takes the carry in on S and the two conditional
* carries on A0 and A1. Either data pair may therefore carry a chain, so
* both branches have the same widths.
*
* Widths. Each branch is the carry branch of padl_fa_1 (1.00/1.50 um in two
* fingers), and each restoring inverter is two sg13g2_inv_1 (1.48/2.24 um in
* two fingers), as the carry stage of padl_fa_1 was sized for a chain in
* which each output pair drives the next cell's data pair
* (cells/fa/sweep.sp). The sizing study of the library (plan:bench:sizing)
* has not swept this cell.
*
.SUBCKT padl_ccs_1 S S_N A0 A0_N A1 A1_N X X_N VDD VSS
*.PININFO S:I S_N:I A0:I A0_N:I A1:I A1_N:I X:O X_N:O VDD:B VSS:B
MN1 pass_x S A1_N VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=2
MP1 pass_x S_N A1_N VDD sg13_lv_pmos m=1 w=1.50u l=0.13u ng=2
MN2 pass_x S_N A0_N VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=2
MP2 pass_x S A0_N VDD sg13_lv_pmos m=1 w=1.50u l=0.13u ng=2
MN3 pass_xn S A1 VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=2
MP3 pass_xn S_N A1 VDD sg13_lv_pmos m=1 w=1.50u l=0.13u ng=2
MN4 pass_xn S_N A0 VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=2
MP4 pass_xn S A0 VDD sg13_lv_pmos m=1 w=1.50u l=0.13u ng=2
MN5 X pass_x VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP5 X pass_x VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MN6 X_N pass_xn VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP6 X_N pass_xn VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS
