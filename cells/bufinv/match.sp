* padl_bufinv_1 transmission gate sweep
* Run beside the kit's .spiceinit with PDK=ihp-sg13g2: ngspice -b match.sp
* Prints the 50% delays from A of X (xr, xf) and of X_N (xnf, xnr) for each
* transmission gate size, on the schematic of padl_bufinv_1.cdl.

.lib cornerMOSlv.lib mos_tt
.temp 25
.param wntg=0.30u wptg=0.50u cl=5f tr=50p

.subckt bufinv A X X_N VDD VSS
XN1 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP1 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 A VDD n2 VSS sg13_lv_nmos w={wntg} l=0.13u ng=1
XP3 A VSS n2 VDD sg13_lv_pmos w={wptg} l=0.13u ng=1
XN4 X_N n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP4 X_N n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

* 20% to 80% input slew of tr
VDD vdd 0 1.2
VIN a 0 PWL(0 0 100p 0 {100p+tr/0.6} 1.2 1n 1.2 {1n+tr/0.6} 0)
X1 a x xn vdd 0 bufinv
CX x 0 {cl}
CXN xn 0 {cl}

.control
set num_threads=1
foreach wn 0.20 0.25 0.30 0.35
  foreach wp 0.35 0.42 0.50 0.60
    alterparam wntg = {$wn}u
    alterparam wptg = {$wp}u
    reset
    tran 1p 2n
    meas tran xr trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
    meas tran xnf trig v(a) val=0.6 rise=1 targ v(xn) val=0.6 fall=1
    meas tran xf trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
    meas tran xnr trig v(a) val=0.6 fall=1 targ v(xn) val=0.6 rise=1
    echo "tg $wn/$wp xr=$&xr xnf=$&xnf xf=$&xf xnr=$&xnr"
  end
end
.endc
.end
