stability: loop gain by double injection at the OTA outputs, differential in hold, common mode in hold and track
* The leaves are wired here as in sample_hold, with the loop broken between each
* OTA output and its net, so that series voltage and shunt current can be injected.

* SUPPLY, BIAS, HOST LOAD
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* LEAVES
Xcore inp inn botp botn sump sumn trk ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd 0 sampler_core
Xflip botp botn sump sumn outp outn vcmi trk trke hld vdd 0 flip_switches
Xamp sumn sump amp_outp amp_outn cmfb foldp foldn vbn ibias vdd 0 ota
Xcm outp outn cmfb vcmi vbn trk hld vdd 0 cmfb
Xtrim foldp foldn trim4 trim3 trim2 trim1 trim0 half quarter vbn vdd 0 trim_dac

* INJECTION
Vsensep amp_outp injp 0
Vinjp injp outp dc 0 ac 0
Iinjp 0 injp dc 0 ac 0
Vsensen amp_outn injn 0
Vinjn injn outn dc 0 ac 0
Iinjn 0 injn dc 0 ac 0

* CLOCKS, PULSED FOR THE SETTLING RUN AND STATIC FOR THE AC RUNS
Vtrk trk_drive 0 dc 0 pulse(0 {vdd} 0 1n 1n 529n 1u)
Rtrk trk_drive trk 50
Vtrke trke_drive 0 dc 0 pulse(0 {vdd} 0 1n 1n 524n 1u)
Rtrke trke_drive trke 50
Vhld hld_drive 0 dc 0 pulse(0 {vdd} 540n 1n 1n 449n 1u)
Rhld hld_drive hld 50

* INPUTS SHORTED AT MID-SCALE, TRIM AT THE CENTRE CODE
Vsig sig 0 {vdd/2}
Rsp sig inp 500
Rsn sig inn 500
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

* KLU solves the same matrix as the default sparse solver in less time.
.options klu

.control
set num_threads=1

* SETTLING RUN
save vdd botn botp cmfb outn outp sumn sump xcore.xswn.boot xcore.xswn.bottom xcore.xswp.boot xcore.xswp.bottom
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
let pm_diff_deg = 0
let gbw_mhz = 0
let diff_beta = 0
let dc_loop_gain_db = 0
let tv_cm = 0
let pm_cm_hold = 0
let pm_cm_track = 0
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

  * INJECTION RUNS
  * Voltage injection gives Tv = -vx/vy and current injection Ti = -ix/iy, with x on the
  * OTA side and y on the load side; then T = (Tv Ti - 1) / (Tv + Ti + 2).
  if state = 0
    alter @vinjp[acmag] = 1
    alter @vinjn[acmag] = 1
    alter @vinjn[acphase] = 180
    ac dec 20 10 10g
    let tv = -(v(amp_outp) - v(amp_outn)) / (v(outp) - v(outn))
    let beta = mag((v(sump) - v(sumn)) / (v(botp) - v(botn)))
    alter @vinjp[acmag] = 0
    alter @vinjn[acmag] = 0
    alter @iinjp[acmag] = 1
    alter @iinjn[acmag] = 1
    alter @iinjn[acphase] = 180
    ac dec 20 10 10g
    let ti = -(i(vsensep) - i(vsensen)) / (i(vinjp) - i(vinjn))
    let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = cph(loop) * 180 / pi
    let beta = ac1.beta
    meas ac diff_crossover when loop_mag=1 fall=1
    meas ac diff_phase find loop_phase at=$&diff_crossover
    meas ac diff_beta find beta at=1meg
    let const.pm_diff_deg = 180 + diff_phase
    let const.gbw_mhz = diff_crossover / diff_beta / 1e6
    let const.diff_beta = diff_beta
    let const.dc_loop_gain_db = db(loop_mag[0])
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
    alter @iinjn[acphase] = 0
  end

  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  alter @vinjn[acphase] = 0
  ac dec 20 10 10g
  let const.tv_cm = -(v(amp_outp) + v(amp_outn)) / (v(outp) + v(outn))
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac dec 20 10 10g
  let ti = -(i(vsensep) + i(vsensen)) / (i(vinjp) + i(vinjn))
  let loop = (tv_cm * ti - 1) / (tv_cm + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop) * 180 / pi
  meas ac cm_crossover when loop_mag=1 fall=1
  meas ac cm_phase find loop_phase at=$&cm_crossover
  let pm_cm_state = 180 + cm_phase
  print state pm_cm_state
  if state = 0
    let const.pm_cm_hold = pm_cm_state
  else
    let const.pm_cm_track = pm_cm_state
  end
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  let const.state = state + 1
end

let pm_cm_deg = min(pm_cm_hold, pm_cm_track)
print dc_loop_gain_db diff_beta
if op_failures = 0
  print pm_diff_deg pm_cm_deg gbw_mhz
else
  echo "operating point checks failed, no figures"
end
rusage cputime
.endc
.end
