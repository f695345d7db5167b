power: mean supply power at 1 MS/s with a full-scale tone
.include circuits/sample_hold.spice
.include benches/fixture.inc
.include benches/clocks.inc

* INPUTS THROUGH 500 OHM
Vsigp sigp 0 sin({vdd/2} 0.35 484.375k 0 0 0)
Vsign sign 0 sin({vdd/2} -0.35 484.375k 0 0 0)
Rsp sigp inp 500
Rsn sign inn 500

.include benches/trim_centre.inc

* The host's bias mirror hangs on the same supply, so both its branches are counted.
* Clock and trim drivers are the host's and are not counted.
* KLU solves the same matrix as the default sparse solver in less time.
.options klu

.control
set num_threads=1
save i(vsupply) v(vdd) i(vibias) v(ibias)
tran 5n 26u 15u
let supply_power = -i(vsupply) * v(vdd)
meas tran mean_power avg supply_power from=16u to=26u
let power_mw = mean_power * 1000
print power_mw

* Current of the vdd pin alone, without the host's mirror, and the bias it delivers
let own_current = -i(vsupply) - i(vibias) - 10u
meas tran mean_own avg own_current from=16u to=26u
meas tran mean_bias avg i(vibias) from=16u to=26u
let supply_ua = mean_own * 1e6
let ibias_ua = mean_bias * 1e6
meas tran ibias_pin_v avg v(ibias) from=16u to=26u
print supply_ua ibias_ua ibias_pin_v
rusage cputime
.endc
.end
