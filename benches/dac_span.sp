dac_span: held output from trim code 0 to code 31, a static code each, inputs shorted
.include circuits/sample_hold.spice
.include benches/fixture.inc
.include benches/clocks.inc

* SHORTED INPUTS THROUGH 500 OHM
Vsig sig 0 {vdd/2}
Rsp sig inp 500
Rsn sig inn 500

* CODE 0, THEN CODE 31 FROM 8 US
* Half and quarter stay off. The references still settle over the first 12 us,
* which moves the span read at 8 us by about 0.2%.
Vtrim4 trim4 0 pwl(0 0 8.002u 0 8.003u {vdd})
Vtrim3 trim3 0 pwl(0 0 8.002u 0 8.003u {vdd})
Vtrim2 trim2 0 pwl(0 0 8.002u 0 8.003u {vdd})
Vtrim1 trim1 0 pwl(0 0 8.002u 0 8.003u {vdd})
Vtrim0 trim0 0 pwl(0 0 8.002u 0 8.003u {vdd})
Vhalf half 0 0
Vquarter quarter 0 0

* KLU solves the same matrix as the default sparse solver in less time.
.options reltol=1e-5 klu
.control
set num_threads=1
save v(outp) v(outn)
tran 5n 9u
let held = v(outp) - v(outn)
meas tran at_code0 find held at=7.989u
meas tran at_code31 find held at=8.989u
let span_mv = (at_code31 - at_code0) * 1000
let lsb_mv = span_mv / 31
print span_mv lsb_mv
rusage cputime
.endc
.end
