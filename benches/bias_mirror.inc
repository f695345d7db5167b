* HOST BIAS MIRROR
* A PMOS mirror on the same supply, as a host builds it, fed by its reference current
* into bias_ref. L = 2 um keeps the output within a few percent of the reference down
* to 0.4 V of headroom. Vibias reads the current that reaches the pin.
XMbias_ref bias_ref bias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMbias_out bias_out bias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vibias bias_out ibias 0
