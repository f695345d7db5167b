.subckt ota inp inn outp outn cmfb foldp foldn vbn ibias vdd vss

* INPUT PAIR
XMINP foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.7 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ weak inversion, gm1 sets GBW and the trim step
XMINN foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.7 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ weak inversion, gm1 sets GBW and the trim step

* TAIL
* Every current mirror below is built from separate copies of one finger, because
* the corner Vt shift of the models follows the drawn width of each instance.
XMTAIL tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 fingers, 40 uA
XMTAIL1 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL2 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL3 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL4 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL5 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL6 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL7 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL8 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL9 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL10 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL11 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL12 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL13 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL14 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL15 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLDING SOURCES
* Each folding node is fed by two groups mirrored from their own replica legs,
* so the half tail, the sink and the DAC common mode are all whole-finger ratios.
XMFP foldp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 fingers, 8x the tail leg
XMFP1 foldp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP2 foldp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP3 foldp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP4 foldp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP5 foldp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP6 foldp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP7 foldp vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFSP foldp vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 6 fingers, 6x the sink leg
XMFSP1 foldp vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFSP2 foldp vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFSP3 foldp vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFSP4 foldp vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFSP5 foldp vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN foldn vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 fingers, 8x the tail leg
XMFN1 foldn vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN2 foldn vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN3 foldn vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN4 foldn vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN5 foldn vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN6 foldn vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN7 foldn vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFSN foldn vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 6 fingers, 6x the sink leg
XMFSN1 foldn vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFSN2 foldn vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFSN3 foldn vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFSN4 foldn vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFSN5 foldn vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS CASCODES
XMCP outp vcp foldp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=3 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ Vdsat 0.12 V at 15 uA, room at the 1.16 V output
XMCN outn vcp foldn vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=3 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ Vdsat 0.12 V at 15 uA, room at the 1.16 V output

* NMOS CASCODES
XMKP outp ibias sinkp vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ Vdsat 0.09 V at 15 uA, room at the 0.46 V output
XMKN outn ibias sinkn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ Vdsat 0.09 V at 15 uA, room at the 0.46 V output

* COMMON-MODE SINKS
XMSP sinkp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 fingers, 1.5x reference
XMSP1 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP2 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP3 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP4 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP5 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN sinkn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 fingers, 1.5x reference
XMSN1 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN2 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN3 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN4 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN5 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT LOAD
* The hold noise falls as the output load rises, and settling has the margin to pay for it.
XCLP outp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit, two per output for the noise band limit
XCLP1 outp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ second unit
XCLN outn vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit, two per output for the noise band limit
XCLN1 outn vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ second unit

* REFERENCE AND NMOS CASCODE BIAS
* The bias current enters at the cascode gate, and the drop across XRN puts
* the reference drain at the sink drain voltage.
XRN ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=26 $ sets the sink Vds
XMRC vbn ibias refmid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode density at 10 uA
XMREF refmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 fingers, 10 uA at Vov near 0.13 V, L for flicker
XMREF1 refmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREF2 refmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREF3 refmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINK LEG
XMBC vbps ibias pbiasmid vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ reference drain voltage at 2.5 uA
XMB pbiasmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one reference finger
XMPRC vbps vcp prmid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode density at 2.5 uA
XMPR prmid vbps vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one folding source finger

* TAIL AND DAC LEG
* A tail finger sits under a 1/16 copy of the input pair with its gates on the
* inputs, so it follows the tail Vds over the input common mode. Two DAC units
* stand for the 16 that the DAC draws from each folding node. One sits behind a
* copy of the steering switch, the other closes the leg through the cascode,
* which only has room for it at ss_cold.
XMBT tailrep vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tail finger
XMRIP prmidt inp tailrep vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair density
XMRIN prmidt inn tailrep vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair density
XMDA vbpt vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ DAC unit
XMDS prmidt vdd cellrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DAC steering switch, held on
XMDB cellrep vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ DAC unit
XMPRCT vbpt vcp prmidt vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=5 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ output cascode Vgs at one DAC unit
XMPRT prmidt vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one folding source finger

* START-UP
* Only one DAC unit discharges the folding source gates, which would hold vbpt
* near vdd for about 10 us after power-up. While prmidt is low, kick is high and
* two reference fingers pull vbpt down. In operation prmidt is within 0.25 V of
* vdd, so XMSENSE is off and the circuit draws no current.
XMSENSE kick prmidt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off at the running Vsg of 0.25 V
XMSENSELOAD kick vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one reference finger, releases XMKICK in under 10 ns to limit the vbpt overshoot
XMKICK vbpt kick kickmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt for low leakage
XMKICKSRC kickmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 fingers, 5 uA settles vbpt within 0.3 us
XMKICKSRC1 kickmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS CASCODE BIAS
* The folding source Vds is set by the drop across XRQ. The diode XMQ
* matches the cascode Vgs, so the setting holds across the Vt corners.
XRQ vdd cascref vss sky130_fd_pr__res_high_po w=0.35 l=85 $ 0.23 V at 2.5 uA
XMQ vcp vcp cascref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode density at 2.5 uA
XMQS vcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one reference finger

* WIRE LOADS
Cwinp inp vss 20f
Cwinn inn vss 20f
Cwoutp outp vss 20f
Cwoutn outn vss 20f
Cwcmfb cmfb vss 20f
Cwfoldp foldp vss 20f
Cwfoldn foldn vss 20f
Cwvbn vbn vss 20f
Cwibias ibias vss 20f
Cwtail tail vss 5f
Cwsinkp sinkp vss 5f
Cwsinkn sinkn vss 5f
Cwvbps vbps vss 5f
Cwvbpt vbpt vss 5f
Cwvcp vcp vss 5f
Cwrefmid refmid vss 5f
Cwpbiasmid pbiasmid vss 5f
Cwprmid prmid vss 5f
Cwprmidt prmidt vss 5f
Cwtailrep tailrep vss 5f
Cwcellrep cellrep vss 5f
Cwcascref cascref vss 5f
Cwkick kick vss 5f
Cwkickmid kickmid vss 5f
.ends
