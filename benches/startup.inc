* SUPPLY RAMP
Vsupply vdd 0 pwl(0 0 1u {vdd})

* DEVICE UNDER TEST AND HOST LOAD
Xdut inp inn outp outn trk trke hld trim4 trim3 trim2 trim1 trim0 half quarter ibias ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd 0 sample_hold
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.include clocks.inc

* INPUTS THROUGH 500 OHM, SHORTED AT VDD/2 OF THE RAMP
Vsig sig 0 pwl(0 0 1u {vdd/2})
Rsp sig inp 500
Rsn sig inn 500

* TRIM AT THE CENTRE CODE, FROM THE HOST SUPPLY
Vtrim4 trim4 0 0
Vtrim3 trim3 0 pwl(0 0 1u {vdd})
Vtrim2 trim2 0 pwl(0 0 1u {vdd})
Vtrim1 trim1 0 pwl(0 0 1u {vdd})
Vtrim0 trim0 0 pwl(0 0 1u {vdd})
Vhalf half 0 pwl(0 0 1u {vdd})
Vquarter quarter 0 pwl(0 0 1u {vdd})

* KLU solves the same matrix as the default sparse solver in less time.
.options reltol=1e-4 klu
