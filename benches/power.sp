power: mean supply power at 1 MS/s with a full-scale tone
.include circuits/sample_hold.spice
.include benches/fixture.inc
.include benches/clocks.inc

* INPUTS THROUGH 500 OHM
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
Vquarter quarter 0 {vdd}

* The bias current source hangs on the same supply, so it is counted too.
* Clock and trim drivers are the host's and are not counted.
* KLU solves the same matrix as the default sparse solver in less time.
.options klu

.control
set num_threads=1
save i(vsupply) v(vdd)
tran 5n 26u 15u
let supply_power = -i(vsupply) * v(vdd)
meas tran mean_power avg supply_power from=16u to=26u
let power_mw = mean_power * 1000
print power_mw
rusage cputime
.endc
.end
