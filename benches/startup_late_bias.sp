startup_late_bias: output common mode 10 us after a bias that arrives 5 us after the supply
.include circuits/sample_hold.spice
.include benches/startup.inc

* LATE BIAS
* The host's reference current starts 5 us after the supply has reached its value,
* as from a reference that settles after the rail.
Iref bias_ref 0 pwl(0 0 6u 0 6.1u 10u)
.include benches/bias_mirror.inc

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcm.vcmo) v(ibias)
tran 5n 16.1u uic
let outcm = (v(outp) + v(outn)) / 2 - v(xdut.xcm.vcmo)
meas tran cm_at_supply find outcm at=9.989u
meas tran cm_at_bias find outcm at=15.989u
meas tran ibias_pin_v find v(ibias) at=15.989u
let cm_supply_mv = abs(cm_at_supply) * 1000
let cm_bias_mv = abs(cm_at_bias) * 1000
print cm_supply_mv cm_bias_mv ibias_pin_v
rusage cputime
.endc
.end
