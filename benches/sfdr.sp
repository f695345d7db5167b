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

* TRIM AT THE CENTRE CODE
Vtrim4 trim4 0 0
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}
Vhalf half 0 {vdd}

.options reltol=1e-5
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcm.vcmo)
tran 5n 80u 15u

let held = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2 - v(xdut.xcm.vcmo)

* The record starts only once the common mode is within 1 mV
meas tran cm_start find outcm at=16.989u
let cm_start_mv = cm_start * 1000
print cm_start_mv

let record = vector(64)
let k = 0
while k < 64
  let thold = (16 + k) * 1u + 989n
  meas tran vheld find held at=$&thold
  let record[k] = vheld
  let k = k + 1
end

if abs(cm_start) < 1m
  setplot new
  let index = vector(64)
  let held = tran1.record
  setscale index
  wrdata held.dat held
else
  echo "common mode not settled before the record, no record written"
end
rusage cputime
.endc
.end
