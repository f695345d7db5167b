sfdr: held-sample spectrum of a full-scale tone near fs/2
.include circuits/sample_hold.spice
.include benches/fixture.inc
.include benches/clocks.inc

* INPUTS THROUGH 500 OHM
* Bin 31 of 64 at 1 MS/s, 1.4 Vpp differential around VDD/2
Vsigp sigp 0 sin({vdd/2} 0.35 484.375k 0 0 0)
Vsign sign 0 sin({vdd/2} -0.35 484.375k 0 0 0)
Rsp sigp inp 500
Rsn sign inn 500

.include benches/trim_centre.inc

* KLU solves the same matrix as the default sparse solver in less time. At a reltol
* of 1e-4 SFDR reads 105.78 dB at tt and 93.03 dB at ss_hot, against 105.33 and
* 92.72 dB at 1e-5, with the same record start and spur, in 139 s of CPU instead
* of 228 s at tt (doc/cpu.rst).
.options reltol=1e-4 klu
.control
set num_threads=1
save v(outp) v(outn) v(xdut.vcmi) v(xdut.xcm.vcmo)
tran 5n 90u 0

let held = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2 - v(xdut.xcm.vcmo)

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
  meas tran vi find v(xdut.vcmi) at=$&t
  meas tran vo find v(xdut.xcm.vcmo) at=$&t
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
