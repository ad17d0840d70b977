* padl_bufinv_4 rail splitter
*
* X = A through two inverters (MN1/MP1, MN2/MP2). X_N = !A through an
* always-on transmission gate (MN3/MP3) and an inverter (MN4/MP4), so that
* both outputs are two stages from A and switch together, as in
* padl_bufinv_1. The splitter drives the data pairs of DPL cells, whose
* rails droop while the select pair switches, so its outputs are strong.
*
* Widths. The output inverters are four fingers of 0.74/1.12 um, the size of
* sg13g2_inv_4, so X and X_N have equal drive. The first inverter and the
* transmission gate were swept on this schematic at both corners
* (cells/bufinv/match.sp: 50 and 330 ps input slews, 5 to 200 fF on each
* output). A first inverter of two fingers of 0.74/1.12 um made X early by 8
* to 18 ps (typical) and 13 to 29 ps (slow) at 50 ps and 5 fF with every gate
* tried. Two fingers of 0.55/0.84 um, twice the first inverter of
* padl_bufinv_1, kept X and X_N within 14 ps (typical) and 16 ps (slow) from
* 5 to 200 fF at 50 ps. MN3 sets the X_N rise as A falls and MP3 the X_N fall
* as A rises. MN3 is 0.84 um, the widest nMOS that keeps NW.d from the row's
* NWell, because at 200 fF X falls through MN2 well before X_N rises through
* the weaker MP4, and a gate of 0.60 um let X_N lag by 24 ps (typical) and 32
* ps (slow) there against 13 ps. MP3 is 1.00 um, because 1.12 um made X_N
* early by 17 ps on the rising edge at 200 fF against 10 to 12 ps, and 0.84
* um made it late by 8 to 19 ps at 5 and 20 fF. As in padl_bufinv_1, X_N lags
* X at long input slews (31 to 49 ps at 330 ps and 200 fF), and the Liberty
* limits the slew at A and the load on X and X_N to keep the rails within the
* rail-skew limit (cells/bufinv/skew.md).
*
.SUBCKT padl_bufinv_4 A X X_N VDD VSS
*.PININFO A:I X:O X_N:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=1.10u l=0.13u ng=2
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=2
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=4
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=4
MN3 A VDD n2 VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MP3 A VSS n2 VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN4 X_N n2 VSS VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=4
MP4 X_N n2 VDD VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=4
.ENDS
