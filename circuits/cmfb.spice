.subckt cmfb outp outn cmfb vcmi vbn trk hld vdd vss

* CLOCK BUFFERS
* Each clock runs through four inverters. The switches on the cmfb side use the
* second stage and the output side the fourth, so the cmfb-side plates are
* always isolated first and charge from the output-side switches never reaches
* the cmfb node.
XMtrk1N trk_bar trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads are a few fF
XMtrk1P trk_bar trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a centred trip point
XMtrk2N trk_buf trk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMtrk2P trk_buf trk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMtrk3N trk_late_bar trk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMtrk3P trk_late_bar trk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMtrk4N trk_late trk_late_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMtrk4P trk_late trk_late_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

XMhld1N hld_bar hld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMhld1P hld_bar hld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMhld2N hld_buf hld_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMhld2P hld_buf hld_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMhld3N hld_late_bar hld_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMhld3P hld_late_bar hld_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMhld4N hld_late hld_late_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMhld4P hld_late hld_late_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* SENSING CAPACITORS
XCcp cmfb outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF at tt, top plate on the floating node
XCcn cmfb outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF at tt, top plate on the floating node

* REFRESH CAPACITORS
XCrp crp_cmfb crp_out sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95 $ 0.4 pF at tt, leaves a third of the error each cycle
XCrn crn_cmfb crn_out sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95 $ 0.4 pF at tt, leaves a third of the error each cycle

* PRECHARGE IN HOLD
XMhbpN crp_cmfb hld_buf vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same as the refresh switch so their charges cancel
XMhbpP crp_cmfb hld_bar vbn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMhbnN crn_cmfb hld_buf vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same as the refresh switch so their charges cancel
XMhbnP crn_cmfb hld_bar vbn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMhapN crp_out hld_late vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 0.4 pF settles in about 10 ns
XMhapP crp_out hld_late_bar vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMhanN crn_out hld_late vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 0.4 pF settles in about 10 ns
XMhanP crn_out hld_late_bar vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* REFRESH IN TRACK
XMtbpN crp_cmfb trk_buf cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge into the cmfb node
XMtbpP crp_cmfb trk_bar cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMtbnN crn_cmfb trk_buf cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge into the cmfb node
XMtbnP crn_cmfb trk_bar cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMtapN crp_out trk_late outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, CMOS for any output level at start-up
XMtapP crp_out trk_late_bar outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMtanN crn_out trk_late outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, CMOS for any output level at start-up
XMtanP crn_out trk_late_bar outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* CHARGE DUMMY
* One dummy pair for both refresh switches takes back about half of their
* channel charge when track ends. Without it the output common mode settles
* 0.5 to 0.9 mV above vcmo. With it the error stays within 0.35 mV for vbn
* from 0.5 to 0.8 V.
XMdummyN cmfb trk_bar cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of one refresh switch
XMdummyP cmfb trk_buf cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of one refresh switch

* REFERENCE LADDERS
* vcmo has its own string because every track kicks vcmi with the common-mode
* charge of the summing nodes, and on a shared string vcmo followed it and held
* the output common mode off for many cycles after start-up. The vcmi string
* is the stiffer one so that records and trim decisions can start early.
XRo1 vdd vcmo_tap1 vss sky130_fd_pr__res_high_po w=0.35 l=112 $ 114 kohm unit, both strings 4.7 uA at ff_hot
XRo2 vcmo_tap1 vcmo_tap2 vss sky130_fd_pr__res_high_po w=0.35 l=112 $ unit
XRo3 vcmo_tap2 vcmo_tap3 vss sky130_fd_pr__res_high_po w=0.35 l=112 $ unit
XRo4 vcmo_tap3 vcmo vss sky130_fd_pr__res_high_po w=0.35 l=112 $ unit
XRo5 vcmo vcmo_tap5 vss sky130_fd_pr__res_high_po w=0.35 l=112 $ unit
XRo6 vcmo_tap5 vcmo_tap6 vss sky130_fd_pr__res_high_po w=0.35 l=112 $ unit
XRo7 vcmo_tap6 vcmo_tap7 vss sky130_fd_pr__res_high_po w=0.35 l=112 $ unit
XRo8 vcmo_tap7 vss vss sky130_fd_pr__res_high_po w=0.35 l=112 $ unit

XRi1 vdd vcmi_tap1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25.5 kohm unit, vcmi settles with a 0.6 us time constant on 10 pF
XRi2 vcmi_tap1 vcmi_tap2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
XRi3 vcmi_tap2 vcmi_tap3 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
XRi4 vcmi_tap3 vcmi vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
XRi5 vcmi vcmi_tap5 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
XRi6 vcmi_tap5 vcmi_tap6 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
XRi7 vcmi_tap6 vcmi_tap7 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
XRi8 vcmi_tap7 vcmi_tap8 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
XRi9 vcmi_tap8 vcmi_tap9 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit
XRi10 vcmi_tap9 vss vss sky130_fd_pr__res_high_po w=0.35 l=25 $ unit

* REFERENCE DECOUPLING
* 10 pF in six units within the kit generator's 30 um side: opposite 0.66 V kicks on
* both summing nodes move vcmi by 70 mV at most. Six units of 28.7 um give 9.99 pF at
* tt against 10.00 pF for the one 70.56 um square they replace (perimeter included).
XCvcmi1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ unit
XCvcmi2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ unit
XCvcmi3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ unit
XCvcmi4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ unit
XCvcmi5 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ unit
XCvcmi6 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ unit
XCvcmo vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.17 l=22.17 $ 1 pF, small so that the string restores it within one hold

* WIRE LOADS
Cwoutp outp vss 20f
Cwoutn outn vss 20f
Cwcmfb cmfb vss 20f
Cwvcmi vcmi vss 20f
Cwvbn vbn vss 20f
Cwtrk trk vss 20f
Cwhld hld vss 20f
Cwvdd vdd vss 20f
Cwvcmo vcmo vss 5f
Cwcrp_cmfb crp_cmfb vss 5f
Cwcrn_cmfb crn_cmfb vss 5f
Cwcrp_out crp_out vss 5f
Cwcrn_out crn_out vss 5f
Cwvcmo_tap1 vcmo_tap1 vss 5f
Cwvcmo_tap2 vcmo_tap2 vss 5f
Cwvcmo_tap3 vcmo_tap3 vss 5f
Cwvcmo_tap5 vcmo_tap5 vss 5f
Cwvcmo_tap6 vcmo_tap6 vss 5f
Cwvcmo_tap7 vcmo_tap7 vss 5f
Cwvcmi_tap1 vcmi_tap1 vss 5f
Cwvcmi_tap2 vcmi_tap2 vss 5f
Cwvcmi_tap3 vcmi_tap3 vss 5f
Cwvcmi_tap5 vcmi_tap5 vss 5f
Cwvcmi_tap6 vcmi_tap6 vss 5f
Cwvcmi_tap7 vcmi_tap7 vss 5f
Cwvcmi_tap8 vcmi_tap8 vss 5f
Cwvcmi_tap9 vcmi_tap9 vss 5f
Cwtrk_bar trk_bar vss 5f
Cwtrk_buf trk_buf vss 5f
Cwtrk_late_bar trk_late_bar vss 5f
Cwtrk_late trk_late vss 5f
Cwhld_bar hld_bar vss 5f
Cwhld_buf hld_buf vss 5f
Cwhld_late_bar hld_late_bar vss 5f
Cwhld_late hld_late vss 5f

* MIM BOTTOM PLATES
Cwccp_bottom outp vss 5f
Cwccn_bottom outn vss 5f
Cwcrp_bottom crp_out vss 10f
Cwcrn_bottom crn_out vss 10f

.ends
