.subckt tg_sampler_core inp inn botp botn sump sumn trk ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd vss
* The bootstrap driver ports of sampler_core stay open here.

* CLOCK BUFFERS
XMc1n trk_bar trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small load on trk
XMc1p trk_bar trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small load on trk
XMc2n on trk_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 0.2 pF of nfet gates
XMc2p on trk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet
XMc3n on_bar on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.35 pF of pfet gates
XMc3p on_bar on vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the nfet

* INPUT SWITCHES
* Plain transmission gates with the bodies on the rails. Top plates are sampled
* first, so the nfet opening one inverter ahead of the pfet does not matter.
XMnp inp on botp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; four times the bootstrapped main device, sized on the track path alone for about 70 dB at tt and 1.8 V
XMpp inp on_bar botp vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; twice the nfet, about equal Ron at the two ends of the input range at 1.8 V
XMnn inn on botn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; same as XMnp
XMpn inn on_bar botn vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; same as XMpp

* SAMPLING CAPACITORS
XCsp1 sump botp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs
XCsp2 sump botp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs
XCsn1 sumn botn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs
XCsn2 sumn botn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 ; 1.50 pF at tt, half of Cs

* WIRE LOADS
Cwinp inp vss 20f
Cwinn inn vss 20f
Cwbotp botp vss 20f
Cwbotn botn vss 20f
Cwsump sump vss 20f
Cwsumn sumn vss 20f
Cwtrk trk vss 5f
Cwtrk_bar trk_bar vss 5f
Cwon on vss 10f
Cwon_bar on_bar vss 10f

.ends
