.subckt trim_dac foldp foldn trim4 trim3 trim2 trim1 trim0 half quarter vbn vdd vss

* INPUT BUFFERS
XMBUFN4A bit4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFP4A bit4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFN4B bit4 bit4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFP4B bit4 bit4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFN3A bit3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFP3A bit3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFN3B bit3 bit3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFP3B bit3 bit3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFN2A bit2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFP2A bit2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFN2B bit2 bit2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFP2B bit2 bit2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFN1A bit1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFP1A bit1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFN1B bit1 bit1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFP1B bit1 bit1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFN0A bit0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFP0A bit0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFN0B bit0 bit0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFP0B bit0 bit0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFNhA bithb half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFPhA bithb half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size
XMBUFNhB bith bithb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMBUFPhB bith bithb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size

* UNIT CURRENT SINKS
* Every bit is built from separate copies of one unit device, because the
* model's Vt shift depends on the drawn width and a wide device would not scale.
XMUNIT4A cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4B cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4C cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4D cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4E cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4F cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4G cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4H cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4I cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4J cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4K cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4L cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4M cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4N cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4O cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT4P cell4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT3A cell3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT3B cell3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT3C cell3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT3D cell3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT3E cell3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT3F cell3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT3G cell3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT3H cell3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT2A cell2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT2B cell2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT2C cell2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT2D cell2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT1A cell1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT1B cell1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
XMUNIT0A cell0 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, sets the LSB at tt
* Each half cell is two units in series. One is steered like the bits and one
* always feeds foldn, so the common-mode current stays at 16 units per side.
XMUNITHA cellha vbn halfa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, half cell top
XMUNITHB halfa vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, half cell bottom
XMUNITFA cellfix vbn halffix vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, fixed half cell top
XMUNITFB halffix vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, fixed half cell bottom

* STEERING SWITCHES
XMSTEERN4 foldn bit4 cell4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=16 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ same density as the unit switch
XMSTEERP4 foldp bit4b cell4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=16 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ same density as the unit switch
XMSTEERN3 foldn bit3 cell3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ same density as the unit switch
XMSTEERP3 foldp bit3b cell3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ same density as the unit switch
XMSTEERN2 foldn bit2 cell2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same density as the unit switch
XMSTEERP2 foldp bit2b cell2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same density as the unit switch
XMSTEERN1 foldn bit1 cell1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same density as the unit switch
XMSTEERP1 foldp bit1b cell1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same density as the unit switch
XMSTEERN0 foldn bit0 cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMSTEERP0 foldp bit0b cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMSTEERNH foldn bith cellha vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMSTEERPH foldp bithb cellha vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMSTEERF foldn vdd cellfix vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, same drop as a steering switch

* WIRE LOADS
Cwfoldp foldp vss 20f
Cwfoldn foldn vss 20f
Cwtrim4 trim4 vss 20f
Cwtrim3 trim3 vss 20f
Cwtrim2 trim2 vss 20f
Cwtrim1 trim1 vss 20f
Cwtrim0 trim0 vss 20f
Cwhalf half vss 20f
Cwvbn vbn vss 20f
Cwbit4 bit4 vss 5f
Cwbit4b bit4b vss 5f
Cwcell4 cell4 vss 5f
Cwbit3 bit3 vss 5f
Cwbit3b bit3b vss 5f
Cwcell3 cell3 vss 5f
Cwbit2 bit2 vss 5f
Cwbit2b bit2b vss 5f
Cwcell2 cell2 vss 5f
Cwbit1 bit1 vss 5f
Cwbit1b bit1b vss 5f
Cwcell1 cell1 vss 5f
Cwbit0 bit0 vss 5f
Cwbit0b bit0b vss 5f
Cwcell0 cell0 vss 5f
Cwbith bith vss 5f
Cwbithb bithb vss 5f
Cwcellha cellha vss 5f
Cwhalfa halfa vss 5f
Cwcellfix cellfix vss 5f
Cwhalffix halffix vss 5f
.ends
