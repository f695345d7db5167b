mux_function: power-up trim through the short, a scan of every channel and a full-scale channel change
.include circuits/mux_sample_hold.spice
.include circuits/sample_hold.spice
.include benches/mux_fixture.sp
.include benches/clocks.inc
.include benches/mux_logic.sp

* CHANNEL INPUTS THROUGH 500 OHM
* Static levels from -0.7 V to +0.7 V differential, one a channel. The common
* mode sits 50 mV above VDD/2, the top of its range, where the bootstrapped
* gates reach highest for the stress check.
.param cm={vdd/2+0.05}
Vc0p s0p 0 {cm+0.2625}
Vc0n s0n 0 {cm-0.2625}
Vc1p s1p 0 {cm-0.2625}
Vc1n s1n 0 {cm+0.2625}
Vc2p s2p 0 {cm+0.175}
Vc2n s2n 0 {cm-0.175}
Vc3p s3p 0 {cm}
Vc3n s3n 0 {cm}
Vc4p s4p 0 {cm+0.0875}
Vc4n s4n 0 {cm-0.0875}
Vc5p s5p 0 {cm-0.175}
Vc5n s5n 0 {cm+0.175}
Vc6p s6p 0 {cm-0.35}
Vc6n s6n 0 {cm+0.35}
Vc7p s7p 0 {cm+0.35}
Vc7n s7n 0 {cm-0.35}
R0p s0p in0p 500
R0n s0n in0n 500
R1p s1p in1p 500
R1n s1n in1n 500
R2p s2p in2p 500
R2n s2n in2n 500
R3p s3p in3p 500
R3n s3n in3n 500
R4p s4p in4p 500
R4n s4n in4n 500
R5p s5p in5p 500
R5n s5n in5n 500
R6p s6p in6p 500
R6n s6n in6n 500
R7p s7p in7p 500
R7n s7n in7n 500

* HOST CONTROLS
* Every channel in the mask. With one vote the search ends on the trk edge at
* 22 us, so the tracks from 23 us scan channels 0 to 7. From 30.1 us the host
* fixes channel 7 for one more track, then channel 6 for two: channel 7 at
* +0.7 V is entered from channel 6 at -0.7 V, and channel 6 from channel 7.
Vmask0 mask0 0 1
Vmask1 mask1 0 1
Vmask2 mask2 0 1
Vmask3 mask3 0 1
Vmask4 mask4 0 1
Vmask5 mask5 0 1
Vmask6 mask6 0 1
Vmask7 mask7 0 1
Vfixed fixed 0 pwl(0 0 30.1u 0 30.101u 1)
Vchannel2 channel2 0 1
Vchannel1 channel1 0 1
Vchannel0 channel0 0 pwl(0 1 31.1u 1 31.101u 0)

* KLU and device bypass, as in every multiplexer deck; their cost and error are in
* doc/cpu.rst.
.options reltol=1e-4 klu bypass=1
.control
set num_threads=1
* Every node from the end of the search is kept for the stress check in the post script
save all
tran 20n 34u 21.5u
write stress.raw

let held = v(outp) - v(outn)
let held_channel = 4 * v(held2) + 2 * v(held1) + v(held0)
let d0 = v(in0p) - v(in0n)
let d1 = v(in1p) - v(in1n)
let d2 = v(in2p) - v(in2n)
let d3 = v(in3p) - v(in3n)
let d4 = v(in4p) - v(in4n)
let d5 = v(in5p) - v(in5n)
let d6 = v(in6p) - v(in6n)
let d7 = v(in7p) - v(in7n)
let sequence_errors = 0

* END OF THE SEARCH
* The track at 22 us still samples the short, and its hold must not be valid.
meas tran busy_before find v(cal_busy) at=21.9u
meas tran busy_after find v(cal_busy) at=22.3u
meas tran done_after find v(done) at=22.3u
meas tran short_level find v(short) at=22.3u
meas tran supply find v(vdd) at=22.3u
meas tran valid_short find v(held_valid) at=22.9u
if busy_before < 0.5 | busy_after > 0.5 | done_after < 0.5
  echo "the search did not end on the trk edge at 22 us"
  let sequence_errors = sequence_errors + 1
end
if short_level < supply / 2
  echo "the track at 22 us did not sample the short"
  let sequence_errors = sequence_errors + 1
end
if valid_short > 0.5
  echo "held_valid is high for the hold of the short"
  let sequence_errors = sequence_errors + 1
end

* HELD SAMPLES
* Tracks from 23 us to 33 us, with the channel each one must sample
compose expected values 0 1 2 3 4 5 6 7 7 6 6
let count = length(expected)
let sampled_at = vector(count)
let held_at = vector(count)
let worst = 0
let i = 0
while i < count
  let k = expected[i]
  let tsample = (23 + i) * 1u + 525n
  let thold = (23 + i) * 1u + 989n
  let tflag = (23 + i) * 1u + 900n
  meas tran vsampled find d$&k at=$&tsample
  meas tran vheld find held at=$&thold
  meas tran valid find v(held_valid) at=$&tflag
  meas tran channel find held_channel at=$&tflag
  if valid < 0.5 | abs(channel - k) > 0.25
    echo "hold at $&thold s: held_valid $&valid, held_channel $&channel, expected channel $&k"
    let sequence_errors = sequence_errors + 1
  end
  let sampled_at[i] = vsampled
  let held_at[i] = vheld
  let worst = max(worst, abs(vheld - vsampled))
  let i = i + 1
end
print sequence_errors

* FIGURES
* Channel 3 at zero differential input is the fourth sample. A change is the
* first sample of a channel against the next one of the same channel.
if sequence_errors = 0
  let held_err_mv = worst * 1000
  let offset_trim_mv = abs(held_at[3]) * 1000
  let change_up_mv = abs(held_at[7] - held_at[8]) * 1000
  let change_down_mv = abs(held_at[9] - held_at[10]) * 1000
  let change_err_mv = max(change_up_mv, change_down_mv)
  print held_err_mv offset_trim_mv change_up_mv change_down_mv change_err_mv
else
  echo "the selection did not follow the sequence, no figures"
end
rusage cputime
.endc
.end
