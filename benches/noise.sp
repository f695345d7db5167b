noise: input-referred noise from .noise in track and in hold, with the switches held in each state
.include benches/leaves.inc

* OTA OUTPUTS JOINED
Vjoinp amp_outp outp 0
Vjoinn amp_outn outn 0

* INPUTS SHORTED AT MID-SCALE
* The source resistors stay noisy: in track they and the switches together give
* the full kT/C, whatever the share of each.
Vsig sig 0 dc {vdd/2} ac 1
Rsp sig inp 500
Rsn sig inn 500

* SAMPLING CAPACITANCE
* A second sampler_core with its switches open, bottom plates driven and top plates
* held, gives Cs of one side from the current into its top plate. No device inside
* the core is named, so the same line reads a drawn core.
Xprobe probe_in probe_in probe_botp probe_botn probe_sump probe_sumn 0 probe_ckn_p probe_dlyn_p probe_ready_p probe_ready3_p probe_ckn_n probe_dlyn_n probe_ready_n probe_ready3_n vdd 0 sampler_core
Vprobe_in probe_in 0 {vdd/2}
Vprobe_botp probe_botp 0 dc {vdd/2} ac 1
Vprobe_botn probe_botn 0 {vdd/2}
Vprobe_sump probe_sump 0 {vdd/2}
Vprobe_sumn probe_sumn 0 {vdd/2}

* DRAWN SAMPLING CAPACITANCE
* The MIM units of one Cs as sampler_core places them. A drawn core's probe also
* reads the metal 4 over each plate that extraction adds, about 4% of Cs, which the
* MIM layer shields in the device, so kT/C is taken from these units. The test of
* the noise budget checks their sizes against sampler_core.
XCdrawn1 drawn_top drawn_bottom sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCdrawn2 drawn_top drawn_bottom sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Vdrawn_top drawn_top 0 0
Vdrawn_bottom drawn_bottom 0 dc 0 ac 1

* SAMPLED CHARGE
* After S2 opens, the charge on each summing node is what reaches the output in hold:
* vout = vbot - vsum/beta per side. beta is measured below and set into Esampled.
Ebottom bottom_diff 0 botp botn 1
Esampled sampled bottom_diff sumn sump 1.14
Ibeta 0 botp dc 0 ac 0

.control
set num_threads=1

.include benches/settling_run.inc
let state = 0
let x = 0
let ron_s3 = 0
let gm1 = 0
let gm_folding = 0
let gm_sink = 0
let beta = 0
let cs = 0
let cs_drawn = 0
let inverse_beta = 0
while state < 2
.include benches/hold_track_op.inc

  if state = 0
    * HOLD
    * x = 2 Ron gm1, with Ron the S3 switch in series with Cs in the hold loop
    let ron = 1 / (@m.xflip.xms3pn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xflip.xms3pp.msky130_fd_pr__pfet_01v8_lvt[gds])
    let gm1 = @m.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt[gm]
    let const.x = 2 * ron * gm1
    let const.ron_s3 = ron
    let const.gm1 = gm1
    * The lecture's nf = 1 + (gm_folding + gm_sink) / gm1 of one side: the eight
    * folding and six sink-leg pfets on foldp, and the six sink nfets below them
    let gm_folding = 0
    let gm_folding = gm_folding + @m.xamp.xmfp.msky130_fd_pr__pfet_01v8[gm] + @m.xamp.xmfp1.msky130_fd_pr__pfet_01v8[gm]
    let gm_folding = gm_folding + @m.xamp.xmfp2.msky130_fd_pr__pfet_01v8[gm] + @m.xamp.xmfp3.msky130_fd_pr__pfet_01v8[gm]
    let gm_folding = gm_folding + @m.xamp.xmfp4.msky130_fd_pr__pfet_01v8[gm] + @m.xamp.xmfp5.msky130_fd_pr__pfet_01v8[gm]
    let gm_folding = gm_folding + @m.xamp.xmfp6.msky130_fd_pr__pfet_01v8[gm] + @m.xamp.xmfp7.msky130_fd_pr__pfet_01v8[gm]
    let gm_folding = gm_folding + @m.xamp.xmfsp.msky130_fd_pr__pfet_01v8[gm] + @m.xamp.xmfsp1.msky130_fd_pr__pfet_01v8[gm]
    let gm_folding = gm_folding + @m.xamp.xmfsp2.msky130_fd_pr__pfet_01v8[gm] + @m.xamp.xmfsp3.msky130_fd_pr__pfet_01v8[gm]
    let gm_folding = gm_folding + @m.xamp.xmfsp4.msky130_fd_pr__pfet_01v8[gm] + @m.xamp.xmfsp5.msky130_fd_pr__pfet_01v8[gm]
    let const.gm_folding = gm_folding
    let gm_sink = 0
    let gm_sink = gm_sink + @m.xamp.xmsp.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xamp.xmsp1.msky130_fd_pr__nfet_01v8_lvt[gm]
    let gm_sink = gm_sink + @m.xamp.xmsp2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xamp.xmsp3.msky130_fd_pr__nfet_01v8_lvt[gm]
    let gm_sink = gm_sink + @m.xamp.xmsp4.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xamp.xmsp5.msky130_fd_pr__nfet_01v8_lvt[gm]
    let const.gm_sink = gm_sink

    * The summing nodes see only capacitors at 1 MHz, so their ratio to the
    * bottom plate is the feedback factor.
    alter @ibeta[acmag] = 1u
    ac lin 1 1meg 1meg
    let const.beta = mag(v(sump) / v(botp))
    let const.cs = mag(i(vprobe_sump)) / (2 * pi * 1meg)
    let const.cs_drawn = mag(i(vdrawn_top)) / (2 * pi * 1meg)
    alter @ibeta[acmag] = 0

    noise v(outp,outn) vsig dec 20 1 10g 1
    print all > noise_hold.txt
  else
    * TRACK
    alter esampled gain = $&const.inverse_beta
    noise v(sampled) vsig dec 20 1 10g 1
    print all > noise_track.txt
  end
  let const.inverse_beta = 1 / beta
  let const.state = state + 1
end

* Facts for the post script
print beta cs cs_drawn ron_s3 gm1 gm_folding gm_sink x op_failures > noise_facts.txt
rusage cputime
.endc
.end
