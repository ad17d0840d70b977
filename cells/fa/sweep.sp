* padl_fa_1 carry stage sweep
* Run beside the kit's .spiceinit with PDK=ihp-sg13g2: ngspice -b sweep.sp
* Ten schematic full adders ripple a carry, each CO pair on the next CI pair
* with 3 fF of wire on each carry rail, A = 1 and B = 0 on ideal sources so
* that every bit propagates. Prints the delay a bit over bits 3 to 7 for a
* rising and a falling carry, for each carry pass width and carry inverter
* width (k times sg13g2_inv_1), then with sum-select and generate devices of
* 0.15 um at the chosen point.

.lib cornerMOSlv.lib mos_tt
.temp 25
.param wcn=1.00u wcp=1.50u wgn=0.30u wgp=0.30u win=1.48u wip=2.24u wsn=0.30u wsp=0.30u
.param wire=3f tr=50p

.subckt fa A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
* propagate, P = A ^ B
XN1 pass_p A B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP1 pass_p A_N B VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XN2 pass_p A_N B_N VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP2 pass_p A B_N VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XN3 pass_pn A B_N VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP3 pass_pn A_N B_N VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XN4 pass_pn A_N B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP4 pass_pn A B VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XN5 prop pass_p VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5 prop pass_p VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN6 prop_n pass_pn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP6 prop_n pass_pn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* carry, CO = P ? CI : A
XN7 pass_co prop CI_N VSS sg13_lv_nmos w={wcn} l=0.13u ng=1
XP7 pass_co prop_n CI_N VDD sg13_lv_pmos w={wcp} l=0.13u ng=1
XN8 pass_co prop_n A_N VSS sg13_lv_nmos w={wgn} l=0.13u ng=1
XP8 pass_co prop A_N VDD sg13_lv_pmos w={wgp} l=0.13u ng=1
XN9 pass_con prop CI VSS sg13_lv_nmos w={wcn} l=0.13u ng=1
XP9 pass_con prop_n CI VDD sg13_lv_pmos w={wcp} l=0.13u ng=1
XN10 pass_con prop_n A VSS sg13_lv_nmos w={wgn} l=0.13u ng=1
XP10 pass_con prop A VDD sg13_lv_pmos w={wgp} l=0.13u ng=1
XN11 CO pass_co VSS VSS sg13_lv_nmos w={win} l=0.13u ng=1
XP11 CO pass_co VDD VDD sg13_lv_pmos w={wip} l=0.13u ng=1
XN12 CO_N pass_con VSS VSS sg13_lv_nmos w={win} l=0.13u ng=1
XP12 CO_N pass_con VDD VDD sg13_lv_pmos w={wip} l=0.13u ng=1
* sum, S = CI ? P_N : P
XN13 pass_s CI prop VSS sg13_lv_nmos w={wsn} l=0.13u ng=1
XP13 pass_s CI_N prop VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
XN14 pass_s CI_N prop_n VSS sg13_lv_nmos w={wsn} l=0.13u ng=1
XP14 pass_s CI prop_n VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
XN15 pass_sn CI prop_n VSS sg13_lv_nmos w={wsn} l=0.13u ng=1
XP15 pass_sn CI_N prop_n VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
XN16 pass_sn CI_N prop VSS sg13_lv_nmos w={wsn} l=0.13u ng=1
XP16 pass_sn CI prop VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
XN17 S pass_s VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP17 S pass_s VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN18 S_N pass_sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP18 S_N pass_sn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

* carry-in pair, 20% to 80% slew of tr, rising then falling
VDD vdd 0 1.2
VH ah 0 1.2
VL bl 0 0
VC c0 0 PWL(0 0 200p 0 {200p+tr/0.6} 1.2 2.2n 1.2 {2.2n+tr/0.6} 0)
VCN c0n 0 PWL(0 1.2 200p 1.2 {200p+tr/0.6} 0 2.2n 0 {2.2n+tr/0.6} 1.2)

X1 ah bl bl ah c0 c0n s1 s1n c1 c1n vdd 0 fa
X2 ah bl bl ah c1 c1n s2 s2n c2 c2n vdd 0 fa
X3 ah bl bl ah c2 c2n s3 s3n c3 c3n vdd 0 fa
X4 ah bl bl ah c3 c3n s4 s4n c4 c4n vdd 0 fa
X5 ah bl bl ah c4 c4n s5 s5n c5 c5n vdd 0 fa
X6 ah bl bl ah c5 c5n s6 s6n c6 c6n vdd 0 fa
X7 ah bl bl ah c6 c6n s7 s7n c7 c7n vdd 0 fa
X8 ah bl bl ah c7 c7n s8 s8n c8 c8n vdd 0 fa
X9 ah bl bl ah c8 c8n s9 s9n c9 c9n vdd 0 fa
X10 ah bl bl ah c9 c9n s10 s10n c10 c10n vdd 0 fa
C1 c1 0 {wire}
C1N c1n 0 {wire}
C2 c2 0 {wire}
C2N c2n 0 {wire}
C3 c3 0 {wire}
C3N c3n 0 {wire}
C4 c4 0 {wire}
C4N c4n 0 {wire}
C5 c5 0 {wire}
C5N c5n 0 {wire}
C6 c6 0 {wire}
C6N c6n 0 {wire}
C7 c7 0 {wire}
C7N c7n 0 {wire}
C8 c8 0 {wire}
C8N c8n 0 {wire}
C9 c9 0 {wire}
C9N c9n 0 {wire}
C10 c10 0 {wire}
C10N c10n 0 {wire}

.control
set num_threads=1
foreach k 1 2 2.6
  foreach cn 0.60 1.00 1.20
    alterparam wcn = {$cn}u
    alterparam wcp = {1.5u*$cn}
    alterparam win = {0.74u*$k}
    alterparam wip = {1.12u*$k}
    reset
    tran 1p 4.2n 0 5p
    meas tran r3 when v(c3)=0.6 rise=1
    meas tran r7 when v(c7)=0.6 rise=1
    meas tran f3 when v(c3)=0.6 fall=1
    meas tran f7 when v(c7)=0.6 fall=1
    let rise = (r7 - r3) / 4 * 1e12
    let fall = (f7 - f3) / 4 * 1e12
    echo "carry pass $cn/1.5x inverter x$k bit rise=$&rise fall=$&fall"
  end
end
alterparam wcn = 1.00u
alterparam wcp = 1.50u
alterparam win = 1.48u
alterparam wip = 2.24u
alterparam wsn = 0.15u
alterparam wsp = 0.15u
alterparam wgn = 0.15u
alterparam wgp = 0.15u
reset
tran 1p 4.2n 0 5p
meas tran r3 when v(c3)=0.6 rise=1
meas tran r7 when v(c7)=0.6 rise=1
meas tran f3 when v(c3)=0.6 fall=1
meas tran f7 when v(c7)=0.6 fall=1
let rise = (r7 - r3) / 4 * 1e12
let fall = (f7 - f3) / 4 * 1e12
echo "sum select and generate 0.15 um bit rise=$&rise fall=$&fall"
.endc
.end
