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
