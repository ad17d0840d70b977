PADL chain bench

* input slew and end load
.param slew=96.6p ramp={slew/0.6} load=10f wire=3f

* Input edges of the PADL chains and the kit ripple, rise and fall at side level 0, then at side
* level 1, of the kit chain, and of the carry-select chains with the carry on the select pair, which
* have no side level. At the slow corner each edge has passed the last stage of every chain before
* the next edge starts.
.param rise0=100p fall0=2.0n flip=3.9n rise1=5.8n fall1=7.7n kit_rise=100p kit_fall=1.9n
.param select_rise=100p select_fall=4.8n

* supply, input edges, side level and the high level of held inputs
VDD vdd 0 {vdd}
VIN chain_in 0 PWL(0 0 {rise0} 0 {rise0+ramp} {vdd} {fall0} {vdd} {fall0+ramp} 0
+ {rise1} 0 {rise1+ramp} {vdd} {fall1} {vdd} {fall1+ramp} 0)
VKIT kit_in 0 PWL(0 0 {kit_rise} 0 {kit_rise+ramp} {vdd} {kit_fall} {vdd} {kit_fall+ramp} 0)
VSELECT select_in 0 PWL(0 0 {select_rise} 0 {select_rise+ramp} {vdd} {select_fall} {vdd} {select_fall+ramp} 0)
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

* chain 7: padl_ccs_1 with the carry on its A1 pairs (C_j = P_j ? C_{j-1} : G_j) from a padl_bufinv_4.
* Each S pair (P_j) is held high by its own padl_bufinv_1, so every stage propagates, and each A0 pair
* (G_j) is on its own padl_bufinv_4 at the side level. Each carry rail carries 3 fF of wire, and the
* last X pair carries the end load.
XCD0 chain_in cd0 cd0n vdd 0 padl_bufinv_4
XCD1 cd1p cd1pn cd1g cd1gn cd0 cd0n cd1 cd1n vdd 0 padl_ccs_1
XCD1P high cd1p cd1pn vdd 0 padl_bufinv_1
XCD1G side cd1g cd1gn vdd 0 padl_bufinv_4
CCD1 cd1 0 {wire}
CCD1N cd1n 0 {wire}
XCD2 cd2p cd2pn cd2g cd2gn cd1 cd1n cd2 cd2n vdd 0 padl_ccs_1
XCD2P high cd2p cd2pn vdd 0 padl_bufinv_1
XCD2G side cd2g cd2gn vdd 0 padl_bufinv_4
CCD2 cd2 0 {wire}
CCD2N cd2n 0 {wire}
XCD3 cd3p cd3pn cd3g cd3gn cd2 cd2n cd3 cd3n vdd 0 padl_ccs_1
XCD3P high cd3p cd3pn vdd 0 padl_bufinv_1
XCD3G side cd3g cd3gn vdd 0 padl_bufinv_4
CCD3 cd3 0 {wire}
CCD3N cd3n 0 {wire}
XCD4 cd4p cd4pn cd4g cd4gn cd3 cd3n cd4 cd4n vdd 0 padl_ccs_1
XCD4P high cd4p cd4pn vdd 0 padl_bufinv_1
XCD4G side cd4g cd4gn vdd 0 padl_bufinv_4
CCD4 cd4 0 {wire}
CCD4N cd4n 0 {wire}
XCD5 cd5p cd5pn cd5g cd5gn cd4 cd4n cd5 cd5n vdd 0 padl_ccs_1
XCD5P high cd5p cd5pn vdd 0 padl_bufinv_1
XCD5G side cd5g cd5gn vdd 0 padl_bufinv_4
CCD5 cd5 0 {wire}
CCD5N cd5n 0 {wire}
XCD6 cd6p cd6pn cd6g cd6gn cd5 cd5n cd6 cd6n vdd 0 padl_ccs_1
XCD6P high cd6p cd6pn vdd 0 padl_bufinv_1
XCD6G side cd6g cd6gn vdd 0 padl_bufinv_4
CCD6 cd6 0 {wire}
CCD6N cd6n 0 {wire}
XCD7 cd7p cd7pn cd7g cd7gn cd6 cd6n cd7 cd7n vdd 0 padl_ccs_1
XCD7P high cd7p cd7pn vdd 0 padl_bufinv_1
XCD7G side cd7g cd7gn vdd 0 padl_bufinv_4
CCD7 cd7 0 {wire}
CCD7N cd7n 0 {wire}
XCD8 cd8p cd8pn cd8g cd8gn cd7 cd7n cd8 cd8n vdd 0 padl_ccs_1
XCD8P high cd8p cd8pn vdd 0 padl_bufinv_1
XCD8G side cd8g cd8gn vdd 0 padl_bufinv_4
CCD8 cd8 0 {load}
CCD8N cd8n 0 {load}

* chain 8: padl_ccs_1 with the carry on its S pairs, the paper's form, from a padl_bufinv_1. Each A0
* pair (X_j Y_j) is held low and each A1 pair (X_j + Y_j) high, each on its own padl_bufinv_4, so
* every stage propagates. Each carry rail carries 3 fF of wire, and the last X pair the end load.
XCS0 select_in cs0 cs0n vdd 0 padl_bufinv_1
XCS1 cs0 cs0n cs1g cs1gn cs1t cs1tn cs1 cs1n vdd 0 padl_ccs_1
XCS1G high cs1gn cs1g vdd 0 padl_bufinv_4
XCS1T high cs1t cs1tn vdd 0 padl_bufinv_4
CCS1 cs1 0 {wire}
CCS1N cs1n 0 {wire}
XCS2 cs1 cs1n cs2g cs2gn cs2t cs2tn cs2 cs2n vdd 0 padl_ccs_1
XCS2G high cs2gn cs2g vdd 0 padl_bufinv_4
XCS2T high cs2t cs2tn vdd 0 padl_bufinv_4
CCS2 cs2 0 {wire}
CCS2N cs2n 0 {wire}
XCS3 cs2 cs2n cs3g cs3gn cs3t cs3tn cs3 cs3n vdd 0 padl_ccs_1
XCS3G high cs3gn cs3g vdd 0 padl_bufinv_4
XCS3T high cs3t cs3tn vdd 0 padl_bufinv_4
CCS3 cs3 0 {wire}
CCS3N cs3n 0 {wire}
XCS4 cs3 cs3n cs4g cs4gn cs4t cs4tn cs4 cs4n vdd 0 padl_ccs_1
XCS4G high cs4gn cs4g vdd 0 padl_bufinv_4
XCS4T high cs4t cs4tn vdd 0 padl_bufinv_4
CCS4 cs4 0 {wire}
CCS4N cs4n 0 {wire}
XCS5 cs4 cs4n cs5g cs5gn cs5t cs5tn cs5 cs5n vdd 0 padl_ccs_1
XCS5G high cs5gn cs5g vdd 0 padl_bufinv_4
XCS5T high cs5t cs5tn vdd 0 padl_bufinv_4
CCS5 cs5 0 {wire}
CCS5N cs5n 0 {wire}
XCS6 cs5 cs5n cs6g cs6gn cs6t cs6tn cs6 cs6n vdd 0 padl_ccs_1
XCS6G high cs6gn cs6g vdd 0 padl_bufinv_4
XCS6T high cs6t cs6tn vdd 0 padl_bufinv_4
CCS6 cs6 0 {wire}
CCS6N cs6n 0 {wire}
XCS7 cs6 cs6n cs7g cs7gn cs7t cs7tn cs7 cs7n vdd 0 padl_ccs_1
XCS7G high cs7gn cs7g vdd 0 padl_bufinv_4
XCS7T high cs7t cs7tn vdd 0 padl_bufinv_4
CCS7 cs7 0 {wire}
CCS7N cs7n 0 {wire}
XCS8 cs7 cs7n cs8g cs8gn cs8t cs8tn cs8 cs8n vdd 0 padl_ccs_1
XCS8G high cs8gn cs8g vdd 0 padl_bufinv_4
XCS8T high cs8t cs8tn vdd 0 padl_bufinv_4
CCS8 cs8 0 {load}
CCS8N cs8n 0 {load}

* chain 9: chain 8 at a fan-out of five, as in a group select. The X pair of each stage but the last
* also drives the S pairs of four more padl_ccs_1, held like the chain's stages with each data pair
* on its own padl_bufinv_4, and their X pairs are open. This chain holds 109 of the deck's cells and
* takes about half of its CPU time.
XCF0 select_in cf0 cf0n vdd 0 padl_bufinv_1
XCF1 cf0 cf0n cf1g cf1gn cf1t cf1tn cf1 cf1n vdd 0 padl_ccs_1
XCF1G high cf1gn cf1g vdd 0 padl_bufinv_4
XCF1T high cf1t cf1tn vdd 0 padl_bufinv_4
XCF1L1 cf1 cf1n cf1l1g cf1l1gn cf1l1t cf1l1tn cf1l1 cf1l1n vdd 0 padl_ccs_1
XCF1L1G high cf1l1gn cf1l1g vdd 0 padl_bufinv_4
XCF1L1T high cf1l1t cf1l1tn vdd 0 padl_bufinv_4
XCF1L2 cf1 cf1n cf1l2g cf1l2gn cf1l2t cf1l2tn cf1l2 cf1l2n vdd 0 padl_ccs_1
XCF1L2G high cf1l2gn cf1l2g vdd 0 padl_bufinv_4
XCF1L2T high cf1l2t cf1l2tn vdd 0 padl_bufinv_4
XCF1L3 cf1 cf1n cf1l3g cf1l3gn cf1l3t cf1l3tn cf1l3 cf1l3n vdd 0 padl_ccs_1
XCF1L3G high cf1l3gn cf1l3g vdd 0 padl_bufinv_4
XCF1L3T high cf1l3t cf1l3tn vdd 0 padl_bufinv_4
XCF1L4 cf1 cf1n cf1l4g cf1l4gn cf1l4t cf1l4tn cf1l4 cf1l4n vdd 0 padl_ccs_1
XCF1L4G high cf1l4gn cf1l4g vdd 0 padl_bufinv_4
XCF1L4T high cf1l4t cf1l4tn vdd 0 padl_bufinv_4
CCF1 cf1 0 {wire}
CCF1N cf1n 0 {wire}
XCF2 cf1 cf1n cf2g cf2gn cf2t cf2tn cf2 cf2n vdd 0 padl_ccs_1
XCF2G high cf2gn cf2g vdd 0 padl_bufinv_4
XCF2T high cf2t cf2tn vdd 0 padl_bufinv_4
XCF2L1 cf2 cf2n cf2l1g cf2l1gn cf2l1t cf2l1tn cf2l1 cf2l1n vdd 0 padl_ccs_1
XCF2L1G high cf2l1gn cf2l1g vdd 0 padl_bufinv_4
XCF2L1T high cf2l1t cf2l1tn vdd 0 padl_bufinv_4
XCF2L2 cf2 cf2n cf2l2g cf2l2gn cf2l2t cf2l2tn cf2l2 cf2l2n vdd 0 padl_ccs_1
XCF2L2G high cf2l2gn cf2l2g vdd 0 padl_bufinv_4
XCF2L2T high cf2l2t cf2l2tn vdd 0 padl_bufinv_4
XCF2L3 cf2 cf2n cf2l3g cf2l3gn cf2l3t cf2l3tn cf2l3 cf2l3n vdd 0 padl_ccs_1
XCF2L3G high cf2l3gn cf2l3g vdd 0 padl_bufinv_4
XCF2L3T high cf2l3t cf2l3tn vdd 0 padl_bufinv_4
XCF2L4 cf2 cf2n cf2l4g cf2l4gn cf2l4t cf2l4tn cf2l4 cf2l4n vdd 0 padl_ccs_1
XCF2L4G high cf2l4gn cf2l4g vdd 0 padl_bufinv_4
XCF2L4T high cf2l4t cf2l4tn vdd 0 padl_bufinv_4
CCF2 cf2 0 {wire}
CCF2N cf2n 0 {wire}
XCF3 cf2 cf2n cf3g cf3gn cf3t cf3tn cf3 cf3n vdd 0 padl_ccs_1
XCF3G high cf3gn cf3g vdd 0 padl_bufinv_4
XCF3T high cf3t cf3tn vdd 0 padl_bufinv_4
XCF3L1 cf3 cf3n cf3l1g cf3l1gn cf3l1t cf3l1tn cf3l1 cf3l1n vdd 0 padl_ccs_1
XCF3L1G high cf3l1gn cf3l1g vdd 0 padl_bufinv_4
XCF3L1T high cf3l1t cf3l1tn vdd 0 padl_bufinv_4
XCF3L2 cf3 cf3n cf3l2g cf3l2gn cf3l2t cf3l2tn cf3l2 cf3l2n vdd 0 padl_ccs_1
XCF3L2G high cf3l2gn cf3l2g vdd 0 padl_bufinv_4
XCF3L2T high cf3l2t cf3l2tn vdd 0 padl_bufinv_4
XCF3L3 cf3 cf3n cf3l3g cf3l3gn cf3l3t cf3l3tn cf3l3 cf3l3n vdd 0 padl_ccs_1
XCF3L3G high cf3l3gn cf3l3g vdd 0 padl_bufinv_4
XCF3L3T high cf3l3t cf3l3tn vdd 0 padl_bufinv_4
XCF3L4 cf3 cf3n cf3l4g cf3l4gn cf3l4t cf3l4tn cf3l4 cf3l4n vdd 0 padl_ccs_1
XCF3L4G high cf3l4gn cf3l4g vdd 0 padl_bufinv_4
XCF3L4T high cf3l4t cf3l4tn vdd 0 padl_bufinv_4
CCF3 cf3 0 {wire}
CCF3N cf3n 0 {wire}
XCF4 cf3 cf3n cf4g cf4gn cf4t cf4tn cf4 cf4n vdd 0 padl_ccs_1
XCF4G high cf4gn cf4g vdd 0 padl_bufinv_4
XCF4T high cf4t cf4tn vdd 0 padl_bufinv_4
XCF4L1 cf4 cf4n cf4l1g cf4l1gn cf4l1t cf4l1tn cf4l1 cf4l1n vdd 0 padl_ccs_1
XCF4L1G high cf4l1gn cf4l1g vdd 0 padl_bufinv_4
XCF4L1T high cf4l1t cf4l1tn vdd 0 padl_bufinv_4
XCF4L2 cf4 cf4n cf4l2g cf4l2gn cf4l2t cf4l2tn cf4l2 cf4l2n vdd 0 padl_ccs_1
XCF4L2G high cf4l2gn cf4l2g vdd 0 padl_bufinv_4
XCF4L2T high cf4l2t cf4l2tn vdd 0 padl_bufinv_4
XCF4L3 cf4 cf4n cf4l3g cf4l3gn cf4l3t cf4l3tn cf4l3 cf4l3n vdd 0 padl_ccs_1
XCF4L3G high cf4l3gn cf4l3g vdd 0 padl_bufinv_4
XCF4L3T high cf4l3t cf4l3tn vdd 0 padl_bufinv_4
XCF4L4 cf4 cf4n cf4l4g cf4l4gn cf4l4t cf4l4tn cf4l4 cf4l4n vdd 0 padl_ccs_1
XCF4L4G high cf4l4gn cf4l4g vdd 0 padl_bufinv_4
XCF4L4T high cf4l4t cf4l4tn vdd 0 padl_bufinv_4
CCF4 cf4 0 {wire}
CCF4N cf4n 0 {wire}
XCF5 cf4 cf4n cf5g cf5gn cf5t cf5tn cf5 cf5n vdd 0 padl_ccs_1
XCF5G high cf5gn cf5g vdd 0 padl_bufinv_4
XCF5T high cf5t cf5tn vdd 0 padl_bufinv_4
XCF5L1 cf5 cf5n cf5l1g cf5l1gn cf5l1t cf5l1tn cf5l1 cf5l1n vdd 0 padl_ccs_1
XCF5L1G high cf5l1gn cf5l1g vdd 0 padl_bufinv_4
XCF5L1T high cf5l1t cf5l1tn vdd 0 padl_bufinv_4
XCF5L2 cf5 cf5n cf5l2g cf5l2gn cf5l2t cf5l2tn cf5l2 cf5l2n vdd 0 padl_ccs_1
XCF5L2G high cf5l2gn cf5l2g vdd 0 padl_bufinv_4
XCF5L2T high cf5l2t cf5l2tn vdd 0 padl_bufinv_4
XCF5L3 cf5 cf5n cf5l3g cf5l3gn cf5l3t cf5l3tn cf5l3 cf5l3n vdd 0 padl_ccs_1
XCF5L3G high cf5l3gn cf5l3g vdd 0 padl_bufinv_4
XCF5L3T high cf5l3t cf5l3tn vdd 0 padl_bufinv_4
XCF5L4 cf5 cf5n cf5l4g cf5l4gn cf5l4t cf5l4tn cf5l4 cf5l4n vdd 0 padl_ccs_1
XCF5L4G high cf5l4gn cf5l4g vdd 0 padl_bufinv_4
XCF5L4T high cf5l4t cf5l4tn vdd 0 padl_bufinv_4
CCF5 cf5 0 {wire}
CCF5N cf5n 0 {wire}
XCF6 cf5 cf5n cf6g cf6gn cf6t cf6tn cf6 cf6n vdd 0 padl_ccs_1
XCF6G high cf6gn cf6g vdd 0 padl_bufinv_4
XCF6T high cf6t cf6tn vdd 0 padl_bufinv_4
XCF6L1 cf6 cf6n cf6l1g cf6l1gn cf6l1t cf6l1tn cf6l1 cf6l1n vdd 0 padl_ccs_1
XCF6L1G high cf6l1gn cf6l1g vdd 0 padl_bufinv_4
XCF6L1T high cf6l1t cf6l1tn vdd 0 padl_bufinv_4
XCF6L2 cf6 cf6n cf6l2g cf6l2gn cf6l2t cf6l2tn cf6l2 cf6l2n vdd 0 padl_ccs_1
XCF6L2G high cf6l2gn cf6l2g vdd 0 padl_bufinv_4
XCF6L2T high cf6l2t cf6l2tn vdd 0 padl_bufinv_4
XCF6L3 cf6 cf6n cf6l3g cf6l3gn cf6l3t cf6l3tn cf6l3 cf6l3n vdd 0 padl_ccs_1
XCF6L3G high cf6l3gn cf6l3g vdd 0 padl_bufinv_4
XCF6L3T high cf6l3t cf6l3tn vdd 0 padl_bufinv_4
XCF6L4 cf6 cf6n cf6l4g cf6l4gn cf6l4t cf6l4tn cf6l4 cf6l4n vdd 0 padl_ccs_1
XCF6L4G high cf6l4gn cf6l4g vdd 0 padl_bufinv_4
XCF6L4T high cf6l4t cf6l4tn vdd 0 padl_bufinv_4
CCF6 cf6 0 {wire}
CCF6N cf6n 0 {wire}
XCF7 cf6 cf6n cf7g cf7gn cf7t cf7tn cf7 cf7n vdd 0 padl_ccs_1
XCF7G high cf7gn cf7g vdd 0 padl_bufinv_4
XCF7T high cf7t cf7tn vdd 0 padl_bufinv_4
XCF7L1 cf7 cf7n cf7l1g cf7l1gn cf7l1t cf7l1tn cf7l1 cf7l1n vdd 0 padl_ccs_1
XCF7L1G high cf7l1gn cf7l1g vdd 0 padl_bufinv_4
XCF7L1T high cf7l1t cf7l1tn vdd 0 padl_bufinv_4
XCF7L2 cf7 cf7n cf7l2g cf7l2gn cf7l2t cf7l2tn cf7l2 cf7l2n vdd 0 padl_ccs_1
XCF7L2G high cf7l2gn cf7l2g vdd 0 padl_bufinv_4
XCF7L2T high cf7l2t cf7l2tn vdd 0 padl_bufinv_4
XCF7L3 cf7 cf7n cf7l3g cf7l3gn cf7l3t cf7l3tn cf7l3 cf7l3n vdd 0 padl_ccs_1
XCF7L3G high cf7l3gn cf7l3g vdd 0 padl_bufinv_4
XCF7L3T high cf7l3t cf7l3tn vdd 0 padl_bufinv_4
XCF7L4 cf7 cf7n cf7l4g cf7l4gn cf7l4t cf7l4tn cf7l4 cf7l4n vdd 0 padl_ccs_1
XCF7L4G high cf7l4gn cf7l4g vdd 0 padl_bufinv_4
XCF7L4T high cf7l4t cf7l4tn vdd 0 padl_bufinv_4
CCF7 cf7 0 {wire}
CCF7N cf7n 0 {wire}
XCF8 cf7 cf7n cf8g cf8gn cf8t cf8tn cf8 cf8n vdd 0 padl_ccs_1
XCF8G high cf8gn cf8g vdd 0 padl_bufinv_4
XCF8T high cf8t cf8tn vdd 0 padl_bufinv_4
CCF8 cf8 0 {load}
CCF8N cf8n 0 {load}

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
foreach chain su sb da pa cd
  meas tran {$chain}_s0_rise trig v({$chain}2) val=$&half td=100p rise=1 targ v({$chain}6) val=$&half td=100p rise=1
  meas tran {$chain}_s0_fall trig v({$chain}2) val=$&half td=2.0n fall=1 targ v({$chain}6) val=$&half td=2.0n fall=1
  meas tran {$chain}_s1_rise trig v({$chain}2) val=$&half td=5.8n rise=1 targ v({$chain}6) val=$&half td=5.8n rise=1
  meas tran {$chain}_s1_fall trig v({$chain}2) val=$&half td=7.7n fall=1 targ v({$chain}6) val=$&half td=7.7n fall=1
end

* span stages 3 to 6 of the chains with the carry on the select pair, after each input edge
foreach chain cs cf
  meas tran {$chain}_rise trig v({$chain}2) val=$&half td=100p rise=1 targ v({$chain}6) val=$&half td=100p rise=1
  meas tran {$chain}_fall trig v({$chain}2) val=$&half td=4.8n fall=1 targ v({$chain}6) val=$&half td=4.8n fall=1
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
