.subckt sample_hold inp inn outp outn trk trke hld trim4 trim3 trim2 trim1 trim0 half quarter ibias ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd vss

* SAMPLING
Xcore inp inn botp botn sump sumn trk ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd vss sampler_core

* FLIP-AROUND SWITCHES
Xflip botp botn sump sumn outp outn vcmi trk trke hld vdd vss flip_switches

* AMPLIFIER
* The positive top plate drives the inverting input, so the loop through Cs+ is negative.
Xamp sumn sump outp outn cmfb foldp foldn vbn ibias vdd vss ota

* COMMON MODE AND REFERENCES
Xcm outp outn cmfb vcmi vbn trk hld vdd vss cmfb

* OFFSET TRIM
Xtrim foldp foldn trim4 trim3 trim2 trim1 trim0 half quarter vbn vdd vss trim_dac

.ends
