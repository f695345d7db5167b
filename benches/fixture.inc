* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
.include bias.inc

* DEVICE UNDER TEST
Xdut inp inn outp outn trk trke hld trim4 trim3 trim2 trim1 trim0 half quarter ibias ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd 0 sample_hold

* HOST ADC SAMPLING CAPACITORS
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
