* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
.include bias.inc

* DEVICE UNDER TEST
Xdut in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n outp outn trk trke hld trim4 trim3 trim2 trim1 trim0 half quarter ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 short vdd 0 mux_sample_hold

* HOST ADC SAMPLING CAPACITORS
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
