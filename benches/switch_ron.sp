switch_ron: on-resistance of both bootstrapped switches over the input range
.include circuits/sampler_core.spice

* SUPPLY
Vsupply vdd 0 {vdd}

* DEVICE UNDER TEST
Xdut inp inn botp botn sump sumn trk ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd 0 sampler_core
Vsump sump 0 {vdd/2}
Vsumn sumn 0 {vdd/2}

* CLOCK
* The first microsecond is a hold phase, so the bootstrap capacitors charge
* before the first track phase.
Vtrk trk_drive 0 pulse(0 {vdd} 1u 1n 1n 529n 1u)
Rtrk trk_drive trk 50

* INPUT LEVELS
* One level for each track phase from 1 us on, changed during the hold phase
* before it: this corner's range of VDD/2 +- 0.35 V with the common mode 50 mV high.
Vinp inp 0 pwl(0 {vdd/2-0.30} 1.7u {vdd/2-0.30} 1.701u {vdd/2-0.16} 2.7u {vdd/2-0.16}
+ 2.701u {vdd/2-0.02} 3.7u {vdd/2-0.02} 3.701u {vdd/2+0.12} 4.7u {vdd/2+0.12}
+ 4.701u {vdd/2+0.26} 5.7u {vdd/2+0.26} 5.701u {vdd/2+0.40})
Vinn inn inp 0

* TEST CURRENT
* 100 uA is pushed from each output back into its input during the middle of every
* track phase only, so the held plates are not charged in hold.
Itestp 0 botp pulse(0 100u 1.1u 1n 1n 380n 1u)
Itestn 0 botn pulse(0 100u 1.1u 1n 1n 380n 1u)

* KLU solves the same matrix as the default sparse solver in less time.
.options reltol=1e-5 klu
.control
set num_threads=1
save v(inp) v(botp) v(botn)
tran 1n 6.5u

let drop_p = (v(botp) - v(inp)) / 100u
let drop_n = (v(botn) - v(inp)) / 100u
meas tran ron_p1 find drop_p at=1.45u
meas tran ron_p2 find drop_p at=2.45u
meas tran ron_p3 find drop_p at=3.45u
meas tran ron_p4 find drop_p at=4.45u
meas tran ron_p5 find drop_p at=5.45u
meas tran ron_p6 find drop_p at=6.45u
meas tran ron_n1 find drop_n at=1.45u
meas tran ron_n2 find drop_n at=2.45u
meas tran ron_n3 find drop_n at=3.45u
meas tran ron_n4 find drop_n at=4.45u
meas tran ron_n5 find drop_n at=5.45u
meas tran ron_n6 find drop_n at=6.45u

* A resistance at or below zero means that the switch did not carry the test current.
let ron_all = vector(12)
let ron_all[0] = ron_p1
let ron_all[1] = ron_p2
let ron_all[2] = ron_p3
let ron_all[3] = ron_p4
let ron_all[4] = ron_p5
let ron_all[5] = ron_p6
let ron_all[6] = ron_n1
let ron_all[7] = ron_n2
let ron_all[8] = ron_n3
let ron_all[9] = ron_n4
let ron_all[10] = ron_n5
let ron_all[11] = ron_n6
if vecmin(ron_all) le 0
  echo "error: no test current through a switch"
  quit 1
end
let ron_ohm = vecmax(ron_all)
print ron_ohm
rusage cputime
.endc
.end
