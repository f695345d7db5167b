stability: loop gain by double injection at the OTA outputs, differential in hold, common mode in hold and track
* The loop is broken between each OTA output and its net, so that series voltage and
* shunt current can be injected.
.include benches/leaves.inc

* INJECTION
Vsensep amp_outp injp 0
Vinjp injp outp dc 0 ac 0
Iinjp 0 injp dc 0 ac 0
Vsensen amp_outn injn 0
Vinjn injn outn dc 0 ac 0
Iinjn 0 injn dc 0 ac 0

* INPUTS SHORTED AT MID-SCALE
Vsig sig 0 {vdd/2}
Rsp sig inp 500
Rsn sig inn 500

* KLU solves the same matrix as the default sparse solver in less time.
.options klu

.control
set num_threads=1

.include benches/settling_run.inc
let state = 0
let pm_diff_deg = 0
let gbw_mhz = 0
let diff_beta = 0
let dc_loop_gain_db = 0
let tv_cm = 0
let pm_cm_hold = 0
let pm_cm_track = 0
while state < 2
.include benches/hold_track_op.inc

  * INJECTION RUNS
  * Voltage injection gives Tv = -vx/vy and current injection Ti = -ix/iy, with x on the
  * OTA side and y on the load side; then T = (Tv Ti - 1) / (Tv + Ti + 2).
  if state = 0
    alter @vinjp[acmag] = 1
    alter @vinjn[acmag] = 1
    alter @vinjn[acphase] = 180
    ac dec 20 10 10g
    let tv = -(v(amp_outp) - v(amp_outn)) / (v(outp) - v(outn))
    let beta = mag((v(sump) - v(sumn)) / (v(botp) - v(botn)))
    alter @vinjp[acmag] = 0
    alter @vinjn[acmag] = 0
    alter @iinjp[acmag] = 1
    alter @iinjn[acmag] = 1
    alter @iinjn[acphase] = 180
    ac dec 20 10 10g
    let ti = -(i(vsensep) - i(vsensen)) / (i(vinjp) - i(vinjn))
    let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = cph(loop) * 180 / pi
    let beta = ac1.beta
    meas ac diff_crossover when loop_mag=1 fall=1
    meas ac diff_phase find loop_phase at=$&diff_crossover
    meas ac diff_beta find beta at=1meg
    let const.pm_diff_deg = 180 + diff_phase
    let const.gbw_mhz = diff_crossover / diff_beta / 1e6
    let const.diff_beta = diff_beta
    let const.dc_loop_gain_db = db(loop_mag[0])
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
    alter @iinjn[acphase] = 0
  end

  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  alter @vinjn[acphase] = 0
  ac dec 20 10 10g
  let const.tv_cm = -(v(amp_outp) + v(amp_outn)) / (v(outp) + v(outn))
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac dec 20 10 10g
  let ti = -(i(vsensep) + i(vsensen)) / (i(vinjp) + i(vinjn))
  let loop = (tv_cm * ti - 1) / (tv_cm + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop) * 180 / pi
  meas ac cm_crossover when loop_mag=1 fall=1
  meas ac cm_phase find loop_phase at=$&cm_crossover
  let pm_cm_state = 180 + cm_phase
  print state pm_cm_state
  if state = 0
    let const.pm_cm_hold = pm_cm_state
  else
    let const.pm_cm_track = pm_cm_state
  end
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  let const.state = state + 1
end

let pm_cm_deg = min(pm_cm_hold, pm_cm_track)
print dc_loop_gain_db diff_beta
if op_failures = 0
  print pm_diff_deg pm_cm_deg gbw_mhz
else
  echo "operating point checks failed, no figures"
end
rusage cputime
.endc
.end
