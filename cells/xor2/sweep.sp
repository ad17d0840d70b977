* padl_xor2_1 pass width sweep
* Run beside the kit's .spiceinit with PDK=ihp-sg13g2: ngspice -b sweep.sp
* For each pass width pair, prints the 50% delays from the A pair to X and
* X_N with the B pair on a padl_bufinv_1 (real) and on ideal sources (ideal),
* their worst ratio, and the B to X delays on ideal sources, on the schematics
* of padl_xor2_1.cdl and padl_bufinv_1.cdl. A second sweep scales the output
* inverters of the splitter by kd at the grid slew of 96.6 ps.

.lib cornerMOSlv.lib mos_tt
.temp 25
.param wnp=0.50u wpp=0.90u cl=10f tr=50p kd=1

.subckt xor2 A A_N B B_N X X_N VDD VSS
XN1 pass_x A B VSS sg13_lv_nmos w={wnp} l=0.13u ng=1
XP1 pass_x A_N B VDD sg13_lv_pmos w={wpp} l=0.13u ng=1
XN2 pass_x A_N B_N VSS sg13_lv_nmos w={wnp} l=0.13u ng=1
XP2 pass_x A B_N VDD sg13_lv_pmos w={wpp} l=0.13u ng=1
XN3 pass_xn A B_N VSS sg13_lv_nmos w={wnp} l=0.13u ng=1
XP3 pass_xn A_N B_N VDD sg13_lv_pmos w={wpp} l=0.13u ng=1
XN4 pass_xn A_N B VSS sg13_lv_nmos w={wnp} l=0.13u ng=1
XP4 pass_xn A B VDD sg13_lv_pmos w={wpp} l=0.13u ng=1
XN5 X pass_x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5 X pass_x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN6 X_N pass_xn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP6 X_N pass_xn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

.subckt bufinv A X X_N VDD VSS
XN1 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP1 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN2 X n1 VSS VSS sg13_lv_nmos w={0.74u*kd} l=0.13u ng=1
XP2 X n1 VDD VDD sg13_lv_pmos w={1.12u*kd} l=0.13u ng=1
XN3 A VDD n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP3 A VSS n2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN4 X_N n2 VSS VSS sg13_lv_nmos w={0.74u*kd} l=0.13u ng=1
XP4 X_N n2 VDD VDD sg13_lv_pmos w={1.12u*kd} l=0.13u ng=1
.ends

* select pair ramps, 20% to 80% slew of tr
VDD vdd 0 1.2
VA sa 0 PWL(0 0 200p 0 {200p+tr/0.6} 1.2 1.2n 1.2 {1.2n+tr/0.6} 0)
VAN san 0 PWL(0 1.2 200p 1.2 {200p+tr/0.6} 0 1.2n 0 {1.2n+tr/0.6} 1.2)

* real: B held low through a splitter
VD din 0 0
XD din db dbn vdd 0 bufinv
X1 sa san db dbn xr xrn vdd 0 xor2
C1 xr 0 {cl}
C1N xrn 0 {cl}

* ideal: B held low by sources
VB ib 0 0
VBN ibn 0 1.2
X2 sa san ib ibn xi xin vdd 0 xor2
C2 xi 0 {cl}
C2N xin 0 {cl}

* data: A held high, B pair ramps on sources
VH ah 0 1.2
VL al 0 0
X3 ah al sa san xd xdn vdd 0 xor2
C3 xd 0 {cl}
C3N xdn 0 {cl}

.control
set num_threads=1
foreach wn 0.30 0.40 0.50 0.60 0.80
  foreach wp 0.40 0.50 0.70 0.90 1.10
    alterparam wnp = {$wn}u
    alterparam wpp = {$wp}u
    reset
    tran 1p 2.4n
    meas tran rr trig v(sa) val=0.6 rise=1 targ v(xr) val=0.6 rise=1
    meas tran rf trig v(sa) val=0.6 fall=1 targ v(xr) val=0.6 fall=1
    meas tran ir trig v(sa) val=0.6 rise=1 targ v(xi) val=0.6 rise=1
    meas tran if trig v(sa) val=0.6 fall=1 targ v(xi) val=0.6 fall=1
    meas tran rnf trig v(sa) val=0.6 rise=1 targ v(xrn) val=0.6 fall=1
    meas tran inf trig v(sa) val=0.6 rise=1 targ v(xin) val=0.6 fall=1
    meas tran dr trig v(sa) val=0.6 rise=1 targ v(xd) val=0.6 fall=1
    meas tran df trig v(sa) val=0.6 fall=1 targ v(xd) val=0.6 rise=1
    let ratio = max(max(rr/ir, rf/if), rnf/inf)
    echo "pass $wn/$wp real=$&rr/$&rf ideal=$&ir/$&if ratio=$&ratio data=$&dr/$&df"
  end
end
alterparam tr = 96.6p
alterparam wnp = 0.50u
foreach k 1 1.5 2 2.5 3
  foreach wp 0.50 0.70 0.90
    alterparam kd = $k
    alterparam wpp = {$wp}u
    reset
    tran 1p 2.4n
    meas tran rr trig v(sa) val=0.6 rise=1 targ v(xr) val=0.6 rise=1
    meas tran rf trig v(sa) val=0.6 fall=1 targ v(xr) val=0.6 fall=1
    meas tran ir trig v(sa) val=0.6 rise=1 targ v(xi) val=0.6 rise=1
    meas tran if trig v(sa) val=0.6 fall=1 targ v(xi) val=0.6 fall=1
    let ratio = max(rr/ir, rf/if)
    echo "splitter x$k pass 0.50/$wp real=$&rr/$&rf ideal=$&ir/$&if ratio=$&ratio"
  end
end
.endc
.end
