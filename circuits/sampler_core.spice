.subckt sampler_core inp inn botp botn sump sumn trk ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd vss

* BOOTSTRAP DRIVERS
* One a side. Their outputs are ports, so that the multiplexer's channel gates
* can share them.
Xdrvp trk ckn_p dlyn_p ready_p ready3_p vdd vss bootstrap_driver
Xdrvn trk ckn_n dlyn_n ready_n ready3_n vdd vss bootstrap_driver

* INPUT SWITCHES
Xswp inp botp vdd ckn_p dlyn_p ready_p ready3_p vdd vss bootstrap_gate
Xswn inn botn vdd ckn_n dlyn_n ready_n ready3_n vdd vss bootstrap_gate

* SAMPLING CAPACITORS
* Each side is two equal units, which stays inside the 30 um MIM limit and
* leaves the array ready for a common-centroid placement.
XCsp1 sump botp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs
XCsp2 sump botp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs
XCsn1 sumn botn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs
XCsn2 sumn botn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs

.ends
