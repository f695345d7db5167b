meas_clean: every measure finds its point, and a printed name holds the word error
V1 in 0 pulse(0 1 0 1u 1u 1 2)
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
tran 1u 100u
meas tran v_end find v(out) at=100u
let cm_error_mv = (1 - v_end) * 1000
print v_end cm_error_mv
.endc
.end
