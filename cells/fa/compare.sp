padl_fa_1 against the kit's xor2, xor2 and mux2
* Run by hand, not in CI: make build/extracted/CELL.spice for each cell included below, copy the kit's
* .spiceinit into build/compare, and run PDK=ihp-sg13g2 ngspice -b ../../cells/fa/compare.sp there.

.lib cornerMOSlv.lib mos_tt
.temp 25
.include ../../build/extracted/padl_fa_1.spice
.include ../../build/extracted/padl_bufinv_4.spice
.include ../../build/extracted/sg13g2_xor2_1.spice
.include ../../build/extracted/sg13g2_mux2_1.spice
.include ../../build/extracted/sg13g2_buf_4.spice

* supply, input slew and load on every output
.param vdd=1.2 slew=96.6p ramp={slew/0.6} load=10f

* A = 1 and B = 0 while the carry rises and falls, so both adders propagate; then B = 0 and CI = 0
* while A falls and rises, so S follows A
.param ci_rise=0.5n ci_fall=2n a_fall=3.5n a_rise=5n stop=6.5n

* separate supplies for the drivers and each adder, so that each adder's energy is its own
VDRV vdrv 0 {vdd}
VPADL vpadl 0 {vdd}
VKIT vkit 0 {vdd}
VA a 0 PWL(0 {vdd} {a_fall} {vdd} {a_fall+ramp} 0 {a_rise} 0 {a_rise+ramp} {vdd})
VB b 0 0
VCI ci 0 PWL(0 0 {ci_rise} 0 {ci_rise+ramp} {vdd} {ci_fall} {vdd} {ci_fall+ramp} 0)

* padl_fa_1, every pair on its own padl_bufinv_4, CI and CI_N through ammeters
XPA a pa pan vdrv 0 padl_bufinv_4
XPB b pb pbn vdrv 0 padl_bufinv_4
XPC ci pcd pcnd vdrv 0 padl_bufinv_4
VPCI pcd pc 0
VPCIN pcnd pcn 0
XPFA pa pan pb pbn pc pcn psum psumn pco pcon vpadl 0 padl_fa_1
CPS psum 0 {load}
CPSN psumn 0 {load}
CPCO pco 0 {load}
CPCON pcon 0 {load}

* kit composition, P = A ^ B, S = P ^ CI, CO = P ? CI : A, every input on its own sg13g2_buf_4, CI
* through an ammeter
XKA ka a vdrv 0 sg13g2_buf_4
XKB kb b vdrv 0 sg13g2_buf_4
XKC kcd ci vdrv 0 sg13g2_buf_4
VKCI kcd kc 0
XKP kp ka kb vkit 0 sg13g2_xor2_1
XKS ksum kp kc vkit 0 sg13g2_xor2_1
XKM kco ka kc kp vkit 0 sg13g2_mux2_1
CKS ksum 0 {load}
CKCO kco 0 {load}

.control
set num_threads=1
tran 1p 6.5n 0 5p
let half = v(vdrv)[0]/2
let full = v(vdrv)[0]

* delays from the adder's own input pin to its output, each named by the input's edge
foreach side p k
  meas tran {$side}_ci_co_rise trig v({$side}c) val=$&half td=0.5n rise=1 targ v({$side}co) val=$&half td=0.5n rise=1
  meas tran {$side}_ci_co_fall trig v({$side}c) val=$&half td=2n fall=1 targ v({$side}co) val=$&half td=2n fall=1
  meas tran {$side}_ci_s_rise trig v({$side}c) val=$&half td=0.5n rise=1 targ v({$side}sum) val=$&half td=0.5n fall=1
  meas tran {$side}_ci_s_fall trig v({$side}c) val=$&half td=2n fall=1 targ v({$side}sum) val=$&half td=2n rise=1
  meas tran {$side}_a_s_fall trig v({$side}a) val=$&half td=3.5n fall=1 targ v({$side}sum) val=$&half td=3.5n fall=1
  meas tran {$side}_a_s_rise trig v({$side}a) val=$&half td=5n rise=1 targ v({$side}sum) val=$&half td=5n rise=1
end

* charge into CI during each carry edge, over VDD
meas tran p_qci_rise integ i(vpci) from=0.5n to=1.9n
meas tran p_qci_fall integ i(vpci) from=2n to=3.4n
meas tran p_qcin_rise integ i(vpcin) from=0.5n to=1.9n
meas tran k_qci_rise integ i(vkci) from=0.5n to=1.9n
meas tran k_qci_fall integ i(vkci) from=2n to=3.4n
let p_cin_ci_ff = 1e15 * max(abs(p_qci_rise), abs(p_qci_fall)) / full
let p_cin_ci_n_ff = 1e15 * abs(p_qcin_rise) / full
let k_cin_ci_ff = 1e15 * max(abs(k_qci_rise), abs(k_qci_fall)) / full

* energy from each adder's supply for each carry edge, less the leakage over the same time; it
* includes the 10 fF loads, of which the PADL adder switches four and the kit composition two
meas tran p_q_rise integ i(vpadl) from=0.5n to=1.9n
meas tran p_q_fall integ i(vpadl) from=2n to=3.4n
meas tran p_leak avg i(vpadl) from=0.2n to=0.5n
meas tran k_q_rise integ i(vkit) from=0.5n to=1.9n
meas tran k_q_fall integ i(vkit) from=2n to=3.4n
meas tran k_leak avg i(vkit) from=0.2n to=0.5n
let p_energy_fj = 1e15 * full * -(p_q_rise + p_q_fall - 2 * 1.4e-9 * p_leak) / 2
let k_energy_fj = 1e15 * full * -(k_q_rise + k_q_fall - 2 * 1.4e-9 * k_leak) / 2

print p_cin_ci_ff p_cin_ci_n_ff k_cin_ci_ff p_energy_fj k_energy_fj
.endc
.end
