Design failures
===============

Each entry gives what failed, why, and the fix. All figures are schematic. Unless an
entry names another run, they come from ``signoff sim signoff/pilot_track.toml BENCH
--corner CORNER`` on the circuits of the time, outside CI.

Common-mode loop too slow to start
----------------------------------
With Cc = 0.2 pF and Cr = 0.1 pF per side, the switched-capacitor CMFB removes only a
third of the common-mode error each cycle. From the operating point at t = 0, where the
outputs start near ground, the ``function`` transient at tt was still 5 mV off ``vcmo``
after 16 cycles, and from a cold supply ramp the ``startup`` bench read 36 mV at 10 us
against the 20 mV row. The ``sfdr`` bench refused to start its record.

Fix: Cr is 0.4 pF, so two thirds of the error goes each cycle. Cr only loads the
outputs in track, when S4 shorts them. ``vcmo`` was moved to its own resistor string and
its decoupling cut to 1 pF, because the summing nodes kick ``vcmi`` each cycle and a
shared string passed five sixths of that kick to ``vcmo``. The ``startup`` bench then
read 0.27 mV at tt and 0.39 mV at worst in the ``signoff run`` of ``make test``. The
datasheet gives the figures of the present circuit.

Bench DC paths too weak
-----------------------
The plan held each floating node at its mid-hold voltage through 1 Tohm. The off
switches at the CMFB node leak about 1 pA, so the path dropped about 0.9 V and the
operating point of the ``stability`` bench put the outputs 0.84 V below ``vcmo``. Holding
node voltages to ground also left the common-mode loop open at DC.

Fix: each floating capacitor (Cs, Cc and the bootstrap capacitor) is held at its own
voltage from the settling run through 100 Mohm, which closes the loops that the
capacitors close in a transient. The paths are open during the settling run itself,
since 100 Mohm across Cc moved the common mode by about 6 mV/us.

Settling run started from the wrong state
-----------------------------------------
ngspice uses a source's ``dc`` value, not its value at t = 0, for the operating point
that starts a transient. The ``hld`` source of the ``noise`` and ``stability`` benches
carried ``dc`` at VDD for the hold analysis, so the settling run started in hold and was
still 33 mV off ``vcmo`` at 20 us. The ``dc`` values now equal the t = 0 values and are
changed by ``alter`` after the transient.

Transient step capped at the print step
---------------------------------------
ngspice caps its internal step at the smaller of the print step and a fiftieth of the
span. A print step of 0.1 ns made the 25 us ``function`` run take 292 s of CPU at tt.
With a 5 ns print step the truncation-error control still refines every clock edge, the
held error moved from 0.1473 to 0.1428 mV, and the run took 27 s (the same deck in
plain ngspice at tt).

Sampled noise below kT/C in .noise
----------------------------------
With the source resistors noisy, the track ``.noise`` run should give 2kT/(beta Cs) at
the sampling capacitors. At tt and 85 C it gave 51.5 uV against 58.7 uV (a ratio of
0.88). The bench now takes the larger of the two for the sampled part and fails if the
ratio leaves 0.85 to 1.15. With the source resistors silenced the ratio fell to 0.81,
so the check catches that slip.

Noise over the limit at ff_hot
------------------------------
With a 1 pF band-limiting capacitor per output, the ``noise`` bench read 131.8 uV at
ff_hot and 85 C against the 130 uV row (hold 116 uV, 73% of it from the OTA). A
``.noise`` run of the OTA alone at tt put its noise factor near 5 on the budget's
scale, where 2.8 was planned, because the kit's channel noise is high. The band limit
was raised to 1.5 pF per output, which gave 124.4 uV at ff_hot, with the closed loop
about 14% slower and the ``settle`` bench at 0.0017 mV at ss_hot. It is now two 1.5 pF
units, 3 pF per output, where the clean-clone CI run on commit 525ce37 read 109.1 uV at
ff_hot.

Static output common-mode error
-------------------------------
The SC CMFB passes the OTA's balance error straight to the output common mode, since at
equilibrium cmfb - vbn equals the output CM error. The trim DAC's common-mode current
and the tail's Vds differed from the bias reference over the corners, so the error
was +2 mV at ss_cold and -3.1 mV at ff_hot, and records that wait for the CM to be
within 1 mV would never start. The mirrors are now single-finger copies (the kit shifts
Vt by each instance's total width), and the folding sources are set from a leg that
holds a tail finger under a copy of the input pair and the DAC's common-mode current.
The error is now under 0.35 mV at every corner.

Folding-source bias started late
--------------------------------
The new tail-replica leg was pulled down by one DAC unit (0.13 uA) against 4.6 pF of
folding-source gates, so after a cold supply ramp the folding sources turned on only at
9.7 us (tt) and 11.5 us (ss_cold). The ``startup`` bench read 205 mV. A start-up
circuit now pulls the leg with 5 uA while its drain is low and turns off once it runs.
The ``startup`` bench then read 0.27 mV at tt.

Bootstrap stress at ff_hot
--------------------------
Every terminal pair of every device must stay within 1.98 V. The own
check reads the ``function`` bench at ff_hot, whose input common mode sits 50 mV high.
Six attempts are recorded. The figures of the third come from that check, the first
two were measured on the sampler alone with a 20 ps step outside CI, and the last
three were made on the redrawn core.

1. The first cut put 2.8 V across the gate pull-down cascode at turn-off. Turn-off is
   now sequenced: the bottom plate is pulled down first, so the gate falls to about
   VDD, and the gate discharge is enabled six gate delays later. Worst pair after it:
   2.022 V on the bottom-plate reset device, because the plate dips 30 mV below vss at
   turn-on while the reset gate is at VDD.
2. The reset is pulled up by nfet followers, a threshold below VDD, which brought the
   reset device to 1.711 V. The boosted path still read 1.9945 V (the pass device),
   since releasing the discharge kicks the gate about 11 mV below vss. A gate-only
   device added to cancel that kick put 2.16 V across itself in the whole circuit at
   tt and was removed.
3. A weak long pfet holds the cascode node up during hold and turns off two gate
   delays after the boost enable, so the gate sits 13.5 mV above vss before the kicks.
   The boosted path now reads 1.9666 V at ff_hot. It costs about 9 uA per switch in
   hold (the ``power`` bench read 0.186 mW at tt then).

The worst pair was then 2.0157 V on the schematic and 2.0285 V on the first drawn
core, the output of a delay-line inverter kicked past its rail by its routing. At
VDD = 1.98 V any overshoot of a rail-connected node exceeds the limit.

When the core was drawn again with the bootstrap driver split from the gate cells,
the delay line moved into the driver cell, away from every boosted track. Three more
attempts were made against the logic nodes of the gate cell, which now carry the
worst pair. Their figures come from ``signoff sim signoff/pilot_track.toml function
--corner ff_hot`` on the extracted core.

4. The redrawn core with its channels packed (0.8 um pitch) read 2.1328 V: the
   bottom plate dipped 0.28 V below vss (see the next note), and the local
   ``discharge`` node overshot to 2.088 V, kicked by the ``ck`` track beside it
   (4.3 fF between them). With the replica fixed, the gate cell's tracks were put
   on a 1.2 um pitch, which read 2.0666 V, still on ``discharge``.
5. The select stage that makes ``ck`` was made weaker (1.68 um series PMOS, 0.42 um
   NMOS) so that its edges are slower. ``discharge`` then read 2.0526 V, and the
   static ``seln`` node, which the clock kicks through the stacks it gates, became
   the worst pair at 2.0667 V. Its inverter was made stronger with 15 fF on its
   output (2.0517 V).
6. The series pull-up of the discharge enable was doubled to 2 um, so that it holds
   ``discharge`` harder against the ``ck`` kick, which read 2.0416 V. Leaving the
   tracks next to ``ck``, ``ckn`` and ``dlyn`` empty instead read 2.0555 V, on the
   driver's ``ready`` outputs, and was not kept.

The check reads every device of the whole circuit and prints the worst pair of each
block. After the sixth attempt it read 2.0416 V (boosted path 1.9898 V). With the
bootstrap driver split from the gate cells (next note), the clean-clone CI run on
commit 525ce37 reads 2.0504 V on the ``ready`` output of a bootstrap driver, with the
boosted path at 1.9812 V, the ``cmfb`` clock buffers at 2.0118 V and
``flip_switches`` at 1.9916 V. The check stays unmet and is listed in
``signoff/pending``.

Bootstrap driver split from the gate cells
------------------------------------------
The clock buffers, the delay line and the ready chain moved into ``bootstrap_driver``,
which times the sampler's gate cell and the eight channel gate cells of its side.
The ready chain now starts from a replica of a selected cell's select stages,
discharge enable and boost stage.

- On the schematic, the select device of the hold bias sat between ``vdd`` and the
  hold device. The faster ``ready2`` edge of the driver kicked the node between them
  0.2 V above the rail (2.1858 V at ff_hot). It now sits on the cascode side.
- On the first drawing the replica's nets were short while a cell's ``ck``,
  ``discharge`` and ``boost`` tracks span its row and carry 12 to 16 fF more. The
  ready chain released the bottom plate while the real ``boost`` was still at
  1.2 V, so the plate dipped to -0.285 V at ff_hot and the pass pull-up saw 2.133 V.
  MOS loads of the same capacitance on the replica nets bring the dip to -25 mV.

Multiplexer first runs
----------------------
Found by ``signoff sim signoff/mux_sample_hold.toml mux_function`` and a first deck
of the multiplexer at tt.

- The hold device and a select device in series left a floating node between them.
  In a deselected channel cell the ``ready2`` edge kicked it to -1.63 V at ff_hot
  (3.61 V across the hold device). The hold device is now gated by a NAND of
  ``ready3`` and ``sel``, and the ``ready2`` port is gone.
- With the short only joining the two outputs, the pair floated: it started at 0 V
  after power-up and rose about 20 mV a cycle, because every track takes the
  bootstrap capacitor's bottom-plate charge from it. A switched divider now ties the
  pair to VDD/2 while the short is selected.
- With that tie on one output only, its recovery current crossed the short and left
  0.7 mV on every channel after the trim at ss_cold (``mux_offset`` 0.715 mV). Each
  output now has its own tie, and the offset reads 0.003 mV.

Multiplexer stress on schematic gate cells
------------------------------------------
The own stress check of the ``mux_function`` run at ff_hot reads 2.5124 V (clean-clone
run of ``.ci/run`` on commit 525ce37) on the drain of ``XMdischarge`` in the gate cells
of the multiplexer, that is on the cascode source, and 2.3762 V at tt (``signoff sim
signoff/mux_sample_hold.toml mux_function --corner tt`` on a copy of the deck without
bypass). In the tt run every channel
cell reaches it within 0.5 ns after the rising edge of ``trk`` that selects it: the
discharge device is off, the hold device has just been switched off, and the gate
rising to vin + VDD kicks the node through the cascode's drain junction until the hold
device's drain junction clamps it near VDD + 0.58 V. The same cell as drawn in the
sampler core carries 8.41 fF from that node to ``vdd`` and 3.06 fF to ``vss``
(extracted netlist), and the sampler's cells stay below 1.99 V; the schematic cells of
the multiplexer carry none.

Trial, not a product change: the same two capacitors added to the schematic cell in a
copy (``signoff sim signoff/mux_sample_hold.toml mux_function --corner ff_hot``) bring
the cascode source below the limit, and the worst pair becomes the delay stage of
the select (``XMs3p``, drain to source) at 2.1113 V, also a node whose drawn wiring
the schematic lacks. The row stays unmet until the multiplexer is drawn and its
extracted cells stand in the benches.

Reference capacitor that could not be drawn
-------------------------------------------
``cmfb`` made the 10 pF ``vcmi`` decoupling one ``cap_mim_m3_1`` square of 70.56 um,
while the kit's generator draws at most 30 um a side; the schematic could not become a
layout. Found by reading every MIM of the circuits against that limit (the others are
at most 27.24 um). It is now six units of 28.7 um, 9.99 pF at tt against 10.00 pF
(ngspice AC run of the two forms). The host load capacitors of the benches, 31.47 um,
stand for the host's and are not drawn.

SFDR record inside a start-up transient
---------------------------------------
The ``sfdr`` record started at a fixed 16 us. At ss_cold it read 70.5 dB with its
largest spur in bin 30, next to the tone, and an SNDR of 63.7 dB. ``vcmi`` was still
settling (0.9805 V at 16 us, 0.9715 V at 30 us), and S2, a 3/0.35 pfet of about
5.5 kohm at ss_cold, set most of the 18 ns track time constant, so the phase of the
sampled tone followed ``vcmi``. The same deck with its record moved to 48 us read
78.6 dB with HD3 the largest spur.

Fix: S2 is 36/0.35 (426 ohm at ss_cold from the ``switch_res`` bench), below the
500 ohm source plus the input switch, and its clock inverter is four times larger.
The ``vcmi`` string is a quarter of its old resistance, so it settles with a 0.6 us
time constant. The record now starts at the first cycle after which ``vcmi`` and
``vcmo`` have each moved less than 50 uV over 8 cycles and the output common mode is
within 1 mV, and the bench prints that cycle and the criterion. At ss_cold the record
starts at cycle 19 and reads 102.4 dB, HD3 largest (``signoff sim
signoff/pilot_track.toml sfdr --corner ss_cold``).

First drawing of the sampler core
---------------------------------
These were found by ``signoff run signoff/sampler_core.toml`` (DRC and LVS) and by
``signoff sim signoff/pilot_track.toml function --corner tt`` on the extracted core.

- DRC licon.2, 80 errors in KLayout and Magic: neighbouring devices shared a guard-ring
  side and both drew contacts on it. Only the first device of a group now draws its
  guard-ring contacts.
- DRC nwell.2a: the merged PMOS n-well had notches between devices of different heights.
  One n-well rectangle now covers each PMOS group.
- Magic's MIM contact width rule: a via4 painted on a top-plate contact split it. The
  via4 now sits on metal 4 tabs that only abut the plates.
- LVS mismatch: the link from each switch output to its bottom plates took the sign of
  an already negative coordinate, so each switch drove the other side's capacitors.
- Stress on the first extracted core: the ``boost`` node reached 1.9855 V at tt against
  1.843 V on the schematic, from 8.8 fF to ``discharge`` and 6.7 fF to ``ready1``
  between long tracks at 0.5 um pitch. The NMOS and PMOS groups now alternate stage by
  stage on a 0.8 um pitch, which gives 1.862 V at tt and 2.028 V at ff_hot.
- Gate load: with the bootstrap capacitor and its PMOS at the far end of the cell,
  ``gate`` carried 39 fF and the switch read 71.3 ohm at tt. Placed beside the deep
  n-well island they leave 24 fF and 67.4 ohm (``switch_ron`` bench).

SFDR record refused under mismatch
----------------------------------
With the record waiting for the output common mode to be within 1 mV of ``vcmo``,
``signoff sim signoff/pilot_track.toml sfdr --corner ss_cold --samples 5`` wrote no
record in 2 of 5 samples (tt too), and one more started only at the last allowed
cycle. The SC CMFB passes the sinks' current mismatch to the output common mode, which
then sits up to several mV off ``vcmo`` in steady state (-4.6 mV in one sample at
ss_cold and over 5 mV in another, on an intermediate trim DAC). The start criterion now judges settling: ``vcmi`` and
``vcmo`` within 50 uV and the output common mode within 0.5 mV over 8 cycles, and the
common mode within 20 mV of ``vcmo``, the start-up bound of the specification.

Trim DAC span and decoder
-------------------------
Figures from ``signoff sim signoff/pilot_track.toml offset --corner tt --samples 0 -j 1``
and ``signoff sim configs/own_checks.toml dac_span --samples 0``.

- The span spread 1.68 between ss_cold and ff_hot, because the 0.5 um unit shifts its
  Vt over the corners 1.22 times as much as the 4 um reference fingers. A 1.2/18 unit
  brings the spread to 1.33 (w = 1.0 sits on a model bin edge and was avoided).
- A static CMOS decoder from five bits to 31 thermometer lines (214 devices) made the
  offset bench take 147 s instead of 87 s at tt. A row and column decode with a
  two-level steering tree (112 devices in the DAC) and a span read during the search's
  wait brought it back.
- Read at 4 us, the ``dac_span`` deck read the span 0.7% low at ss_cold, because the
  references were still settling. It now reads at 8 us.

Model record written under the wrong name
-----------------------------------------
The model's record file took its name from a loop variable that the parameter loop
had reused, so every record was written as ``noise_seed.dat``. Each record was read
right after its run, so no figure was wrong, but the ``model_agree`` record could not
be found for the datasheet spectrum. The loop now has its own variable.

Trim flow routing at 50% utilisation
------------------------------------
``signoff sim signoff/pilot_track.toml trim_flow --corner tt`` at 50% core
utilisation took 21 detailed-routing iterations over one met3 spacing violation
(137 s for the route step). At 40% it routes clean in 3 iterations.

Misnamed clock in the flow's SDC
--------------------------------
With the clock named ``trk`` in the SDC, which matches no port, the flow finished
and the setup slack rose from 3.32 to 9.09 ns, because the ``cmp`` input delay lost
its clock. The flow bench now fails on any STA or check_setup warning in the stage
logs. A missing input delay on ``rst_n`` gave such a warning and was added.

Baseline and tone records that never start
------------------------------------------
In ``make sweep-supply`` the transmission-gate baseline wrote a figure at only 4 of
10 points, because its ``vcmi`` carries a 32-cycle pattern of 56 to 357 uV (the
tone's second harmonic aliased to bin 2) against the 50 uV of the record start. In
``make sweep-frequency-transistors`` bins 3 and 15 wrote no record at first, because
the tone moves the held common mode by 0.9 to 1.45 mV over 8 cycles. The tone deck
then allowed 2 mV (see the next note for the fix in the product deck). The baseline figure at 1.62 V came from a copy that allows ``vcmi``
500 uV (58.8 dB). The other baseline points are recorded as missing.

Record start that follows the tone
----------------------------------
The ``sfdr`` record start still held the common mode of the held samples to 0.5 mV
over 8 cycles. The tone moves that common mode by up to 1.95 mV over 8 cycles at
bins 3 and 15 (ss_hot), so at other bins and source impedances the deck wrote no
record at any corner. The settling of the output common mode is now judged at
520 ns of each cycle, in track, while S4 shorts the outputs: it reads 207 uV over
8 cycles at cycle 19 at ss_cold whatever the bin. Every run of bins 3, 15 and 31
with 500 ohm and 1 kohm sources at the four corners started its record at cycle 19
or 20 (``doc/corners.rst``).

``run_deck_in`` trusted the exit status of ``ngspice -b``, which stays 0 after a
failed ``meas`` that keeps its old value. It now scans the log with the same
procedure as ``run_deck``, which matches "error" only as a word not followed by
``=``, so a printed figure such as ``op_cm_error_mv`` does not trip it.

Noise deck of the model on the flat core
----------------------------------------
The ``model`` bench first ran the noise deck as written, with DC paths tied to
``xcore.xswp.boot``. On the extracted core that net is ``xcore.xswp_boot``, which
signoff maps for a plain deck but not for a command bench, so the paths made new
floating nodes: the operating point failed with a singular matrix at ``dc_cbn`` and
ngspice aborted in ``.noise``. The bench now renames the bootstrap nets itself when the
netlist has no ``bootstrap_gate`` subcircuit. The same run showed that ``echo`` prints
six digits, 1 uV on a 0.7 V level, too coarse for the staircase fit; the block deck
prints its figures with ``print`` and ``numdgt`` at 12.

Model noise read without the noise row's checks
-----------------------------------------------
The ``model`` bench read the noise run's files with its own copy of the post script's
steps and left out the check that the track noise is the full kT/C. Both now call one
procedure, ``noise_budget::from_run``, with all the checks.

Own check reader too strict
---------------------------
When the own checks moved to the shared ``name = value`` reader of
``benches/text.tcl``, the clean-clone CI run on commit 68bb5ff failed ``switch_ron``
as "could not run": the S3 figure of the ``switch_res`` bench is a ``meas`` line,
which carries its point after the value (``s3_ohm = 7.248e+02 at= 8.8e-01``), and the
shared reader takes only lines in the form that ``print`` writes. The check reads its
log with its own pattern again, and the same log then passes (S2 425.5, S3 724.8 and
S4 5318 ohm at ss_cold).

Model DAC cells and hold settling
---------------------------------
The model took the half cell (two units in series) and the quarter cells (four in
series) as exactly a half and a quarter of a unit, and scaled the hold-loop transfer by
1 - exp(-t_hold/tau_hold), although the staircase fit read at the end of the hold
already contains what the loop has not settled. The block runs now step each cell in
its own cycle against the centre code: 0.474 and 0.231 LSB at tt, 5% and 8% short
(the cause inside the stacks was not analysed). The model scales the cells to these
steps and applies no settling factor (Real-number model).

Model track resistance without a fourth-order term
--------------------------------------------------
With the main-gate fault of the planted case applied to a copy, ``model_agree`` at tt
read 42.63 dB for the model against 46.71 dB for the transistors. The ramp lags of
the block run rise from 3.42 ns at mid-scale to 13.07 ns at ±0.7 V, because the plain
nfet nears its threshold at the top of one side's range, and a constant with a square
term overstated the lag in mid-range. A fourth-power term ``r4_ohm_per_v4``, fitted
from the same ramps, brought the model to 46.49 dB (Real-number model, Planted
fault).

Sweep table and shortened summary lines
---------------------------------------
Once the noise post script printed gm1 and nf as well, ``make sweep-x`` wrote ``nan``
for every noise figure. ``signoff sim`` shortens a long summary line to its first
figures and "and 3 more", and the table reader took the line as a failed run. It now
drops that tail, so that a figure left out of the line reads "not printed". The noise
figures that the table needs all come before it.

Droop bench past its time-out
-----------------------------
The ``trim_supply_droop`` bench put the host clocks on the falling rail through
behavioural sources, each the rail times a unit pulse. Run alone with ``signoff sim
configs/own_checks.toml trim_supply_droop --corner tt``, on the extracted core, it
took 1479 s of CPU. Beside the three configurations of ``make test`` it took 27 min
of wall time in the clean-clone run on 00816e9, close to the 30 min time-out of a
signoff run, and in a later CI run of the same commit the own check failed because
its run had exited abnormally. Tcl's closing line was the only cause that the check
printed, so the time-out is the likely cause rather than a seen one. Why ngspice takes so many
more steps with the behavioural sources was not analysed.

Fix: the bench writes each clock as a piecewise-linear source at the corners of the
rail and of the pulse, which is exact wherever either of the two is flat. The same
run takes 157 s, and its figures moved by at most 0.2 uV (0.2917 mV at 1.62 V,
0.2611 mV at 1.98 V, 7.9887 mV untrimmed, code 6, half off). A run that fails in an
own check now reports the last line that signoff printed before Tcl's own.
