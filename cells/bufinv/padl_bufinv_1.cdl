* padl_bufinv_1 rail splitter
*
* X = A through two inverters (MN1/MP1, MN2/MP2). X_N = !A through an
* always-on transmission gate (MN3/MP3) and an inverter (MN4/MP4), so that
* both outputs are two stages from A and switch together.
*
* Widths. The output inverters are the size of sg13g2_inv_1 (0.74/1.12 um),
* so X and X_N have equal drive. The first inverter is that of sg13g2_buf_1
* (0.55/0.84 um). The transmission gate was swept on this schematic at the
* typical corner (cells/bufinv/match.sp, 50 ps input slew, 5 fF on each
* output). MP3 sets the X_N fall as A rises and MN3 the X_N rise as A falls.
* At 0.30/0.50 um the crossing times of X and X_N differ by under 3 ps
* there. At long input slews X_N lags X, because MN4/MP4 see the ramp of A
* through the gate while MN2/MP2 see the edge restored by MN1/MP1. At heavy
* loads the rails also part, because X rises through MP2 while X_N falls
* through MN4 and the pMOS is the weaker. The Liberty limits the slew at A and
* the load on X and X_N to keep the rails within the rail-skew limit
* (cells/bufinv/skew.md). Narrowing MN2/MN4 to 0.66 um balanced the slow
* corner and allowed 0.127 pF instead of 0.047 pF, but made the worst delay
* up to 7% slower, so the sizes were kept. A pMOS wide enough to balance both
* corners (1.32 um) does not fit one finger under the row's pSD (pSD.i). On
* this schematic at 10 fF, an X inverter of 1.48/1.96 um narrowed the skew at
* slow input edges, but it gives X 1.8 times the drive of X_N and needs a
* pMOS of two fingers, so it was not taken either.
*
.SUBCKT padl_bufinv_1 A X X_N VDD VSS
*.PININFO A:I X:O X_N:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN3 A VDD n2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP3 A VSS n2 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN4 X_N n2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 X_N n2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
