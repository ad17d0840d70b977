PADL chain bench

* input slew and end load
.param slew=96.6p ramp={slew/0.6} load=10f

* Input edges of the PADL chains, rise and fall at side level 0, then at side level 1, and of the
* kit chain. At the slow corner each edge has passed stage 7 before the next reaches stage 2.
.param rise0=100p fall0=1.3n flip=2.5n rise1=3.6n fall1=4.8n kit_rise=100p kit_fall=1.9n

* supply, input edges, side level and kit B holder input
VDD vdd 0 {vdd}
VIN chain_in 0 PWL(0 0 {rise0} 0 {rise0+ramp} {vdd} {fall0} {vdd} {fall0+ramp} 0
+ {rise1} 0 {rise1+ramp} {vdd} {fall1} {vdd} {fall1+ramp} 0)
VKIT kit_in 0 PWL(0 0 {kit_rise} 0 {kit_rise+ramp} {vdd} {kit_fall} {vdd} {kit_fall+ramp} 0)
VSIDE side 0 PWL(0 0 {flip} 0 {flip+ramp} {vdd})
VHIGH high 0 {vdd}

* chain 1: padl_xor2_1 through A, each B pair on its own padl_bufinv_1
XSU0 chain_in su0 su0n vdd 0 padl_bufinv_1
XSU1 su0 su0n su1b su1bn su1 su1n vdd 0 padl_xor2_1
XSU1B side su1b su1bn vdd 0 padl_bufinv_1
XSU2 su1 su1n su2b su2bn su2 su2n vdd 0 padl_xor2_1
XSU2B side su2b su2bn vdd 0 padl_bufinv_1
XSU3 su2 su2n su3b su3bn su3 su3n vdd 0 padl_xor2_1
XSU3B side su3b su3bn vdd 0 padl_bufinv_1
XSU4 su3 su3n su4b su4bn su4 su4n vdd 0 padl_xor2_1
XSU4B side su4b su4bn vdd 0 padl_bufinv_1
XSU5 su4 su4n su5b su5bn su5 su5n vdd 0 padl_xor2_1
XSU5B side su5b su5bn vdd 0 padl_bufinv_1
XSU6 su5 su5n su6b su6bn su6 su6n vdd 0 padl_xor2_1
XSU6B side su6b su6bn vdd 0 padl_bufinv_1
XSU7 su6 su6n su7b su7bn su7 su7n vdd 0 padl_xor2_1
XSU7B side su7b su7bn vdd 0 padl_bufinv_1
XSU8 su7 su7n su8b su8bn su8 su8n vdd 0 padl_xor2_1
XSU8B side su8b su8bn vdd 0 padl_bufinv_1
CSU su8 0 {load}
CSUN su8n 0 {load}

* chain 2: padl_xor2_1 through A, each B pair on its own padl_bufinv_4
XSB0 chain_in sb0 sb0n vdd 0 padl_bufinv_1
XSB1 sb0 sb0n sb1b sb1bn sb1 sb1n vdd 0 padl_xor2_1
XSB1B side sb1b sb1bn vdd 0 padl_bufinv_4
XSB2 sb1 sb1n sb2b sb2bn sb2 sb2n vdd 0 padl_xor2_1
XSB2B side sb2b sb2bn vdd 0 padl_bufinv_4
XSB3 sb2 sb2n sb3b sb3bn sb3 sb3n vdd 0 padl_xor2_1
XSB3B side sb3b sb3bn vdd 0 padl_bufinv_4
XSB4 sb3 sb3n sb4b sb4bn sb4 sb4n vdd 0 padl_xor2_1
XSB4B side sb4b sb4bn vdd 0 padl_bufinv_4
XSB5 sb4 sb4n sb5b sb5bn sb5 sb5n vdd 0 padl_xor2_1
XSB5B side sb5b sb5bn vdd 0 padl_bufinv_4
XSB6 sb5 sb5n sb6b sb6bn sb6 sb6n vdd 0 padl_xor2_1
XSB6B side sb6b sb6bn vdd 0 padl_bufinv_4
XSB7 sb6 sb6n sb7b sb7bn sb7 sb7n vdd 0 padl_xor2_1
XSB7B side sb7b sb7bn vdd 0 padl_bufinv_4
XSB8 sb7 sb7n sb8b sb8bn sb8 sb8n vdd 0 padl_xor2_1
XSB8B side sb8b sb8bn vdd 0 padl_bufinv_4
CSB sb8 0 {load}
CSBN sb8n 0 {load}

* chain 3: padl_xor2_1 through B, the A pairs on one padl_bufinv_1
XDA0 chain_in da0 da0n vdd 0 padl_bufinv_1
XDAS side das dasn vdd 0 padl_bufinv_1
XDA1 das dasn da0 da0n da1 da1n vdd 0 padl_xor2_1
XDA2 das dasn da1 da1n da2 da2n vdd 0 padl_xor2_1
XDA3 das dasn da2 da2n da3 da3n vdd 0 padl_xor2_1
XDA4 das dasn da3 da3n da4 da4n vdd 0 padl_xor2_1
XDA5 das dasn da4 da4n da5 da5n vdd 0 padl_xor2_1
XDA6 das dasn da5 da5n da6 da6n vdd 0 padl_xor2_1
XDA7 das dasn da6 da6n da7 da7n vdd 0 padl_xor2_1
XDA8 das dasn da7 da7n da8 da8n vdd 0 padl_xor2_1
CDA da8 0 {load}
CDAN da8n 0 {load}

* chain 4: padl_xor2_1 through A and B in turn, each B pair on its own padl_bufinv_1, the A pairs on one
XPA0 chain_in pa0 pa0n vdd 0 padl_bufinv_1
XPAS side pas pasn vdd 0 padl_bufinv_1
XPA1 pa0 pa0n pa1b pa1bn pa1 pa1n vdd 0 padl_xor2_1
XPA1B side pa1b pa1bn vdd 0 padl_bufinv_1
XPA2 pas pasn pa1 pa1n pa2 pa2n vdd 0 padl_xor2_1
XPA3 pa2 pa2n pa3b pa3bn pa3 pa3n vdd 0 padl_xor2_1
XPA3B side pa3b pa3bn vdd 0 padl_bufinv_1
XPA4 pas pasn pa3 pa3n pa4 pa4n vdd 0 padl_xor2_1
XPA5 pa4 pa4n pa5b pa5bn pa5 pa5n vdd 0 padl_xor2_1
XPA5B side pa5b pa5bn vdd 0 padl_bufinv_1
XPA6 pas pasn pa5 pa5n pa6 pa6n vdd 0 padl_xor2_1
XPA7 pa6 pa6n pa7b pa7bn pa7 pa7n vdd 0 padl_xor2_1
XPA7B side pa7b pa7bn vdd 0 padl_bufinv_1
XPA8 pas pasn pa7 pa7n pa8 pa8n vdd 0 padl_xor2_1
CPA pa8 0 {load}
CPAN pa8n 0 {load}

* chain 5: sg13g2_xor2_1 through A, every B held low by one sg13g2_inv_1
XKT0 kt0 kit_in vdd 0 sg13g2_buf_1
XKTS kts high vdd 0 sg13g2_inv_1
XKT1 kt1 kt0 kts vdd 0 sg13g2_xor2_1
XKT2 kt2 kt1 kts vdd 0 sg13g2_xor2_1
XKT3 kt3 kt2 kts vdd 0 sg13g2_xor2_1
XKT4 kt4 kt3 kts vdd 0 sg13g2_xor2_1
XKT5 kt5 kt4 kts vdd 0 sg13g2_xor2_1
XKT6 kt6 kt5 kts vdd 0 sg13g2_xor2_1
XKT7 kt7 kt6 kts vdd 0 sg13g2_xor2_1
XKT8 kt8 kt7 kts vdd 0 sg13g2_xor2_1
CKT kt8 0 {load}

.control
set num_threads=1

* Bound the step at 10 ps: against a 1 ps step this moved the spans by at most 0.6% (typical)
* and 0.2% (slow), at a fifth of the CPU time.
tran 1p 6n 0 10p
let half = v(vdd)[0]/2

* span stages 3 to 6, from the output of stage 2 to that of stage 6, after each input edge
foreach chain su sb da pa
  meas tran {$chain}_s0_rise trig v({$chain}2) val=$&half td=100p rise=1 targ v({$chain}6) val=$&half td=100p rise=1
  meas tran {$chain}_s0_fall trig v({$chain}2) val=$&half td=1.3n fall=1 targ v({$chain}6) val=$&half td=1.3n fall=1
  meas tran {$chain}_s1_rise trig v({$chain}2) val=$&half td=3.6n rise=1 targ v({$chain}6) val=$&half td=3.6n rise=1
  meas tran {$chain}_s1_fall trig v({$chain}2) val=$&half td=4.8n fall=1 targ v({$chain}6) val=$&half td=4.8n fall=1
end
meas tran kt_rise trig v(kt2) val=$&half td=100p rise=1 targ v(kt6) val=$&half td=100p rise=1
meas tran kt_fall trig v(kt2) val=$&half td=1.9n fall=1 targ v(kt6) val=$&half td=1.9n fall=1
.endc
.end
