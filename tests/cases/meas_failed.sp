meas_failed: a measure past the end of the transient keeps its old value
V1 in 0 pulse(0 1 0 1u 1u 1 2)
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
tran 1u 100u
meas tran v_end find v(out) at=50u
meas tran v_end find v(out) at=200u
print v_end
.endc
.end
