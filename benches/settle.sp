settle: hold output after a full-scale differential step against the same sample held for 5 us
.include circuits/sample_hold.spice
.include benches/fixture.inc

* CLOCKS
* Sixteen normal cycles at -0.7 V, then the step is sampled in cycle 16, whose hold
* runs for 5 us. The output at 450 ns of that hold is compared with the output at 5 us.
Vtrk trk_drive 0 pulse(0 {vdd} 0 1n 1n 529n 1u 17)
Rtrk trk_drive trk 50
Vtrke trke_drive 0 pulse(0 {vdd} 0 1n 1n 524n 1u 17)
Rtrke trke_drive trke 50
Vhld hld_train 0 pulse(0 {vdd} 540n 1n 1n 449n 1u 16)
Vhldlong hld_drive hld_train pwl(0 0 16.540u 0 16.541u {vdd} 21.540u {vdd} 21.541u 0)
Rhld hld_drive hld 50

* INPUTS THROUGH 500 OHM
Vsigp sigp 0 pwl(0 {vdd/2-0.35} 15.700u {vdd/2-0.35} 15.701u {vdd/2+0.35})
Vsign sign 0 pwl(0 {vdd/2+0.35} 15.700u {vdd/2+0.35} 15.701u {vdd/2-0.35})
Rsp sigp inp 500
Rsn sign inn 500

.include benches/trim_centre.inc

* KLU solves the same matrix as the default sparse solver in less time.
.options reltol=1e-5 klu
.control
set num_threads=1
save v(outp) v(outn) i(vsigp)
tran 5n 21.6u 15u

let held = v(outp) - v(outn)
meas tran held_450n find held at=16.989u
meas tran held_5u find held at=21.539u
let settle_err_mv = abs(held_450n - held_5u) * 1000
print settle_err_mv

* Charge that the positive input draws from its source in a track phase, after the
* 0.7 V step of that side and with the input steady one cycle before
let source_current = -i(vsigp)
meas tran kick_step integ source_current from=16u to=16.53u
meas tran kick_steady integ source_current from=15u to=15.53u
let kick_step_pc = kick_step * 1e12
let kick_steady_pc = kick_steady * 1e12
let input_cap_pf = kick_step_pc / 0.7
print kick_step_pc kick_steady_pc input_cap_pf
rusage cputime
.endc
.end
