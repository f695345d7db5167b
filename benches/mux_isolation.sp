mux_isolation: a full-scale tone on an off channel, seen through the selected channel
.include circuits/mux_sample_hold.spice
.include circuits/sample_hold.spice
.include benches/mux_fixture.sp
.include benches/clocks.inc

* CHANNEL INPUTS THROUGH 500 OHM
* Channel 2 is selected at zero differential input. Channel 3 beside it carries
* bin 7 of 16 at 1 MS/s, 1.4 Vpp differential, and the others sit at VDD/2.
Vmid mid 0 {vdd/2}
Vtonep tonep 0 sin({vdd/2} 0.35 437.5k 0 0 0)
Vtonen tonen 0 sin({vdd/2} -0.35 437.5k 0 0 0)
R0p mid in0p 500
R0n mid in0n 500
R1p mid in1p 500
R1n mid in1n 500
R2p mid in2p 500
R2n mid in2n 500
R3p tonep in3p 500
R3n tonen in3n 500
R4p mid in4p 500
R4n mid in4n 500
R5p mid in5p 500
R5n mid in5n 500
R6p mid in6p 500
R6n mid in6n 500
R7p mid in7p 500
R7n mid in7n 500

* SELECTION THROUGH 50 OHM
* Channel 2 from the start, as the sequencer holds it with fixed set.
Vselect select_drive 0 {vdd}
Vdeselect deselect_drive 0 0
Rsel0 deselect_drive sel0 50
Rsel1 deselect_drive sel1 50
Rsel2 select_drive sel2 50
Rsel3 deselect_drive sel3 50
Rsel4 deselect_drive sel4 50
Rsel5 deselect_drive sel5 50
Rsel6 deselect_drive sel6 50
Rsel7 deselect_drive sel7 50
Rshort deselect_drive short 50

.include benches/trim_centre.inc

* KLU and device bypass, as in every multiplexer deck; their cost and error are in
* doc/cpu.rst.
.options reltol=1e-4 klu bypass=1
.control
set num_threads=1
save v(outp) v(outn)
tran 20n 20u
let held = v(outp) - v(outn)

* RECORD
* 16 held samples from the track at 4 us
let record = vector(16)
let k = 0
while k < 16
  let thold = (4 + k) * 1u + 989n
  meas tran vheld find held at=$&thold
  let record[k] = vheld
  let k = k + 1
end
setplot new
let index = vector(16)
let held = tran1.record
setscale index
wrdata held.dat held
rusage cputime
.endc
.end
