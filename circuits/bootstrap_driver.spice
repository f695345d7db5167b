.subckt bootstrap_driver trk ckn dlyn ready ready3 vdd vss

* CLOCK BUFFERS
XMi1n ckn1 trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small load on trk
XMi1p ckn1 trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small load on trk
XMi2n ck ckn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output buffer
XMi2p ck ckn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the output buffer
XMi3n ckn ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nine select stages, nine reset followers and the delay line
XMi3p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nine select stages, nine reset followers and the delay line

* DELAY LINE
* Six stages from ckn, so that the delayed clock reaches every select stage six
* stages after the clock, as the discharge enable expects.
XMd1n dly1 ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, delay from stage count
XMd1p dly1 ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, delay from stage count
XMd2n dly2 dly1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, delay from stage count
XMd2p dly2 dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, delay from stage count
XMd3n dly3 dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, delay from stage count
XMd3p dly3 dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, delay from stage count
XMd4n dly4 dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, delay from stage count
XMd4p dly4 dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, delay from stage count
XMd5n dly5 dly4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, delay from stage count
XMd5p dly5 dly4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, delay from stage count
XMd6n dlyn dly5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nine select stages
XMd6p dlyn dly5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nine select stages

* REPLICA OF A SELECTED GATE CELL
* The select stages, the discharge enable and the boost stage of one gate cell with
* its select high, loaded as in the cell, so that the ready chain starts when every
* selected cell's boost rises.
XMsc1n clock_replica ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the select stage
XMsc1p clock_replica ckn clock_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.74 ps=3.74 ; as the select stage
XMsc2p clock_stack vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.74 ps=3.74 ; select held on
XMsd1n delay_replica dlyn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the select stage
XMsd1p delay_replica dlyn delay_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.74 ps=3.74 ; as the select stage
XMsd2p delay_stack vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.74 ps=3.74 ; select held on
XMc1n vss clock_replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate load of the reset pull-down
XMe1n discharge_replica clock_replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the cell
XMe2n discharge_replica delay_replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the cell
XMe1p enable_stack clock_replica vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the cell
XMe2p discharge_replica delay_replica enable_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the cell
XMf1n boost_replica discharge_replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the cell
XMf1p boost_replica discharge_replica vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the cell
XMl1n vss boost_replica vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate load of the pass pull-down
XMl1p vdd boost_replica vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate load of the pass pull-up

* WIRE LOADS OF THE REPLICA
* A gate cell's ck, discharge and boost tracks span its row and carry 12 to 16 fF
* more than the replica's short nets. Without these loads the ready chain released
* the bottom plate while the real boost was still rising, and the plate dipped
* 0.28 V below vss at ff_hot.
XMk1n vss clock_replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 12 fF, as a cell's ck track
XMk2n vss discharge_replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 16 fF, as a cell's discharge track
XMk3n vss boost_replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 13 fF, as a cell's boost track

* READY CHAIN
XMr1n ready1 boost_replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMr1p ready1 boost_replica vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
XMr2n ready2 ready1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMr2p ready2 ready1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
XMr3n ready3 ready2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nine reset holders and hold bias selects
XMr3p ready3 ready2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nine reset holders and hold bias selects
XMr4n ready ready3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nine reset pull-downs
XMr4p ready ready3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nine reset pull-downs

.ends
