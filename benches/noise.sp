noise: input-referred noise from .noise in track and in hold, with the switches held in each state
.include circuits/sample_hold.spice
.include benches/fixture.inc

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
Vdc_csp xdut.botp dc_csp 0
Rdc_csp dc_csp xdut.sump 1e15 noisy=0
Vdc_csn xdut.botn dc_csn 0
Rdc_csn dc_csn xdut.sumn 1e15 noisy=0
Vdc_ccp outp dc_ccp 0
Rdc_ccp dc_ccp xdut.cmfb 1e15 noisy=0
Vdc_ccn outn dc_ccn 0
Rdc_ccn dc_ccn xdut.cmfb 1e15 noisy=0
Vdc_cbp xdut.xcore.xswp.boot dc_cbp 0
Rdc_cbp dc_cbp xdut.xcore.xswp.bottom 1e15 noisy=0
Vdc_cbn xdut.xcore.xswn.boot dc_cbn 0
Rdc_cbn dc_cbn xdut.xcore.xswn.bottom 1e15 noisy=0

* SAMPLED CHARGE
* After S2 opens, the charge on each summing node is what reaches the output in hold:
* vout = vbot - vsum/beta per side. beta is measured below and set into Esampled.
Ebottom bottom_diff 0 xdut.botp xdut.botn 1
Esampled sampled bottom_diff xdut.sumn xdut.sump 1.14
Ibeta 0 xdut.botp dc 0 ac 0

.control
set num_threads=1

* SETTLING RUN
save vdd outn outp xdut.botn xdut.botp xdut.cmfb xdut.sumn xdut.sump xdut.xcore.xswn.boot xdut.xcore.xswn.bottom xdut.xcore.xswp.boot xdut.xcore.xswp.bottom
tran 5n 20.3u 19u
let v_csp = v(xdut.botp) - v(xdut.sump)
let v_csn = v(xdut.botn) - v(xdut.sumn)
let v_ccp = v(outp) - v(xdut.cmfb)
let v_ccn = v(outn) - v(xdut.cmfb)
let v_cbp = v(xdut.xcore.xswp.boot) - v(xdut.xcore.xswp.bottom)
let v_cbn = v(xdut.xcore.xswn.boot) - v(xdut.xcore.xswn.bottom)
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
let state = 0
let x = 0
let ron_s3 = 0
let gm1 = 0
let beta = 0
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
  let cm_error = (v(outp) + v(outn)) / 2 - v(xdut.xcm.vcmo)
  let op_cm_error_mv = cm_error * 1000
  print state op_cm_error_mv
  if abs(cm_error) > 5m
    echo "operating point: output common mode more than 5 mV from vcmo"
    let const.op_failures = op_failures + 1
  end
  let sat = abs(@m.xdut.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let sat = min(sat, abs(@m.xdut.xamp.xminn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xdut.xamp.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xdut.xamp.xmfp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmfp.msky130_fd_pr__pfet_01v8[vdsat]))
  let sat = min(sat, abs(@m.xdut.xamp.xmfn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmfn.msky130_fd_pr__pfet_01v8[vdsat]))
  let sat = min(sat, abs(@m.xdut.xamp.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xdut.xamp.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xdut.xamp.xmkp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmkp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xdut.xamp.xmkn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmkn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xdut.xamp.xmsp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let sat = min(sat, abs(@m.xdut.xamp.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let op_sat_margin_mv = sat * 1000
  print state op_sat_margin_mv
  if sat < 0
    echo "operating point: an OTA device is out of saturation"
    let const.op_failures = op_failures + 1
  end

  if state = 0
    * HOLD
    * x = 2 Ron gm1, with Ron the S3 switch in series with Cs in the hold loop
    let ron = 1 / (@m.xdut.xflip.xms3pn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xflip.xms3pp.msky130_fd_pr__pfet_01v8_lvt[gds])
    let gm1 = @m.xdut.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt[gm]
    let const.x = 2 * ron * gm1
    let const.ron_s3 = ron
    let const.gm1 = gm1

    * The summing nodes see only capacitors at 1 MHz, so their ratio to the
    * bottom plate is the feedback factor.
    alter @ibeta[acmag] = 1u
    ac lin 1 1meg 1meg
    let const.beta = mag(v(xdut.sump) / v(xdut.botp))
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

* Facts for the post script, with the sampling capacitance of one side
let cs = @c.xdut.xcore.xcsp1.c1[capacitance] + @c.xdut.xcore.xcsp2.c1[capacitance]
print beta cs ron_s3 gm1 x op_failures > noise_facts.txt
rusage cputime
.endc
.end
