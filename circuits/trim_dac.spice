.subckt trim_dac foldp foldn trim4 trim3 trim2 trim1 trim0 half quarter vbn vdd vss

* INPUT INVERTERS
XMNBIT4 bit4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPBIT4 bit4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNBIT2 bit2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPBIT2 bit2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNBIT0 bit0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPBIT0 bit0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNHALF halfb half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPHALF halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNQUARTER quarterb quarter vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPQUARTER quarterb quarter vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size

* ROW AND COLUMN DECODE
* Rows count trim4 trim3 and columns trim2 trim1. Row r is on for a row code of
* at least r, and column j for a column code of at least j. Row 2 and column 2
* are trim4 and trim2 themselves.
XMNROW1A row1b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMNROW1B row1b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPROW1A row1b_mid trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMPROW1B row1b trim3 row1b_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNROW1 row1 row1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPROW1 row1 row1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNROW3A row3b trim4 row3b_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMNROW3B row3b_mid trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPROW3A row3b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMPROW3B row3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNROW3 row3 row3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPROW3 row3 row3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNCOL1A col1b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMNCOL1B col1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPCOL1A col1b_mid trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMPCOL1B col1b trim1 col1b_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNCOL1 col1 col1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPCOL1 col1 col1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNCOL3A col3b trim2 col3b_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMNCOL3B col3b_mid trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPCOL3A col3b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMPCOL3B col3b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMNCOL3 col3 col3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMPCOL3 col3 col3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size

* UNIT CURRENT SINKS
* Every unit is a separate copy of one device, since the corner Vt shift of the
* models follows the drawn width. At 1.2 um that shift is close to the one of the
* 4 um reference fingers, so the span follows gm1 alone over the corners.
XMU1A cell1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU1B cell1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU2A cell2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU2B cell2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU3A cell3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU3B cell3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU4A branch1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU4B branch1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU5A cell5 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU5B cell5 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU6A cell6 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU6B cell6 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU7A cell7 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU7B cell7 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU8A branch2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU8B branch2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU9A cell9 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU9B cell9 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU10A cell10 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU10B cell10 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU11A cell11 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU11B cell11 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU12A branch3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU12B branch3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU13A cell13 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU13B cell13 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU14A cell14 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU14B cell14 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU15A cell15 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU15B cell15 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um tracks the reference fingers, 18 um long sets the span
XMU0 cell0 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ LSB unit
* The half cell is two units in series and each quarter cell four, so they
* follow the unit. The fixed quarter always feeds foldn and pairs with the
* steered one, so the common-mode current stays at 16 units per side.
XMUHA cellh vbn cellh1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half cell, 1 of 2 in series
XMUHB cellh1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half cell, 2 of 2 in series
XMUQA cellq vbn cellq1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ quarter cell, 1 of 4 in series
XMUQB cellq1 vbn cellq2 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ quarter cell, 2 of 4 in series
XMUQC cellq2 vbn cellq3 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ quarter cell, 3 of 4 in series
XMUQD cellq3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ quarter cell, 4 of 4 in series
XMUFA cellf vbn cellf1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fixed quarter cell, 1 of 4 in series
XMUFB cellf1 vbn cellf2 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fixed quarter cell, 2 of 4 in series
XMUFC cellf2 vbn cellf3 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fixed quarter cell, 3 of 4 in series
XMUFD cellf3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fixed quarter cell, 4 of 4 in series

* SEGMENT SWITCHES
* Node branchR feeds foldn for a row code of at least R, else foldp. Segment 4R
* sits on branchR itself. Segment 4R+j (j = 1 to 3) goes to branchR when column
* j is on, else to branchR+1, so it is on for a row code above R, or equal to R
* with a column code of at least j. foldn and foldp stand in for branch0 and
* branch4.
XMSN1 foldn col1 cell1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP1 branch1 col1b cell1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN2 foldn trim2 cell2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP2 branch1 bit2b cell2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN3 foldn col3 cell3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP3 branch1 col3b cell3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN5 branch1 col1 cell5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP5 branch2 col1b cell5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN6 branch1 trim2 cell6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP6 branch2 bit2b cell6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN7 branch1 col3 cell7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP7 branch2 col3b cell7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN9 branch2 col1 cell9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP9 branch3 col1b cell9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN10 branch2 trim2 cell10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP10 branch3 bit2b cell10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN11 branch2 col3 cell11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP11 branch3 col3b cell11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN13 branch3 col1 cell13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP13 foldp col1b cell13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN14 branch3 trim2 cell14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP14 foldp bit2b cell14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSN15 branch3 col3 cell15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch
XMSP15 foldp col3b cell15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units, 0.42 um a unit as in the LSB switch

* BRANCH SWITCHES
XMRN1 foldn row1 branch1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up to eight units, a few mV of drop
XMRP1 foldp row1b branch1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up to eight units, a few mV of drop
XMRN2 foldn trim4 branch2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up to eight units, a few mV of drop
XMRP2 foldp bit4b branch2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up to eight units, a few mV of drop
XMRN3 foldn row3 branch3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up to eight units, a few mV of drop
XMRP3 foldp row3b branch3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up to eight units, a few mV of drop

* LSB, HALF AND QUARTER SWITCHES
XMSN0 foldn trim0 cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage, copied in the OTA DAC leg
XMSP0 foldp bit0b cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage, copied in the OTA DAC leg
XMSNH foldn half cellh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMSPH foldp halfb cellh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMSNQ foldn quarter cellq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMSPQ foldp quarterb cellq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMSF foldn vdd cellf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, same drop as a steering switch

* WIRE LOADS
Cwfoldp foldp vss 20f
Cwfoldn foldn vss 20f
Cwtrim4 trim4 vss 20f
Cwtrim3 trim3 vss 20f
Cwtrim2 trim2 vss 20f
Cwtrim1 trim1 vss 20f
Cwtrim0 trim0 vss 20f
Cwhalf half vss 20f
Cwquarter quarter vss 20f
Cwvbn vbn vss 20f
Cwbit4b bit4b vss 5f
Cwbit2b bit2b vss 5f
Cwbit0b bit0b vss 5f
Cwhalfb halfb vss 5f
Cwquarterb quarterb vss 5f
Cwrow1b_mid row1b_mid vss 5f
Cwrow3b_mid row3b_mid vss 5f
Cwcol1b_mid col1b_mid vss 5f
Cwcol3b_mid col3b_mid vss 5f
Cwrow1b row1b vss 5f
Cwrow1 row1 vss 5f
Cwrow3b row3b vss 5f
Cwrow3 row3 vss 5f
Cwcol1b col1b vss 5f
Cwcol1 col1 vss 5f
Cwcol3b col3b vss 5f
Cwcol3 col3 vss 5f
Cwcell1 cell1 vss 5f
Cwcell2 cell2 vss 5f
Cwcell3 cell3 vss 5f
Cwcell5 cell5 vss 5f
Cwcell6 cell6 vss 5f
Cwcell7 cell7 vss 5f
Cwcell9 cell9 vss 5f
Cwcell10 cell10 vss 5f
Cwcell11 cell11 vss 5f
Cwcell13 cell13 vss 5f
Cwcell14 cell14 vss 5f
Cwcell15 cell15 vss 5f
Cwcell0 cell0 vss 5f
Cwcellh cellh vss 5f
Cwcellh1 cellh1 vss 5f
Cwcellq cellq vss 5f
Cwcellq1 cellq1 vss 5f
Cwcellq2 cellq2 vss 5f
Cwcellq3 cellq3 vss 5f
Cwcellf cellf vss 5f
Cwcellf1 cellf1 vss 5f
Cwcellf2 cellf2 vss 5f
Cwcellf3 cellf3 vss 5f
Cwbranch1 branch1 vss 5f
Cwbranch2 branch2 vss 5f
Cwbranch3 branch3 vss 5f
.ends
