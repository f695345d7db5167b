.subckt channel_mux in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n outp outn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 short ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd vss

* CHANNEL GATES
* Each channel is a bootstrapped gate cell a side on the driver outputs of that
* side, with its own bootstrap capacitor. A deselected cell holds its gate at vss.
Xchp0 in0p outp sel0 ckn_p dlyn_p ready_p ready3_p vdd vss bootstrap_gate
Xchn0 in0n outn sel0 ckn_n dlyn_n ready_n ready3_n vdd vss bootstrap_gate
Xchp1 in1p outp sel1 ckn_p dlyn_p ready_p ready3_p vdd vss bootstrap_gate
Xchn1 in1n outn sel1 ckn_n dlyn_n ready_n ready3_n vdd vss bootstrap_gate
Xchp2 in2p outp sel2 ckn_p dlyn_p ready_p ready3_p vdd vss bootstrap_gate
Xchn2 in2n outn sel2 ckn_n dlyn_n ready_n ready3_n vdd vss bootstrap_gate
Xchp3 in3p outp sel3 ckn_p dlyn_p ready_p ready3_p vdd vss bootstrap_gate
Xchn3 in3n outn sel3 ckn_n dlyn_n ready_n ready3_n vdd vss bootstrap_gate
Xchp4 in4p outp sel4 ckn_p dlyn_p ready_p ready3_p vdd vss bootstrap_gate
Xchn4 in4n outn sel4 ckn_n dlyn_n ready_n ready3_n vdd vss bootstrap_gate
Xchp5 in5p outp sel5 ckn_p dlyn_p ready_p ready3_p vdd vss bootstrap_gate
Xchn5 in5n outn sel5 ckn_n dlyn_n ready_n ready3_n vdd vss bootstrap_gate
Xchp6 in6p outp sel6 ckn_p dlyn_p ready_p ready3_p vdd vss bootstrap_gate
Xchn6 in6n outn sel6 ckn_n dlyn_n ready_n ready3_n vdd vss bootstrap_gate
Xchp7 in7p outp sel7 ckn_p dlyn_p ready_p ready3_p vdd vss bootstrap_gate
Xchn7 in7n outn sel7 ckn_n dlyn_n ready_n ready3_n vdd vss bootstrap_gate

* SHORT
* Joins the two outputs while every channel is deselected, for the power-up trim.
XMshortn outp short outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the trim runs through it, small for low off-state loading of the outputs
XMshortp outp short_bar outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet, shortest pfet_01v8_lvt of the kit
XMsin short_bar short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static
XMsip short_bar short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static

* SHORT COMMON MODE
* The joined outputs are tied to VDD/2 by a divider that draws current only
* while the short is selected. Left floating, the pair started at 0 V after
* power-up and rose about 20 mV a cycle, because every track takes the bootstrap
* capacitor's bottom-plate charge from it, so the trim ran far from the input range.
* Each output has its own tie, because the divider's recovery current after that
* charge, passed from one output to the other through the short, left 0.7 mV
* across it at the sampling instant at ss_cold, which the trim then kept.
XMcmtop cm_top short_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; header, off with the short
XRcm1 cm_top cm vss sky130_fd_pr__res_high_po w=0.35 l=50 ; about 50 kohm, 18 uA while the short is selected
XRcm2 cm cm_bottom vss sky130_fd_pr__res_high_po w=0.35 l=50 ; equal to XRcm1
XMcmbottom cm_bottom short vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; footer, off with the short
XMcmpn outp short cm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the short
XMcmpp outp short_bar cm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the short
XMcmnn outn short cm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to the tie of outp
XMcmnp outn short_bar cm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal to the tie of outp

* WIRE LOADS
* Estimates until the multiplexer is drawn: eight gate cells in a column of about
* 400 um a side, each output rail and each driver net running its length in
* metal 2 at about 0.1 fF/um, and the link to the sampler.
Cwoutp outp vss 50f
Cwoutn outn vss 50f
Cwcknp ckn_p vss 40f
Cwdlynp dlyn_p vss 40f
Cwreadyp ready_p vss 40f
Cwready3p ready3_p vss 40f
Cwcknn ckn_n vss 40f
Cwdlynn dlyn_n vss 40f
Cwreadyn ready_n vss 40f
Cwready3n ready3_n vss 40f

.ends
