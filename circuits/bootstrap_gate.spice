.subckt bootstrap_gate in out sel ckn dlyn ready ready3 vdd vss

* SELECT
* The select is static while a gate is boosted or discharging. The two select stages pass the clock and the delayed clock with one
* stage each, and the replica in bootstrap_driver has the same stages.
* The ck track runs the length of the row beside discharge and boost. Its stage
* is kept weak, so that its edges kick neither of them past a rail at 1.98 V.
XMs0n seln sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds seln against the clock kicks through the select stages
XMs0p seln sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds seln against the clock kicks through the select stages
XMs0c vdd seln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 15 fF on seln, which is kicked below vss by the stacks it gates
XMs1n ck ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow fall, see below
XMs2n ck seln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds ck low while deselected
XMs1p ck ckn clock_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.74 ps=3.74 ; series pair, slow rise, see below
XMs2p clock_stack seln vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.74 ps=3.74 ; series pair, slow rise, see below
XMs3n dly6 dlyn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as a delay line stage
XMs4n dly6 seln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds dly6 low while deselected
XMs3p dly6 dlyn delay_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.74 ps=3.74 ; series pair, as a delay line stage
XMs4p delay_stack seln vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.74 ps=3.74 ; series pair, as a delay line stage

* DISCHARGE ENABLE
* The gate discharge is released as soon as the clock rises but enabled only
* after the delay line, once the bottom plate reset has brought the gate down
* to about VDD. Enabling it earlier puts 2.4 V or more across the cascode.
XMe1n discharge ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMe2n discharge dly6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMe1p discharge_stack ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, holds discharge against the ck kick
XMe2p discharge dly6 discharge_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, holds discharge against the ck kick
XMf1n boost discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMf1p boost discharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise, spreads the main gate charge over about 150 ps

* BOTTOM PLATE RESET
* The reset is asserted as soon as the clock falls and released only after
* the boost enable has settled, so the plate stays held while the main gate
* charges from the bootstrap capacitor. The ready chain that times the release
* sits in bootstrap_driver.
* The reset is pulled up by nfet followers, so its high level sits about a
* threshold below VDD. The plate dips up to 50 mV below vss during the turn-on
* charge sharing, and a full-VDD reset would then put more than 1.98 V across
* the reset device.
XMb1n reset ready reset_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair, drives the 10 um reset device
XMb2n reset_stack ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair, drives the 10 um reset device
XMb3n vdd ckn reset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, bottom plate falls slowly enough for the gate to follow
XMb4n vdd ready3 reset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the reset on against clock kicks
XMb5n vdd seln reset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps the plate reset while deselected

* BOOTSTRAP CAPACITOR
XCb boot bottom sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.49 pF, Vgs 0.88 to 0.93 VDD with the gate load
XMcharge vdd gate boot boot sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; recharges 0.49 pF within the hold phase and feeds part of the turn-on charge
XMbottom bottom reset vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; keeps the plate within 30 mV of vss while the gate charges

* GATE DRIVE
XMpass gate pass_gate boot boot sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate follows the top plate at the turn-off edge
XMpassdown pass_gate boost bottom vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lvt so that pass_gate reaches the input level at 1.98 V
XMpassup pass_gate boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds pass_gate at VDD against the boost edge
XMinput bottom gate in body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak against the reset device, plate settles within 3 ns of turn-on

* GATE DISCHARGE
* The cascode sits in its own p-well in the deep n-well, with the body on
* its source, because its drain reaches vin + VDD.
XMcascode gate vdd cascode cascode sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds its source near VDD - Vt while the gate is high
XMdischarge cascode discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; main gate below vin + 0.3 V within 2.1 ns at ss_cold

* HOLD BIAS
* With the gate at vss and the top plate at VDD, the charge, pass and cascode
* devices sit at exactly VDD, so at 1.98 V every kick below vss (discharge
* release, pass_gate edges, S3 closing on the bottom plate) breaks the limit.
* A weak pull-up on the cascode source holds the gate about 20 mV above vss
* through the discharge device for the whole hold phase. It is switched off
* two stages after boost rises and costs about 9 uA in hold at ff_hot.
* A deselected cell sees no clock kick and gets only a much weaker bias, because
* fourteen deselected cells at the full bias would cost 0.16 mW. The select acts
* on the gate of the hold device through a NAND with ready3, the complement of
* ready2. A select device in series left a floating node between the two, which
* the ready2 edge kicked to -1.6 V in a deselected cell.
XMhold cascode hold_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate 19 mV above vss in hold, 13 mV at the worst kick at ff_hot
XMhn1 hold_gate ready3 hold_nand vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMhn2 hold_nand sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMhp1 hold_gate ready3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMhp2 hold_gate sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMholdweak cascode sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; deselected bias, about a tenth of the selected one

* MAIN SWITCH
* The main device, the input device and the body switch share one p-well in
* the deep n-well. The body follows the input while on and is pulled to vss
* in hold, so that no junction is forward biased.
XMmain out gate in body sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; Ron 96 ohm at ss_hot
XMbodyon body gate in body sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; settles the well within the turn-on
XMbodyoff body discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enabled with the gate discharge

.ends
