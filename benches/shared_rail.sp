PADL shared-rail bench

* select slew, output load and splitter input level
.param slew=96.6p ramp={slew/0.6} load=10f
.param data_level=0

* supply and splitter input
VDD vdd 0 {vdd}
VDATA data 0 {data_level*vdd}

* select pair, A up then down
VSEL sel 0 PWL(0 0 200p 0 {200p+ramp} {vdd} 1.2n {vdd} {1.2n+ramp} 0)
VSELN sel_n 0 PWL(0 {vdd} 200p {vdd} {200p+ramp} 0 1.2n 0 {1.2n+ramp} {vdd})

* 1 copy on one padl_bufinv_1
XS1_1 data r1_1 r1_1n vdd 0 padl_bufinv_1
X1_1_1 sel sel_n r1_1 r1_1n y1_1_1 y1_1_1n vdd 0 padl_xor2_1
C1_1_1 y1_1_1 0 {load}
C1_1_1n y1_1_1n 0 {load}

* 2 copies on one padl_bufinv_1
XS1_2 data r1_2 r1_2n vdd 0 padl_bufinv_1
X1_2_1 sel sel_n r1_2 r1_2n y1_2_1 y1_2_1n vdd 0 padl_xor2_1
X1_2_2 sel sel_n r1_2 r1_2n y1_2_2 y1_2_2n vdd 0 padl_xor2_1
C1_2_1 y1_2_1 0 {load}
C1_2_1n y1_2_1n 0 {load}
C1_2_2 y1_2_2 0 {load}
C1_2_2n y1_2_2n 0 {load}

* 3 copies on one padl_bufinv_1
XS1_3 data r1_3 r1_3n vdd 0 padl_bufinv_1
X1_3_1 sel sel_n r1_3 r1_3n y1_3_1 y1_3_1n vdd 0 padl_xor2_1
X1_3_2 sel sel_n r1_3 r1_3n y1_3_2 y1_3_2n vdd 0 padl_xor2_1
X1_3_3 sel sel_n r1_3 r1_3n y1_3_3 y1_3_3n vdd 0 padl_xor2_1
C1_3_1 y1_3_1 0 {load}
C1_3_1n y1_3_1n 0 {load}
C1_3_2 y1_3_2 0 {load}
C1_3_2n y1_3_2n 0 {load}
C1_3_3 y1_3_3 0 {load}
C1_3_3n y1_3_3n 0 {load}

* 4 copies on one padl_bufinv_1
XS1_4 data r1_4 r1_4n vdd 0 padl_bufinv_1
X1_4_1 sel sel_n r1_4 r1_4n y1_4_1 y1_4_1n vdd 0 padl_xor2_1
X1_4_2 sel sel_n r1_4 r1_4n y1_4_2 y1_4_2n vdd 0 padl_xor2_1
X1_4_3 sel sel_n r1_4 r1_4n y1_4_3 y1_4_3n vdd 0 padl_xor2_1
X1_4_4 sel sel_n r1_4 r1_4n y1_4_4 y1_4_4n vdd 0 padl_xor2_1
C1_4_1 y1_4_1 0 {load}
C1_4_1n y1_4_1n 0 {load}
C1_4_2 y1_4_2 0 {load}
C1_4_2n y1_4_2n 0 {load}
C1_4_3 y1_4_3 0 {load}
C1_4_3n y1_4_3n 0 {load}
C1_4_4 y1_4_4 0 {load}
C1_4_4n y1_4_4n 0 {load}

* 8 copies on one padl_bufinv_1
XS1_8 data r1_8 r1_8n vdd 0 padl_bufinv_1
X1_8_1 sel sel_n r1_8 r1_8n y1_8_1 y1_8_1n vdd 0 padl_xor2_1
X1_8_2 sel sel_n r1_8 r1_8n y1_8_2 y1_8_2n vdd 0 padl_xor2_1
X1_8_3 sel sel_n r1_8 r1_8n y1_8_3 y1_8_3n vdd 0 padl_xor2_1
X1_8_4 sel sel_n r1_8 r1_8n y1_8_4 y1_8_4n vdd 0 padl_xor2_1
X1_8_5 sel sel_n r1_8 r1_8n y1_8_5 y1_8_5n vdd 0 padl_xor2_1
X1_8_6 sel sel_n r1_8 r1_8n y1_8_6 y1_8_6n vdd 0 padl_xor2_1
X1_8_7 sel sel_n r1_8 r1_8n y1_8_7 y1_8_7n vdd 0 padl_xor2_1
X1_8_8 sel sel_n r1_8 r1_8n y1_8_8 y1_8_8n vdd 0 padl_xor2_1
C1_8_1 y1_8_1 0 {load}
C1_8_1n y1_8_1n 0 {load}
C1_8_2 y1_8_2 0 {load}
C1_8_2n y1_8_2n 0 {load}
C1_8_3 y1_8_3 0 {load}
C1_8_3n y1_8_3n 0 {load}
C1_8_4 y1_8_4 0 {load}
C1_8_4n y1_8_4n 0 {load}
C1_8_5 y1_8_5 0 {load}
C1_8_5n y1_8_5n 0 {load}
C1_8_6 y1_8_6 0 {load}
C1_8_6n y1_8_6n 0 {load}
C1_8_7 y1_8_7 0 {load}
C1_8_7n y1_8_7n 0 {load}
C1_8_8 y1_8_8 0 {load}
C1_8_8n y1_8_8n 0 {load}

* 1 copy on one padl_bufinv_4
XS4_1 data r4_1 r4_1n vdd 0 padl_bufinv_4
X4_1_1 sel sel_n r4_1 r4_1n y4_1_1 y4_1_1n vdd 0 padl_xor2_1
C4_1_1 y4_1_1 0 {load}
C4_1_1n y4_1_1n 0 {load}

* 2 copies on one padl_bufinv_4
XS4_2 data r4_2 r4_2n vdd 0 padl_bufinv_4
X4_2_1 sel sel_n r4_2 r4_2n y4_2_1 y4_2_1n vdd 0 padl_xor2_1
X4_2_2 sel sel_n r4_2 r4_2n y4_2_2 y4_2_2n vdd 0 padl_xor2_1
C4_2_1 y4_2_1 0 {load}
C4_2_1n y4_2_1n 0 {load}
C4_2_2 y4_2_2 0 {load}
C4_2_2n y4_2_2n 0 {load}

* 3 copies on one padl_bufinv_4
XS4_3 data r4_3 r4_3n vdd 0 padl_bufinv_4
X4_3_1 sel sel_n r4_3 r4_3n y4_3_1 y4_3_1n vdd 0 padl_xor2_1
X4_3_2 sel sel_n r4_3 r4_3n y4_3_2 y4_3_2n vdd 0 padl_xor2_1
X4_3_3 sel sel_n r4_3 r4_3n y4_3_3 y4_3_3n vdd 0 padl_xor2_1
C4_3_1 y4_3_1 0 {load}
C4_3_1n y4_3_1n 0 {load}
C4_3_2 y4_3_2 0 {load}
C4_3_2n y4_3_2n 0 {load}
C4_3_3 y4_3_3 0 {load}
C4_3_3n y4_3_3n 0 {load}

* 4 copies on one padl_bufinv_4
XS4_4 data r4_4 r4_4n vdd 0 padl_bufinv_4
X4_4_1 sel sel_n r4_4 r4_4n y4_4_1 y4_4_1n vdd 0 padl_xor2_1
X4_4_2 sel sel_n r4_4 r4_4n y4_4_2 y4_4_2n vdd 0 padl_xor2_1
X4_4_3 sel sel_n r4_4 r4_4n y4_4_3 y4_4_3n vdd 0 padl_xor2_1
X4_4_4 sel sel_n r4_4 r4_4n y4_4_4 y4_4_4n vdd 0 padl_xor2_1
C4_4_1 y4_4_1 0 {load}
C4_4_1n y4_4_1n 0 {load}
C4_4_2 y4_4_2 0 {load}
C4_4_2n y4_4_2n 0 {load}
C4_4_3 y4_4_3 0 {load}
C4_4_3n y4_4_3n 0 {load}
C4_4_4 y4_4_4 0 {load}
C4_4_4n y4_4_4n 0 {load}

* 8 copies on one padl_bufinv_4
XS4_8 data r4_8 r4_8n vdd 0 padl_bufinv_4
X4_8_1 sel sel_n r4_8 r4_8n y4_8_1 y4_8_1n vdd 0 padl_xor2_1
X4_8_2 sel sel_n r4_8 r4_8n y4_8_2 y4_8_2n vdd 0 padl_xor2_1
X4_8_3 sel sel_n r4_8 r4_8n y4_8_3 y4_8_3n vdd 0 padl_xor2_1
X4_8_4 sel sel_n r4_8 r4_8n y4_8_4 y4_8_4n vdd 0 padl_xor2_1
X4_8_5 sel sel_n r4_8 r4_8n y4_8_5 y4_8_5n vdd 0 padl_xor2_1
X4_8_6 sel sel_n r4_8 r4_8n y4_8_6 y4_8_6n vdd 0 padl_xor2_1
X4_8_7 sel sel_n r4_8 r4_8n y4_8_7 y4_8_7n vdd 0 padl_xor2_1
X4_8_8 sel sel_n r4_8 r4_8n y4_8_8 y4_8_8n vdd 0 padl_xor2_1
C4_8_1 y4_8_1 0 {load}
C4_8_1n y4_8_1n 0 {load}
C4_8_2 y4_8_2 0 {load}
C4_8_2n y4_8_2n 0 {load}
C4_8_3 y4_8_3 0 {load}
C4_8_3n y4_8_3n 0 {load}
C4_8_4 y4_8_4 0 {load}
C4_8_4n y4_8_4n 0 {load}
C4_8_5 y4_8_5 0 {load}
C4_8_5n y4_8_5n 0 {load}
C4_8_6 y4_8_6 0 {load}
C4_8_6n y4_8_6n 0 {load}
C4_8_7 y4_8_7 0 {load}
C4_8_7n y4_8_7n 0 {load}
C4_8_8 y4_8_8 0 {load}
C4_8_8n y4_8_8n 0 {load}
.control
set num_threads=1
foreach level 0 1
  alterparam data_level=$level
  reset
  tran 1p 2.2n
  let half = v(vdd)[0]/2

  * pick the X edge of each select edge
  if $level = 0
    set first = rise
    set second = fall
  else
    set first = fall
    set second = rise
  end

  * measure the first copy of every group
  * Start the second search at the falling select edge (1.2n in VSEL), so that a glitch of X
  * on the first edge is never taken for the second.
  foreach drive 1 4
    foreach n 1 2 3 4 8
      meas tran delay_bufinv_{$drive}_n{$n}_b{$level}_{$first} trig v(sel) val=$&half rise=1 targ v(y{$drive}_{$n}_1) val=$&half {$first}=1
      meas tran delay_bufinv_{$drive}_n{$n}_b{$level}_{$second} trig v(sel) val=$&half fall=1 targ v(y{$drive}_{$n}_1) val=$&half td=1.2n {$second}=1
    end
  end
end
.endc
.end
