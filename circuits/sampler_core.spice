.subckt sampler_core inp inn botp botn sump sumn trk vdd vss

* INPUT SWITCHES
Xswp inp botp trk vdd vss bootstrap_switch
Xswn inn botn trk vdd vss bootstrap_switch

* SAMPLING CAPACITORS
* Each side is two equal units, which stays inside the 30 um MIM limit and
* leaves the array ready for a common-centroid placement.
XCsp1 sump botp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs
XCsp2 sump botp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs
XCsn1 sumn botn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs
XCsn2 sumn botn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs

.ends
