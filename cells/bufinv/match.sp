* bufinv transmission gate and first inverter sweep
* Run beside the kit's .spiceinit with PDK=ihp-sg13g2: ngspice -b match.sp
* For padl_bufinv_1, prints the 50% delays from A of X (xr, xf) and of X_N (xnf, xnr)
* for each transmission gate size, at 50 ps and 5 fF. For padl_bufinv_4, prints the rail
* skew (X crossing less X_N crossing, in ps) as A rises (rise) and falls (fall) for each
* first inverter and transmission gate size, at two input slews and four loads. The
* schematics are those of padl_bufinv_1.cdl and padl_bufinv_4.cdl. For the slow corner,
* change the section to mos_ss, the temperature to 125 and supply to 1.08.

.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2
.param wntg=0.30u wptg=0.50u cl=5f tr=50p
.param wninv=1.10u wpinv=1.68u wntg4=0.84u wptg4=1.00u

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

.subckt bufinv4 A X X_N VDD VSS
XN1 n1 A VSS VSS sg13_lv_nmos w={wninv} l=0.13u ng=2
XP1 n1 A VDD VDD sg13_lv_pmos w={wpinv} l=0.13u ng=2
XN2 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XP2 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
XN3 A VDD n2 VSS sg13_lv_nmos w={wntg4} l=0.13u ng=1
XP3 A VSS n2 VDD sg13_lv_pmos w={wptg4} l=0.13u ng=1
XN4 X_N n2 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XP4 X_N n2 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends

* 20% to 80% input slew of tr
VDD vdd 0 {supply}
VIN a 0 PWL(0 0 100p 0 {100p+tr/0.6} {supply} 1.5n {supply} {1.5n+tr/0.6} 0)
X1 a x xn vdd 0 bufinv
CX x 0 {cl}
CXN xn 0 {cl}

* padl_bufinv_4 copies at 5, 20, 100 and 200 fF
X4_1 a x4_1 xn4_1 vdd 0 bufinv4
X4_2 a x4_2 xn4_2 vdd 0 bufinv4
X4_3 a x4_3 xn4_3 vdd 0 bufinv4
X4_4 a x4_4 xn4_4 vdd 0 bufinv4
C4_1 x4_1 0 5f
C4_1n xn4_1 0 5f
C4_2 x4_2 0 20f
C4_2n xn4_2 0 20f
C4_3 x4_3 0 100f
C4_3n xn4_3 0 100f
C4_4 x4_4 0 200f
C4_4n xn4_4 0 200f

.control
set num_threads=1

* padl_bufinv_1: transmission gate at 50 ps
foreach wn 0.20 0.25 0.30 0.35
  foreach wp 0.35 0.42 0.50 0.60
    alterparam wntg = {$wn}u
    alterparam wptg = {$wp}u
    reset
    tran 1p 3n
    let half = v(vdd)[0]/2
    meas tran xr trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
    meas tran xnf trig v(a) val=$&half rise=1 targ v(xn) val=$&half fall=1
    meas tran xf trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
    meas tran xnr trig v(a) val=$&half fall=1 targ v(xn) val=$&half rise=1
    echo "tg $wn/$wp xr=$&xr xnf=$&xnf xf=$&xf xnr=$&xnr"
  end
end

* padl_bufinv_4: first inverter (two fingers) and transmission gate at two slews
foreach inv 1.10/1.68 1.48/2.24
  if $inv = 1.10/1.68
    alterparam wninv = 1.10u
    alterparam wpinv = 1.68u
  else
    alterparam wninv = 1.48u
    alterparam wpinv = 2.24u
  end
  foreach wn 0.60 0.72 0.84
    foreach wp 0.84 1.00 1.12
      alterparam wntg4 = {$wn}u
      alterparam wptg4 = {$wp}u
      foreach slew 50 330
        alterparam tr = {$slew}p
        reset
        tran 1p 3n
        let half = v(vdd)[0]/2
        foreach k 1 2 3 4
          meas tran xr trig v(a) val=$&half rise=1 targ v(x4_{$k}) val=$&half rise=1
          meas tran xnf trig v(a) val=$&half rise=1 targ v(xn4_{$k}) val=$&half fall=1
          meas tran xf trig v(a) val=$&half fall=1 targ v(x4_{$k}) val=$&half fall=1
          meas tran xnr trig v(a) val=$&half fall=1 targ v(xn4_{$k}) val=$&half rise=1
          let rise{$k} = (xr - xnf) * 1e12
          let fall{$k} = (xf - xnr) * 1e12
        end
        echo "inv1 $inv tg $wn/$wp slew $slew ps: rise $&rise1 $&rise2 $&rise3 $&rise4 fall $&fall1 $&fall2 $&fall3 $&fall4"
      end
    end
  end
end
.endc
.end
