noise: input-referred noise from .noise in track and in hold, with the switches held in each state
* The leaves are wired here as in sample_hold, so that signoff maps the names of
* the sampler core's inner nets to a drawn core.

* SUPPLY, BIAS, HOST LOAD
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* LEAVES
Xcore inp inn botp botn sump sumn trk ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd 0 sampler_core
Xflip botp botn sump sumn outp outn vcmi trk trke hld vdd 0 flip_switches
Xamp sumn sump outp outn cmfb foldp foldn vbn ibias vdd 0 ota
Xcm outp outn cmfb vcmi vbn trk hld vdd 0 cmfb
Xtrim foldp foldn trim4 trim3 trim2 trim1 trim0 half quarter vbn vdd 0 trim_dac

* CLOCKS, PULSED FOR THE SETTLING RUN AND STATIC FOR THE NOISE RUNS
Vtrk trk_drive 0 dc 0 pulse(0 {vdd} 0 1n 1n 529n 1u)
Rtrk trk_drive trk 50
Vtrke trke_drive 0 dc 0 pulse(0 {vdd} 0 1n 1n 524n 1u)
Rtrke trke_drive trke 50
Vhld hld_drive 0 dc 0 pulse(0 {vdd} 540n 1n 1n 449n 1u)
Rhld hld_drive hld 50

* INPUTS SHORTED AT MID-SCALE
* The source resistors stay noisy: in track they and the switches together give
* the full kT/C, whatever the share of each.
Vsig sig 0 dc {vdd/2} ac 1
Rsp sig inp 500
Rsn sig inn 500

* TRIM AT THE CENTRE CODE
Vtrim4 trim4 0 0
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}
Vhalf half 0 {vdd}
Vquarter quarter 0 {vdd}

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

* SAMPLING CAPACITANCE
* A second sampler_core with its switches open, bottom plates driven and top plates
* held, gives Cs of one side from the current into its top plate. No device inside
* the core is named, so the same line reads a drawn core.
Xprobe probe_in probe_in probe_botp probe_botn probe_sump probe_sumn 0 probe_ckn_p probe_dlyn_p probe_ready_p probe_ready3_p probe_ckn_n probe_dlyn_n probe_ready_n probe_ready3_n vdd 0 sampler_core
Vprobe_in probe_in 0 {vdd/2}
Vprobe_botp probe_botp 0 dc {vdd/2} ac 1
Vprobe_botn probe_botn 0 {vdd/2}
Vprobe_sump probe_sump 0 {vdd/2}
Vprobe_sumn probe_sumn 0 {vdd/2}

* SAMPLED CHARGE
* After S2 opens, the charge on each summing node is what reaches the output in hold:
* vout = vbot - vsum/beta per side. beta is measured below and set into Esampled.
Ebottom bottom_diff 0 botp botn 1
Esampled sampled bottom_diff sumn sump 1.14
Ibeta 0 botp dc 0 ac 0

.control
set num_threads=1

* SETTLING RUN
save vdd outn outp botn botp cmfb sumn sump xcore.xswn.boot xcore.xswn.bottom xcore.xswp.boot xcore.xswp.bottom
tran 5n 20.3u 19u
let v_csp = v(botp) - v(sump)
let v_csn = v(botn) - v(sumn)
let v_ccp = v(outp) - v(cmfb)
let v_ccn = v(outn) - v(cmfb)
let v_cbp = v(xcore.xswp.boot) - v(xcore.xswp.bottom)
let v_cbn = v(xcore.xswn.boot) - v(xcore.xswn.bottom)
meas tran hold_csp find v_csp at=19.765u
meas tran track_csp find v_csp at=20.265u
meas tran hold_csn find v_csn at=19.765u
meas tran track_csn find v_csn at=20.265u
meas tran hold_ccp find v_ccp at=19.765u
meas tran track_ccp find v_ccp at=20.265u
meas tran hold_ccn find v_ccn at=19.765u
meas tran track_ccn find v_ccn at=20.265u
meas tran hold_cbp find v_cbp at=19.765u
meas tran track_cbp find v_cbp at=20.265u
meas tran hold_cbn find v_cbn at=19.765u
meas tran track_cbn find v_cbn at=20.265u
meas tran supply find v(vdd) at=20u
save all

alter rdc_csp = 1e8
alter rdc_csn = 1e8
alter rdc_ccp = 1e8
alter rdc_ccn = 1e8
alter rdc_cbp = 1e8
alter rdc_cbn = 1e8

* Values that outlive their plot are kept in the const plot.
setplot const
let op_failures = 0

* A DC path tied to a net that the netlist lacks makes a new floating node, and
* its capacitor voltage reads near zero. The bootstrap capacitors hold VDD in hold.
if abs(tran1.hold_cbp - tran1.supply) > 0.1 | abs(tran1.hold_cbn - tran1.supply) > 0.1
  echo "settling run: the bootstrap capacitor nets xcore.xswp.boot, xcore.xswp.bottom, xcore.xswn.boot or xcore.xswn.bottom are missing or wrong"
  let const.op_failures = op_failures + 1
end
let state = 0
let x = 0
let ron_s3 = 0
let gm1 = 0
let beta = 0
let cs = 0
let inverse_beta = 0
while state < 2
  if state = 0
    alter vhld dc = $&tran1.supply
    alter vdc_csp dc = $&tran1.hold_csp
    alter vdc_csn dc = $&tran1.hold_csn
    alter vdc_ccp dc = $&tran1.hold_ccp
    alter vdc_ccn dc = $&tran1.hold_ccn
    alter vdc_cbp dc = $&tran1.hold_cbp
    alter vdc_cbn dc = $&tran1.hold_cbn
  else
    alter vtrk dc = $&tran1.supply
    alter vtrke dc = $&tran1.supply
    alter vhld dc = 0
    alter vdc_csp dc = $&tran1.track_csp
    alter vdc_csn dc = $&tran1.track_csn
    alter vdc_ccp dc = $&tran1.track_ccp
    alter vdc_ccn dc = $&tran1.track_ccn
    alter vdc_cbp dc = $&tran1.track_cbp
    alter vdc_cbn dc = $&tran1.track_cbn
  end

  * OPERATING POINT CHECKS
  op
  let cm_error = (v(outp) + v(outn)) / 2 - v(xcm.vcmo)
  let op_cm_error_mv = cm_error * 1000
  print state op_cm_error_mv
  if abs(cm_error) > 5m
    echo "operating point: output common mode more than 5 mV from vcmo"
    let const.op_failures = op_failures + 1
  end
  let sat = abs(@m.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let sat = min(sat, abs(@m.xamp.xminn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xamp.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xamp.xmfp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xmfp.msky130_fd_pr__pfet_01v8[vdsat]))
  let sat = min(sat, abs(@m.xamp.xmfn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xmfn.msky130_fd_pr__pfet_01v8[vdsat]))
  let sat = min(sat, abs(@m.xamp.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xamp.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xamp.xmkp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xmkp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xamp.xmkn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xmkn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xamp.xmsp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xmsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xamp.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let op_sat_margin_mv = sat * 1000
  print state op_sat_margin_mv
  if sat < 0
    echo "operating point: an OTA device is out of saturation"
    let const.op_failures = op_failures + 1
  end

  if state = 0
    * HOLD
    * x = 2 Ron gm1, with Ron the S3 switch in series with Cs in the hold loop
    let ron = 1 / (@m.xflip.xms3pn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xflip.xms3pp.msky130_fd_pr__pfet_01v8_lvt[gds])
    let gm1 = @m.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt[gm]
    let const.x = 2 * ron * gm1
    let const.ron_s3 = ron
    let const.gm1 = gm1

    * The summing nodes see only capacitors at 1 MHz, so their ratio to the
    * bottom plate is the feedback factor.
    alter @ibeta[acmag] = 1u
    ac lin 1 1meg 1meg
    let const.beta = mag(v(sump) / v(botp))
    let const.cs = mag(i(vprobe_sump)) / (2 * pi * 1meg)
    alter @ibeta[acmag] = 0

    noise v(outp,outn) vsig dec 20 1 10g 1
    print all > noise_hold.txt
  else
    * TRACK
    alter esampled gain = $&const.inverse_beta
    noise v(sampled) vsig dec 20 1 10g 1
    print all > noise_track.txt
  end
  let const.inverse_beta = 1 / beta
  let const.state = state + 1
end

* Facts for the post script
print beta cs ron_s3 gm1 x op_failures > noise_facts.txt
rusage cputime
.endc
.end
