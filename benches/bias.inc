* BIAS FROM THE HOST
Iref bias_ref 0 10u
.include bias_mirror.inc
