switch_res: on-resistance of S2, S3 and S4 and the reference ladder taps
* Each switch sits in its own flip_switches copy with only its own clock high.

* LADDERS
Xcm outp_cm outn_cm cmfb_cm vcmi vbn 0 0 vdd 0 cmfb
Vcm_p outp_cm 0 {vdd/2}
Vcm_n outn_cm 0 {vdd/2}
Vbn vbn 0 0.6
Evcmi vcmi_copy 0 vcmi 0 1

* S2, TRKE HIGH
Xs2 botp2 botn2 sump2 sumn2 outp2 outn2 vcmi_copy 0 vdd 0 vdd 0 flip_switches
Is2 0 sump2 1u
Vbot2p botp2 0 {vdd/2}
Vbot2n botn2 0 {vdd/2}
Vout2p outp2 0 {vdd/2}
Vout2n outn2 0 {vdd/2}

* S3, HLD HIGH, BOTTOM PLATE SWEPT OVER THE OUTPUT RANGE
Xs3 botp3 botn3 sump3 sumn3 outp3 outn3 vcmi_copy 0 0 vdd vdd 0 flip_switches
Is3 0 botp3 1u
Vout3p outp3 0 dc 0.81
Vout3n outn3 0 {vdd/2}
Vsum3p sump3 0 {vdd/2}
Vsum3n sumn3 0 {vdd/2}
Vbot3n botn3 0 {vdd/2}

* S4, TRK HIGH
Xs4 botp4 botn4 sump4 sumn4 outp4 outn4 vcmi_copy vdd 0 0 vdd 0 flip_switches
Is4 0 outp4 1u
Vout4n outn4 0 {vdd/2}
Vbot4p botp4 0 {vdd/2}
Vbot4n botn4 0 {vdd/2}
Vsum4p sump4 0 {vdd/2}
Vsum4n sumn4 0 {vdd/2}

Vsupply vdd 0 {vdd}

.control
set num_threads=1
op
let vcmi_v = v(vcmi)
let vcmo_v = v(xcm.vcmo)
let s2_ohm = (v(sump2) - v(vcmi_copy)) / 1u
let s4_ohm = (v(outp4) - v(outn4)) / 1u
print vcmi_v vcmo_v s2_ohm s4_ohm
dc Vout3p 0.46 1.16 0.01
let s3_curve = (v(botp3) - v(outp3)) / 1u
meas dc s3_ohm max s3_curve
meas dc s3_min_ohm min s3_curve
.endc
.end
