.subckt flip_switches botp botn sump sumn outp outn vcmi trk trke hld vdd vss

* CLOCK BUFFERS
XMtrkeN trke_bar trke vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87 $ 0.25 pF of S2 gates, about 0.2 ns edge at ss_cold
XMtrkeP trke_bar trke vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 $ twice the nfet for a centred trip point

XMtrk1N trk_bar trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ S4 gates are a few fF
XMtrk1P trk_bar trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
XMtrk2N trk_buf trk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ S4 gates are a few fF
XMtrk2P trk_buf trk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet

XMhld1N hld_bar hld vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 pF of S3 pfet gates, 0.2 ns edge at ss_cold
XMhld1P hld_bar hld vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet
XMhld2N hld_buf hld_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ S3 nfet gates, 50 fF
XMhld2P hld_buf hld_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* S2 TOP PLATES TO VCMI
* S2 sits in series with the source and the input switch while the charge is
* sampled, so its resistance must stay small against theirs at every corner.
XMs2p sump trke_bar vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=6.525 pd=40.32 ps=50.9 $ under 600 ohm at ss_cold, below the 500 ohm source plus the input switch
XMs2n sumn trke_bar vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=6.525 pd=40.32 ps=50.9 $ same as XMs2p

* S3 BOTTOM PLATES TO OUTPUTS
* The on-resistance sits in the hold loop in series with Cs. At tt it is 160 ohm at
* mid-scale and 85 C, where the noise bench reads x = 0.13, and peaks at 270 ohm over
* the output range at 27 C (x = 0.25 with gm1 = 0.456 mS). At ss_cold it peaks at
* 725 ohm near 0.88 V.
XMs3pN botp hld_buf outp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ keeps the ss_cold peak under 1 kohm
XMs3pP botp hld_bar outp vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ twice the nfet, covers the upper half of the range
XMs3nN botn hld_buf outn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same as XMs3pN
XMs3nP botn hld_bar outn vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same as XMs3pP

* S4 OUTPUT SHORT
XMs4N outp trk_buf outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.2 kohm at VDD/2 at ss_cold, 10 ns with the output loads
XMs4P outp trk_bar outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* WIRE LOADS
Cwbotp botp vss 20f
Cwbotn botn vss 20f
Cwsump sump vss 20f
Cwsumn sumn vss 20f
Cwoutp outp vss 20f
Cwoutn outn vss 20f
Cwvcmi vcmi vss 20f
Cwtrk trk vss 20f
Cwtrke trke vss 20f
Cwhld hld vss 20f
Cwvdd vdd vss 20f
Cwtrke_bar trke_bar vss 5f
Cwtrk_bar trk_bar vss 5f
Cwtrk_buf trk_buf vss 5f
Cwhld_bar hld_bar vss 5f
Cwhld_buf hld_buf vss 5f

.ends
