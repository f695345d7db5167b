.subckt ota inp inn outp outn cmfb foldp foldn vbn ibias vdd vss

* INPUT PAIR
XMINP foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.7 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ weak inversion, gm1 sets GBW and the trim step
XMINN foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.7 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ weak inversion, gm1 sets GBW and the trim step
XMTAIL tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=16 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ 4x reference, 40 uA

* FOLDING SOURCES
XMFP foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 15/2 of the replica, 35 uA plus the trim current
XMFN foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 15/2 of the replica, 35 uA plus the trim current

* PMOS CASCODES
XMCP outp vcp foldp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=3 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ Vdsat 0.12 V at 15 uA, room at the 1.16 V output
XMCN outn vcp foldn vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=3 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ Vdsat 0.12 V at 15 uA, room at the 1.16 V output

* NMOS CASCODES
XMKP outp ibias sinkp vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ Vdsat 0.09 V at 15 uA, room at the 0.46 V output
XMKN outn ibias sinkn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ Vdsat 0.09 V at 15 uA, room at the 0.46 V output

* COMMON-MODE SINKS
XMSP sinkp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.5x reference, same density and L
XMSN sinkn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.5x reference, same density and L

* OUTPUT LOAD
XCLP outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF noise band limit
XCLN outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF noise band limit

* REFERENCE AND NMOS CASCODE BIAS
* The bias current enters at the cascode gate, and the drop across XRN puts
* the reference drain at the sink drain voltage.
XRN ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=26 $ sets the sink Vds
XMRC vbn ibias refmid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode density at 10 uA
XMREF refmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA at Vov near 0.13 V, L for flicker

* FOLDING SOURCE BIAS
XMBC vbp ibias pbiasmid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode density at 5 uA
XMB pbiasmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the reference, 5 uA
XMPRC vbp vcp prmid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode density at 5 uA
XMPR prmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ folding source density at 5 uA

* PMOS CASCODE BIAS
* The folding source Vds is set by the drop across XRQ. The diode XMQ
* matches the cascode Vgs, so the setting holds across the Vt corners.
XRQ vdd cascref vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 0.23 V at 5 uA
XMQ vcp vcp cascref vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode density at 5 uA
XMQS vcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the reference, 5 uA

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
Cwvbp vbp vss 5f
Cwvcp vcp vss 5f
Cwrefmid refmid vss 5f
Cwpbiasmid pbiasmid vss 5f
Cwprmid prmid vss 5f
Cwcascref cascref vss 5f
.ends
