.subckt mux_sample_hold in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n outp outn trk trke hld trim4 trim3 trim2 trim1 trim0 half quarter ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 short vdd vss

* CHANNEL SELECT
Xmux in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n muxp muxn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 short ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd vss channel_mux

* SAMPLE-AND-HOLD
* Its bootstrap drivers time the channel gates too.
Xsh muxp muxn outp outn trk trke hld trim4 trim3 trim2 trim1 trim0 half quarter ibias ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd vss sample_hold

.ends
