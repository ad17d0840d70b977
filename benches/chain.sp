PADL chain bench

* input slew and end load
.param slew=96.6p ramp={slew/0.6} load=10f wire=3f

* Input edges of the PADL chains and the kit ripple, rise and fall at side level 0, then at side
* level 1, and of the kit chain. At the slow corner each edge has passed the last stage of every
* chain before the next edge starts.
.param rise0=100p fall0=2.0n flip=3.9n rise1=5.8n fall1=7.7n kit_rise=100p kit_fall=1.9n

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

* chain 6: padl_fa_1 carry ripple through CI from a padl_bufinv_4, each A and B pair on its own padl_bufinv_4,
* A at the side level and B at its complement, so every bit propagates. Each carry rail carries 3 fF of wire,
* and the CO and S pairs of the last bit carry the end load; the other S pairs are open.
XFC0 chain_in fc0 fc0n vdd 0 padl_bufinv_4
XFC1 fc1a fc1an fc1b fc1bn fc0 fc0n fc1s fc1sn fc1 fc1n vdd 0 padl_fa_1
XFC1A side fc1a fc1an vdd 0 padl_bufinv_4
XFC1B side fc1bn fc1b vdd 0 padl_bufinv_4
CFC1 fc1 0 {wire}
CFC1N fc1n 0 {wire}
XFC2 fc2a fc2an fc2b fc2bn fc1 fc1n fc2s fc2sn fc2 fc2n vdd 0 padl_fa_1
XFC2A side fc2a fc2an vdd 0 padl_bufinv_4
XFC2B side fc2bn fc2b vdd 0 padl_bufinv_4
CFC2 fc2 0 {wire}
CFC2N fc2n 0 {wire}
XFC3 fc3a fc3an fc3b fc3bn fc2 fc2n fc3s fc3sn fc3 fc3n vdd 0 padl_fa_1
XFC3A side fc3a fc3an vdd 0 padl_bufinv_4
XFC3B side fc3bn fc3b vdd 0 padl_bufinv_4
CFC3 fc3 0 {wire}
CFC3N fc3n 0 {wire}
XFC4 fc4a fc4an fc4b fc4bn fc3 fc3n fc4s fc4sn fc4 fc4n vdd 0 padl_fa_1
XFC4A side fc4a fc4an vdd 0 padl_bufinv_4
XFC4B side fc4bn fc4b vdd 0 padl_bufinv_4
CFC4 fc4 0 {wire}
CFC4N fc4n 0 {wire}
XFC5 fc5a fc5an fc5b fc5bn fc4 fc4n fc5s fc5sn fc5 fc5n vdd 0 padl_fa_1
XFC5A side fc5a fc5an vdd 0 padl_bufinv_4
XFC5B side fc5bn fc5b vdd 0 padl_bufinv_4
CFC5 fc5 0 {wire}
CFC5N fc5n 0 {wire}
XFC6 fc6a fc6an fc6b fc6bn fc5 fc5n fc6s fc6sn fc6 fc6n vdd 0 padl_fa_1
XFC6A side fc6a fc6an vdd 0 padl_bufinv_4
XFC6B side fc6bn fc6b vdd 0 padl_bufinv_4
CFC6 fc6 0 {wire}
CFC6N fc6n 0 {wire}
XFC7 fc7a fc7an fc7b fc7bn fc6 fc6n fc7s fc7sn fc7 fc7n vdd 0 padl_fa_1
XFC7A side fc7a fc7an vdd 0 padl_bufinv_4
XFC7B side fc7bn fc7b vdd 0 padl_bufinv_4
CFC7 fc7 0 {wire}
CFC7N fc7n 0 {wire}
XFC8 fc8a fc8an fc8b fc8bn fc7 fc7n fc8s fc8sn fc8 fc8n vdd 0 padl_fa_1
XFC8A side fc8a fc8an vdd 0 padl_bufinv_4
XFC8B side fc8bn fc8b vdd 0 padl_bufinv_4
CFC8 fc8 0 {wire}
CFC8N fc8n 0 {wire}
XFC9 fc9a fc9an fc9b fc9bn fc8 fc8n fc9s fc9sn fc9 fc9n vdd 0 padl_fa_1
XFC9A side fc9a fc9an vdd 0 padl_bufinv_4
XFC9B side fc9bn fc9b vdd 0 padl_bufinv_4
CFC9 fc9 0 {wire}
CFC9N fc9n 0 {wire}
XFC10 fc10a fc10an fc10b fc10bn fc9 fc9n fc10s fc10sn fc10 fc10n vdd 0 padl_fa_1
XFC10A side fc10a fc10an vdd 0 padl_bufinv_4
XFC10B side fc10bn fc10b vdd 0 padl_bufinv_4
CFC10 fc10 0 {load}
CFC10N fc10n 0 {load}
CFC10S fc10s 0 {load}
CFC10SN fc10sn 0 {load}

* begin of the kit ripple, written by benches/ripple.py
* The eight-bit ripple RTL (benches/ripple8.v) mapped onto kit cells by benches/ripple8.tcl, each
* gate with the number that Yosys gave it. Every a is on its own sg13g2_buf_1 and every b on its own
* sg13g2_inv_1 from the side level, so every bit propagates, c0 is on sg13g2_buf_1 from the chain
* input, and every output carries the end load. OpenSTA's worst path from c0, with these drivers,
* ends at s[7] at both corners (792 ps at typ_1p20V_25C and 1235 ps at slow_1p08V_125C). It runs
* through XKR_G057 sg13g2_a21oi_2 B1, XKR_G059 sg13g2_nor3_2 B, XKR_G069 sg13g2_o21ai_1 A1, XKR_G092
* sg13g2_or2_1 A, XKR_G094 sg13g2_nand3_1 B, XKR_G096 sg13g2_xnor2_1 A. No side input of these gates
* lies in the fan-out of c0, so each is held at either side level.
XKR_A0 kr_a0 side vdd 0 sg13g2_buf_1
XKR_A1 kr_a1 side vdd 0 sg13g2_buf_1
XKR_A2 kr_a2 side vdd 0 sg13g2_buf_1
XKR_A3 kr_a3 side vdd 0 sg13g2_buf_1
XKR_A4 kr_a4 side vdd 0 sg13g2_buf_1
XKR_A5 kr_a5 side vdd 0 sg13g2_buf_1
XKR_A6 kr_a6 side vdd 0 sg13g2_buf_1
XKR_A7 kr_a7 side vdd 0 sg13g2_buf_1
XKR_B0 kr_b0 side vdd 0 sg13g2_inv_1
XKR_B1 kr_b1 side vdd 0 sg13g2_inv_1
XKR_B2 kr_b2 side vdd 0 sg13g2_inv_1
XKR_B3 kr_b3 side vdd 0 sg13g2_inv_1
XKR_B4 kr_b4 side vdd 0 sg13g2_inv_1
XKR_B5 kr_b5 side vdd 0 sg13g2_inv_1
XKR_B6 kr_b6 side vdd 0 sg13g2_inv_1
XKR_B7 kr_b7 side vdd 0 sg13g2_inv_1
XKR_C0 kr_c0 chain_in vdd 0 sg13g2_buf_1
XKR_G054 kr_n000 kr_a6 kr_b6 vdd 0 sg13g2_xor2_1
XKR_G055 kr_n001 kr_b5 vdd 0 sg13g2_inv_1
XKR_G056 kr_n002 kr_a1 kr_b1 vdd 0 sg13g2_nor2_1
XKR_G057 kr_n003 kr_a0 kr_b0 kr_c0 vdd 0 sg13g2_a21oi_2
XKR_G058 kr_n004 kr_a0 kr_b0 vdd 0 sg13g2_nor2_1
XKR_G059 kr_n005 kr_n002 kr_n003 kr_n004 vdd 0 sg13g2_nor3_2
XKR_G060 kr_n006 kr_a4 kr_b4 vdd 0 sg13g2_nand2_2
XKR_G061 kr_n007 kr_a1 kr_b1 vdd 0 sg13g2_nand2_1
XKR_G062 kr_n008 kr_a3 kr_b3 kr_a2 kr_b2 vdd 0 sg13g2_a22oi_1
XKR_G063 kr_n009 kr_n006 kr_n007 kr_n008 vdd 0 sg13g2_nand3_1
XKR_G064 kr_n010 kr_b3 kr_a2 kr_b2 vdd 0 sg13g2_nor3_1
XKR_G065 kr_n011 kr_a4 kr_b4 kr_a3 vdd 0 sg13g2_a21oi_1
XKR_G066 kr_n012 kr_a2 kr_b2 kr_b3 vdd 0 sg13g2_o21ai_1
XKR_G067 kr_n013 kr_a4 kr_b4 vdd 0 sg13g2_nor2_1
XKR_G068 kr_n014 kr_n006 kr_n010 kr_n011 kr_n012 kr_n013 vdd 0 sg13g2_a221oi_1
XKR_G069 kr_n015 kr_n005 kr_n009 kr_n014 vdd 0 sg13g2_o21ai_1
XKR_G070 kr_n016 kr_n001 kr_n015 vdd 0 sg13g2_nand2_1
XKR_G071 kr_n017 kr_a5 vdd 0 sg13g2_inv_1
XKR_G072 kr_n018 kr_n001 kr_n015 kr_n017 vdd 0 sg13g2_o21ai_1
XKR_G073 kr_n019 kr_n016 kr_n018 vdd 0 sg13g2_nand2_1
XKR_G074 kr_s6 kr_n000 kr_n019 vdd 0 sg13g2_xnor2_1
XKR_G075 kr_n020 kr_a5 kr_b5 vdd 0 sg13g2_xor2_1
XKR_G076 kr_s5 kr_n015 kr_n020 vdd 0 sg13g2_xnor2_1
XKR_G077 kr_n021 kr_a4 kr_b4 vdd 0 sg13g2_xor2_1
XKR_G078 kr_n022 kr_a3 kr_b3 vdd 0 sg13g2_or2_2
XKR_G079 kr_n023 kr_a2 vdd 0 sg13g2_inv_1
XKR_G080 kr_n024 kr_a1 kr_b1 vdd 0 sg13g2_and2_1
XKR_G081 kr_n025 kr_n024 kr_n005 kr_b2 vdd 0 sg13g2_o21ai_1
XKR_G082 kr_n026 kr_b2 kr_n024 kr_n005 vdd 0 sg13g2_nor3_1
XKR_G083 kr_n027 kr_n023 kr_n025 kr_n026 vdd 0 sg13g2_a21oi_1
XKR_G084 kr_n028 kr_a3 kr_b3 vdd 0 sg13g2_and2_1
XKR_G085 kr_n029 kr_n022 kr_n027 kr_n028 vdd 0 sg13g2_a21oi_1
XKR_G086 kr_s4 kr_n021 kr_n029 vdd 0 sg13g2_xnor2_1
XKR_G087 kr_n030 kr_a3 kr_b3 vdd 0 sg13g2_xnor2_1
XKR_G088 kr_s3 kr_n027 kr_n030 vdd 0 sg13g2_xnor2_1
XKR_G089 kr_n031 kr_a6 kr_b6 vdd 0 sg13g2_nand2_1
XKR_G090 kr_n032 kr_a6 kr_b6 vdd 0 sg13g2_or2_1
XKR_G091 kr_n033 kr_a5 kr_b5 kr_n032 vdd 0 sg13g2_o21ai_1
XKR_G092 kr_n034 kr_n015 kr_n033 vdd 0 sg13g2_or2_1
XKR_G093 kr_n035 kr_a5 kr_b5 kr_n032 vdd 0 sg13g2_nand3_1
XKR_G094 kr_n036 kr_n031 kr_n034 kr_n035 vdd 0 sg13g2_nand3_1
XKR_G095 kr_n037 kr_a7 kr_b7 vdd 0 sg13g2_xnor2_1
XKR_G096 kr_s7 kr_n036 kr_n037 vdd 0 sg13g2_xnor2_1
XKR_G097 kr_n038 kr_n024 kr_n005 vdd 0 sg13g2_nor2_1
XKR_G098 kr_n039 kr_a2 kr_b2 vdd 0 sg13g2_xor2_1
XKR_G099 kr_s2 kr_n038 kr_n039 vdd 0 sg13g2_xnor2_1
XKR_G100 kr_n040 kr_a5 kr_b5 kr_a6 kr_b6 vdd 0 sg13g2_a22oi_1
XKR_G101 kr_n041 kr_b5 kr_b7 kr_a7 vdd 0 sg13g2_a21oi_1
XKR_G102 kr_n042 kr_b5 kr_a7 vdd 0 sg13g2_nand2_1
XKR_G103 kr_n043 kr_n017 kr_n041 kr_n042 vdd 0 sg13g2_o21ai_1
XKR_G104 kr_n044 kr_a7 kr_b7 vdd 0 sg13g2_nor2_1
XKR_G105 kr_n045 kr_n031 kr_n044 vdd 0 sg13g2_nor2_1
XKR_G106 kr_n046 kr_a7 kr_b7 kr_n032 kr_n043 kr_n045 vdd 0 sg13g2_a221oi_1
XKR_G107 kr_n047 kr_n015 kr_n040 kr_n046 vdd 0 sg13g2_a21oi_1
XKR_G108 kr_n048 kr_n015 kr_n033 kr_n046 vdd 0 sg13g2_o21ai_1
XKR_G109 kr_n049 kr_b7 kr_n047 kr_n048 vdd 0 sg13g2_o21ai_1
XKR_G110 kr_c8 kr_n049 vdd 0 sg13g2_inv_1
XKR_G111 kr_n050 kr_b0 kr_c0 kr_a0 vdd 0 sg13g2_a21o_1
XKR_G112 kr_n051 kr_b0 kr_c0 kr_n050 vdd 0 sg13g2_o21ai_1
XKR_G113 kr_n052 kr_a1 kr_b1 vdd 0 sg13g2_xor2_1
XKR_G114 kr_s1 kr_n051 kr_n052 vdd 0 sg13g2_xnor2_1
XKR_G115 kr_n053 kr_b0 kr_c0 vdd 0 sg13g2_xnor2_1
XKR_G116 kr_s0 kr_a0 kr_n053 vdd 0 sg13g2_xnor2_1
CKR_S0 kr_s0 0 {load}
CKR_S1 kr_s1 0 {load}
CKR_S2 kr_s2 0 {load}
CKR_S3 kr_s3 0 {load}
CKR_S4 kr_s4 0 {load}
CKR_S5 kr_s5 0 {load}
CKR_S6 kr_s6 0 {load}
CKR_S7 kr_s7 0 {load}
CKR_C8 kr_c8 0 {load}
* end of the kit ripple

.control
set num_threads=1

* Bound the step at 10 ps: against a 1 ps step this moved the spans by at most 0.6% (typical)
* and 0.2% (slow), at a fifth of the CPU time.
tran 1p 9.6n 0 10p
let half = v(vdd)[0]/2

* span stages 3 to 6, from the output of stage 2 to that of stage 6, after each input edge
foreach chain su sb da pa
  meas tran {$chain}_s0_rise trig v({$chain}2) val=$&half td=100p rise=1 targ v({$chain}6) val=$&half td=100p rise=1
  meas tran {$chain}_s0_fall trig v({$chain}2) val=$&half td=2.0n fall=1 targ v({$chain}6) val=$&half td=2.0n fall=1
  meas tran {$chain}_s1_rise trig v({$chain}2) val=$&half td=5.8n rise=1 targ v({$chain}6) val=$&half td=5.8n rise=1
  meas tran {$chain}_s1_fall trig v({$chain}2) val=$&half td=7.7n fall=1 targ v({$chain}6) val=$&half td=7.7n fall=1
end

* span bits 3 to 8 of the carry ripple, from the carry out of bit 2 to that of bit 8
meas tran fc_s0_rise trig v(fc2) val=$&half td=100p rise=1 targ v(fc8) val=$&half td=100p rise=1
meas tran fc_s0_fall trig v(fc2) val=$&half td=2.0n fall=1 targ v(fc8) val=$&half td=2.0n fall=1
meas tran fc_s1_rise trig v(fc2) val=$&half td=5.8n rise=1 targ v(fc8) val=$&half td=5.8n rise=1
meas tran fc_s1_fall trig v(fc2) val=$&half td=7.7n fall=1 targ v(fc8) val=$&half td=7.7n fall=1

* span the kit ripple from its carry input to the end of its worst path
* begin of the kit ripple, written by benches/ripple.py
meas tran kr_s0_rise trig v(kr_c0) val=$&half td=100p rise=1 targ v(kr_s7) val=$&half td=100p fall=1
meas tran kr_s0_fall trig v(kr_c0) val=$&half td=2.0n fall=1 targ v(kr_s7) val=$&half td=2.0n rise=1
meas tran kr_s1_rise trig v(kr_c0) val=$&half td=5.8n rise=1 targ v(kr_s7) val=$&half td=5.8n fall=1
meas tran kr_s1_fall trig v(kr_c0) val=$&half td=7.7n fall=1 targ v(kr_s7) val=$&half td=7.7n rise=1
* end of the kit ripple
meas tran kt_rise trig v(kt2) val=$&half td=100p rise=1 targ v(kt6) val=$&half td=100p rise=1
meas tran kt_fall trig v(kt2) val=$&half td=1.9n fall=1 targ v(kt6) val=$&half td=1.9n fall=1
.endc
.end
