startup: output common mode 10 us after the supply ramps from zero with every capacitor empty
.include circuits/sample_hold.spice
.include benches/startup.inc
.include benches/bias.inc

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcm.vcmo)
tran 5n 10u uic
let outcm = (v(outp) + v(outn)) / 2 - v(xdut.xcm.vcmo)
meas tran cm_10u find outcm at=9.989u
let cm_err_mv = abs(cm_10u) * 1000
print cm_err_mv
rusage cputime
.endc
.end
