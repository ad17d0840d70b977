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

* 1 copy on one splitter
XS1 data d1 d1_n vdd 0 padl_bufinv_1
X1_1 sel sel_n d1 d1_n y1_1 y1_1n vdd 0 padl_xor2_1
C1_1 y1_1 0 {load}
C1_1n y1_1n 0 {load}

* 2 copies on one splitter
XS2 data d2 d2_n vdd 0 padl_bufinv_1
X2_1 sel sel_n d2 d2_n y2_1 y2_1n vdd 0 padl_xor2_1
X2_2 sel sel_n d2 d2_n y2_2 y2_2n vdd 0 padl_xor2_1
C2_1 y2_1 0 {load}
C2_1n y2_1n 0 {load}
C2_2 y2_2 0 {load}
C2_2n y2_2n 0 {load}

* 3 copies on one splitter
XS3 data d3 d3_n vdd 0 padl_bufinv_1
X3_1 sel sel_n d3 d3_n y3_1 y3_1n vdd 0 padl_xor2_1
X3_2 sel sel_n d3 d3_n y3_2 y3_2n vdd 0 padl_xor2_1
X3_3 sel sel_n d3 d3_n y3_3 y3_3n vdd 0 padl_xor2_1
C3_1 y3_1 0 {load}
C3_1n y3_1n 0 {load}
C3_2 y3_2 0 {load}
C3_2n y3_2n 0 {load}
C3_3 y3_3 0 {load}
C3_3n y3_3n 0 {load}

* 4 copies on one splitter
XS4 data d4 d4_n vdd 0 padl_bufinv_1
X4_1 sel sel_n d4 d4_n y4_1 y4_1n vdd 0 padl_xor2_1
X4_2 sel sel_n d4 d4_n y4_2 y4_2n vdd 0 padl_xor2_1
X4_3 sel sel_n d4 d4_n y4_3 y4_3n vdd 0 padl_xor2_1
X4_4 sel sel_n d4 d4_n y4_4 y4_4n vdd 0 padl_xor2_1
C4_1 y4_1 0 {load}
C4_1n y4_1n 0 {load}
C4_2 y4_2 0 {load}
C4_2n y4_2n 0 {load}
C4_3 y4_3 0 {load}
C4_3n y4_3n 0 {load}
C4_4 y4_4 0 {load}
C4_4n y4_4n 0 {load}

* 8 copies on one splitter
XS8 data d8 d8_n vdd 0 padl_bufinv_1
X8_1 sel sel_n d8 d8_n y8_1 y8_1n vdd 0 padl_xor2_1
X8_2 sel sel_n d8 d8_n y8_2 y8_2n vdd 0 padl_xor2_1
X8_3 sel sel_n d8 d8_n y8_3 y8_3n vdd 0 padl_xor2_1
X8_4 sel sel_n d8 d8_n y8_4 y8_4n vdd 0 padl_xor2_1
X8_5 sel sel_n d8 d8_n y8_5 y8_5n vdd 0 padl_xor2_1
X8_6 sel sel_n d8 d8_n y8_6 y8_6n vdd 0 padl_xor2_1
X8_7 sel sel_n d8 d8_n y8_7 y8_7n vdd 0 padl_xor2_1
X8_8 sel sel_n d8 d8_n y8_8 y8_8n vdd 0 padl_xor2_1
C8_1 y8_1 0 {load}
C8_1n y8_1n 0 {load}
C8_2 y8_2 0 {load}
C8_2n y8_2n 0 {load}
C8_3 y8_3 0 {load}
C8_3n y8_3n 0 {load}
C8_4 y8_4 0 {load}
C8_4n y8_4n 0 {load}
C8_5 y8_5 0 {load}
C8_5n y8_5n 0 {load}
C8_6 y8_6 0 {load}
C8_6n y8_6n 0 {load}
C8_7 y8_7 0 {load}
C8_7n y8_7n 0 {load}
C8_8 y8_8 0 {load}
C8_8n y8_8n 0 {load}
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
  foreach n 1 2 3 4 8
    meas tran delay_n{$n}_b{$level}_{$first} trig v(sel) val=$&half rise=1 targ v(y{$n}_1) val=$&half {$first}=1
    meas tran delay_n{$n}_b{$level}_{$second} trig v(sel) val=$&half fall=1 targ v(y{$n}_1) val=$&half td=1.2n {$second}=1
  end
end
.endc
.end
