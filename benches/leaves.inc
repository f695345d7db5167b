* SUPPLY AND HOST LOAD
Vsupply vdd 0 {vdd}
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.include bias.inc

* LEAVES
* Wired as in sample_hold, so that signoff maps the names of the sampler core's
* inner nets to a drawn core. The OTA drives amp_outp and amp_outn, which each deck
* joins to outp and outn.
Xcore inp inn botp botn sump sumn trk ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd 0 sampler_core
Xflip botp botn sump sumn outp outn vcmi trk trke hld vdd 0 flip_switches
Xamp sumn sump amp_outp amp_outn cmfb foldp foldn vbn ibias vdd 0 ota
Xcm outp outn cmfb vcmi vbn trk hld vdd 0 cmfb
Xtrim foldp foldn trim4 trim3 trim2 trim1 trim0 half quarter vbn vdd 0 trim_dac

* CLOCKS, PULSED FOR THE SETTLING RUN AND STATIC FOR THE SMALL-SIGNAL RUNS
Vtrk trk_drive 0 dc 0 pulse(0 {vdd} 0 1n 1n 529n 1u)
Rtrk trk_drive trk 50
Vtrke trke_drive 0 dc 0 pulse(0 {vdd} 0 1n 1n 524n 1u)
Rtrke trke_drive trke 50
Vhld hld_drive 0 dc 0 pulse(0 {vdd} 540n 1n 1n 449n 1u)
Rhld hld_drive hld 50

.include trim_centre.inc

* DC PATHS FOR THE CAPACITOR-ONLY NODES
* Bench only: after the settling run, each floating capacitor is held at its voltage
* from that run through 100 Mohm, which closes the DC loops that the capacitor closes
* in a transient. Off switches leak about 1 pA into these nodes, so 1 Tohm would leave
* volts of error. The paths are open (1e15) during the settling run itself.
Vdc_csp botp dc_csp 0
Rdc_csp dc_csp sump 1e15 noisy=0
Vdc_csn botn dc_csn 0
Rdc_csn dc_csn sumn 1e15 noisy=0
Vdc_ccp outp dc_ccp 0
Rdc_ccp dc_ccp cmfb 1e15 noisy=0
Vdc_ccn outn dc_ccn 0
Rdc_ccn dc_ccn cmfb 1e15 noisy=0
Vdc_cbp xcore.xswp.boot dc_cbp 0
Rdc_cbp dc_cbp xcore.xswp.bottom 1e15 noisy=0
Vdc_cbn xcore.xswn.boot dc_cbn 0
Rdc_cbn dc_cbn xcore.xswn.bottom 1e15 noisy=0
