* padl_bufinv_1 rail skew at one grid point
* A second simulation of one entry of cells/bufinv/skew.md: a single copy of the
* extracted cell, measured by ngspice itself with its default step control.

.lib cornerMOSlv.lib mos_ss
.temp 125
.include {netlist}
.param supply=1.08 ramp={slew_ns / 0.6}

VDD vdd 0 {supply}
VIN drive 0 PWL(0 0 0.1n 0 {(0.1 + ramp) * 1e-9} {supply})
X1 drive rail_t rail_c vdd 0 padl_bufinv_1
C1 rail_t 0 {load_pf * 1e-12}
C2 rail_c 0 {load_pf * 1e-12}

.control
set num_threads=1
tran 1p 6n
meas tran t_true trig v(drive) val=0.54 rise=1 targ v(rail_t) val=0.54 rise=1
meas tran t_comp trig v(drive) val=0.54 rise=1 targ v(rail_c) val=0.54 fall=1
let skew_ps = (t_true - t_comp) * 1e12
print skew_ps
.endc
.end
