function: held output against the sampled input over a full-scale staircase
.include circuits/sample_hold.spice
.include benches/fixture.inc
.include benches/clocks.inc

* INPUTS THROUGH 500 OHM
* 16 cycles at mid-scale for the common mode, then nine levels from -0.7 V to +0.7 V.
* Each level is set at 700 ns of the cycle before, while the input switches are open.
* The input common mode sits 50 mV above VDD/2, the top of its range, where the
* bootstrapped gates reach highest for the stress check.
Vsigp sigp 0 pwl(0 {vdd/2+0.05}
+ 15.700u {vdd/2+0.05}       15.701u {vdd/2+0.05-0.3500}
+ 16.700u {vdd/2+0.05-0.3500} 16.701u {vdd/2+0.05-0.2625}
+ 17.700u {vdd/2+0.05-0.2625} 17.701u {vdd/2+0.05-0.1750}
+ 18.700u {vdd/2+0.05-0.1750} 18.701u {vdd/2+0.05-0.0875}
+ 19.700u {vdd/2+0.05-0.0875} 19.701u {vdd/2+0.05}
+ 20.700u {vdd/2+0.05}       20.701u {vdd/2+0.05+0.0875}
+ 21.700u {vdd/2+0.05+0.0875} 21.701u {vdd/2+0.05+0.1750}
+ 22.700u {vdd/2+0.05+0.1750} 22.701u {vdd/2+0.05+0.2625}
+ 23.700u {vdd/2+0.05+0.2625} 23.701u {vdd/2+0.05+0.3500})
Vsign sign 0 pwl(0 {vdd/2+0.05}
+ 15.700u {vdd/2+0.05}       15.701u {vdd/2+0.05+0.3500}
+ 16.700u {vdd/2+0.05+0.3500} 16.701u {vdd/2+0.05+0.2625}
+ 17.700u {vdd/2+0.05+0.2625} 17.701u {vdd/2+0.05+0.1750}
+ 18.700u {vdd/2+0.05+0.1750} 18.701u {vdd/2+0.05+0.0875}
+ 19.700u {vdd/2+0.05+0.0875} 19.701u {vdd/2+0.05}
+ 20.700u {vdd/2+0.05}       20.701u {vdd/2+0.05-0.0875}
+ 21.700u {vdd/2+0.05-0.0875} 21.701u {vdd/2+0.05-0.1750}
+ 22.700u {vdd/2+0.05-0.1750} 22.701u {vdd/2+0.05-0.2625}
+ 23.700u {vdd/2+0.05-0.2625} 23.701u {vdd/2+0.05-0.3500})
Rsp sigp inp 500
Rsn sign inn 500

.include benches/trim_centre.inc

* KLU solves the same matrix as the default sparse solver in less time.
.options reltol=1e-4 klu
.control
set num_threads=1
* Every node is kept for the stress check in the post script
save all
tran 5n 25u 15u
write stress.raw

let sampled = v(inp) - v(inn)
let held = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2 - v(xdut.xcm.vcmo)

* Common mode settled before the first level
meas tran cm_start find outcm at=15.989u
let cm_start_mv = cm_start * 1000
print cm_start_mv

let worst = 0
let sampled_low = 0
let held_low = 0
let sampled_high = 0
let held_high = 0
let k = 0
while k < 9
  let tsample = (16 + k) * 1u + 525n
  let thold = (16 + k) * 1u + 989n
  meas tran vsampled find sampled at=$&tsample
  meas tran vheld find held at=$&thold
  let error = abs(vheld - vsampled)
  if error > worst
    let worst = error
  end
  if k = 0
    let sampled_low = vsampled
    let held_low = vheld
  end
  if k = 8
    let sampled_high = vsampled
    let held_high = vheld
  end
  let k = k + 1
end
let held_err_mv = worst * 1000
print held_err_mv

* Gain from the sampled input to the held output over the full-scale staircase
let gain_error_ppm = ((held_high - held_low) / (sampled_high - sampled_low) - 1) * 1e6
print gain_error_ppm
rusage cputime
.endc
.end
