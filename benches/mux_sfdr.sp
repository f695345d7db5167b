mux_sfdr: held-sample spectrum of a full-scale tone on one channel, the others at both ends of the range
.include circuits/mux_sample_hold.spice
.include circuits/sample_hold.spice
.include benches/mux_fixture.sp
.include benches/clocks.inc

* CHANNEL INPUTS THROUGH 500 OHM
* Bin 31 of 64 at 1 MS/s, 1.4 Vpp differential around VDD/2, on channel 5.
* The other channels are static at +0.7 V (even) or -0.7 V (odd) differential.
Vtonep tonep 0 sin({vdd/2} 0.35 484.375k 0 0 0)
Vtonen tonen 0 sin({vdd/2} -0.35 484.375k 0 0 0)
Vhigh high 0 {vdd/2+0.35}
Vlow low 0 {vdd/2-0.35}
R0p high in0p 500
R0n low in0n 500
R1p low in1p 500
R1n high in1n 500
R2p high in2p 500
R2n low in2n 500
R3p low in3p 500
R3n high in3n 500
R4p high in4p 500
R4n low in4n 500
R5p tonep in5p 500
R5n tonen in5n 500
R6p high in6p 500
R6n low in6n 500
R7p low in7p 500
R7n high in7n 500

* SELECTION THROUGH 50 OHM
* Channel 5 from power-up with the trim at its centre code, as the sequencer holds
* it with fixed set. Selecting it after the trim search moves vcmi by about 2 mV,
* which has not settled to the record's criterion by cycle 26.
Vselect select_drive 0 {vdd}
Vdeselect deselect_drive 0 0
Rsel0 deselect_drive sel0 50
Rsel1 deselect_drive sel1 50
Rsel2 deselect_drive sel2 50
Rsel3 deselect_drive sel3 50
Rsel4 deselect_drive sel4 50
Rsel5 select_drive sel5 50
Rsel6 deselect_drive sel6 50
Rsel7 deselect_drive sel7 50
Rshort deselect_drive short 50

.include benches/trim_centre.inc

* KLU and device bypass, as in every multiplexer deck; their cost and error are in
* doc/cpu.rst.
.options reltol=1e-4 klu bypass=1
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xsh.vcmi) v(xdut.xsh.xcm.vcmo)
tran 20n 90u 0

let held = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2 - v(xdut.xsh.xcm.vcmo)

* REFERENCES AND COMMON MODE OF EACH CYCLE
* The references and the held common mode at the sampling instant, and the output
* common mode late in track, when S4 shorts the outputs
let last_start = 26
let vcmi_at = vector(last_start + 1)
let vcmo_at = vector(last_start + 1)
let cm_at = vector(last_start + 1)
let track_cm_at = vector(last_start + 1)
let k = 0
while k <= last_start
  let t = k * 1u + 989n
  let t_track = k * 1u + 520n
  meas tran vi find v(xdut.xsh.vcmi) at=$&t
  meas tran vo find v(xdut.xsh.xcm.vcmo) at=$&t
  meas tran cm find outcm at=$&t
  meas tran cm_track find outcm at=$&t_track
  let vcmi_at[k] = vi
  let vcmo_at[k] = vo
  let cm_at[k] = cm
  let track_cm_at[k] = cm_track
  let k = k + 1
end

* START OF THE RECORD
* The first cycle after which vcmi and vcmo have each moved less than 50 uV over the
* 8 cycles before it and the common mode in track less than 0.5 mV, with the held
* common mode within 20 mV of vcmo. The held common mode follows the tone (up to
* 2 mV over 8 cycles at bins 3 and 15) and mismatch leaves it several mV off vcmo,
* so its settling is judged in track, where the tone does not reach it. Note that
* vcmi still carries the square of the held signal, up to 43 uV over 8 cycles at
* bin 31, so a larger pattern there would stop the record.
let record_start = -1
let k = 8
while k <= last_start
  if record_start < 0
    let vcmi_drift = 0
    let vcmo_drift = 0
    let track_cm_drift = 0
    let j = 1
    while j <= 8
      let vcmi_drift = max(vcmi_drift, abs(vcmi_at[k] - vcmi_at[k - j]))
      let vcmo_drift = max(vcmo_drift, abs(vcmo_at[k] - vcmo_at[k - j]))
      let track_cm_drift = max(track_cm_drift, abs(track_cm_at[k] - track_cm_at[k - j]))
      let j = j + 1
    end
    if vcmi_drift < 50u & vcmo_drift < 50u & track_cm_drift < 0.5m & abs(cm_at[k]) < 20m
      let record_start = k
      let start_vcmi_drift_uv = vcmi_drift * 1e6
      let start_vcmo_drift_uv = vcmo_drift * 1e6
      let start_track_cm_drift_mv = track_cm_drift * 1e3
      let start_cm_mv = cm_at[k] * 1e3
    end
  end
  let k = k + 1
end

if record_start < 0
  echo "references not settled by cycle $&last_start (vcmi and vcmo within 50 uV and the common mode in track within 0.5 mV over 8 cycles, the held common mode within 20 mV of vcmo), no record written"
else
  echo "record starts at cycle $&record_start: over the 8 cycles before, vcmi moved $&start_vcmi_drift_uv uV, vcmo $&start_vcmo_drift_uv uV and the common mode in track $&start_track_cm_drift_mv mV, and the held common mode is $&start_cm_mv mV from vcmo"
  print record_start start_vcmi_drift_uv start_vcmo_drift_uv start_track_cm_drift_mv start_cm_mv
  let record = vector(64)
  let k = 0
  while k < 64
    let thold = (record_start + k) * 1u + 989n
    meas tran vheld find held at=$&thold
    let record[k] = vheld
    let k = k + 1
  end
  setplot new
  let index = vector(64)
  let held = tran1.record
  setscale index
  wrdata held.dat held
end
rusage cputime
.endc
.end
