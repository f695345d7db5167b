Real-number model
=================

``model/sample_hold.sv`` converts one sample per rising edge of ``sample``. For a
differential input v with slope dv/dt at the sampling instant it computes:

- the sampled value, v - dv/dt (tau_p + tau_n)/2, where each side lags by
  tau = R(u) Cs with R(u) = r0 + r2 u^2 + r4 u^4 and u = ±v/2 the side's swing (a
  term odd in u cancels in the mean and is left out);
- the held value, the hold loop's static transfer h1 vs + h2 vs^2 + h3 vs^3;
- the offset, h0 + LSB/2 times the DAC's differential current in units, counted from
  its value at code 15 with half and quarter on, from 15 thermometer segments of two
  units, the LSB unit, the half cell, the steered quarter and the fixed quarter, each
  unit drawn as 1 + unit_sigma N(0,1) from a seed;
- Gaussian noise of ``noise_v`` rms from a second seed, input-referred.

The hold-loop terms are read at the end of the 450 ns hold, from an output that
starts each hold at zero, so they already contain what the loop has not settled. The
model applies no settling factor on top of them. The half and quarter cells are
scaled to their measured steps (``half_lsb``, ``quarter_lsb``), and the fixed quarter
is taken equal to the steered one, which is the same stack of four units.

Every parameter is a required plusarg, and a missing one stops the run.

Parameters from block runs
--------------------------
``benches/model.tcl`` (the ``model`` bench, every corner) and
``benches/model_agree.tcl`` (tt) run their own block simulations through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the sampler core is the extracted one.
One transient gives most parameters:

- code 0 and code 31 with half and quarter off, 31 LSB apart (``lsb_v``);
- the centre code with the half cell off, then with the quarter cell off, then with
  both on, all at zero input. The two steps over the LSB give ``half_lsb`` and
  ``quarter_lsb``. The DAC settles within the cycle: the block deck at tt with each
  of these cycles run twice read the same value both times to 1 nV;
- a staircase of 33 static levels from -0.7 to +0.7 V, fitted with a cubic
  (``h0_v`` to ``h3_per_v2``);
- 9 levels passed by a rising and a falling ramp of 2.2 V/us, the peak slope of a
  full-scale tone near fs/2. The two held values differ by 2 h1 S tau, and tau over
  the level is fitted with a constant, a square and a fourth-power term (``r0_ohm``,
  ``r2_ohm_per_v2``, ``r4_ohm_per_v4`` after division by Cs). The sampling instant is
  taken as 526 ns, so r0 includes the S2 turn-off after it;
- a 1.4 V step held for 5 us, whose residue 450 ns into the hold gives ``tau_hold_s``.
  It is printed as a check against the ``settle`` row and is not passed to the model.

The noise deck of the ``noise`` row is then run at the corner's process and supply
and 85 C, which gives ``noise_v`` and Cs. The ``model`` bench runs the transient at
reltol 1e-4 and ``model_agree`` at 1e-5. At 1e-4 the third-order term reads about 5%
lower (-3.49e-5 against -3.69e-5 1/V^2 at tt), which moves HD3 by about half a dB.

At tt (``signoff sim signoff/pilot_track.toml model --corner tt``, the same figures as
the ``model`` run of the clean-clone CI run on commit f96533a):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Transistor check
   * - Cs of one side
     - 3.13 pF
     - two 1.5 pF MIM units and the plate parasitics
   * - r0
     - 970 ohm
     - 500 ohm source, 67 ohm switch (``switch_ron``), S2 and the S2 turn-off
   * - r2, r4
     - 15.2 ohm/V^2, -172 ohm/V^4
     - the switch resistance moves by about 2 ohm over the range
   * - h1, h3
     - 0.999905, -3.49e-5 1/V^2
     - HD3 of -107 dBc for a 0.7 V tone, the ``sfdr`` row's largest spur
   * - LSB
     - 0.817 mV
     - 25.3 mV span over 31 codes (own check ``dac_span``)
   * - half and quarter cells
     - 0.474 and 0.231 LSB
     - two and four units in series carry 5% and 8% less than a half and a quarter
   * - noise at 85 C
     - 103.1 uV
     - the ``noise`` row
   * - tau_hold (not passed to the model)
     - 35.0 ns
     - 1.8 uV left 450 ns after a 1.4 V step (the ``settle`` row)

At ss_hot the same bench reads 0.471 and 0.228 LSB for the half and quarter cells.
The staircase levels sit within 1.4 uV of the cubic and the ramp lags within 0.43 ps
of their fit. r2 and r4 are at the resolution of that fit (7.1 ohm/V^2 and
-100 ohm/V^4 at reltol 1e-5 in ``model_agree``). With the hold loop made ideal, either
pair gives distortion from the track path near -116 dBc or below, so the hold loop's
cubic sets the distortion.

Agreement with the transistors
------------------------------
``model_agree`` runs the ``sfdr`` deck and the model on the same 64 samples, sampled at
526 ns of the same cycles. The model runs with its noise off, because the transistor
transient is noiseless and with the 85 C noise the model's own 64-sample floor would
sit near 82 dB. It prints both SFDR figures, the largest spur of each record side by
side (bin and dBc, with each record's level at the other's spur bin), and the largest
sample difference.

At tt (``signoff sim signoff/pilot_track.toml model_agree --corner tt``, the same figures
as the clean-clone CI run on commit f96533a):

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - SFDR
     - 105.97 dB
     - 106.78 dB
   * - largest spur
     - bin 29 (HD3), -105.97 dBc
     - bin 29 (HD3), -106.78 dBc

The difference is 0.81 dB. The samples differ by 63 uV at most. Nearly all of it is a
gain 88 ppm lower in the transistors (4.7 uV remain after it), which is
(omega tau)^2 = 85 ppm at 484 kHz with tau = 3.04 ns. The track RC passes the tone at
1 - (omega tau)^2/2, while the model's first-order lag v - tau dv/dt gives
1 + (omega tau)^2/2. The model cannot take the second-order term, because its ports
carry the input and its slope but not its curvature.

The own check ``model_samples`` reads the two records of the ``model_agree`` run at tt
and fails if they differ by more than 171 uV in any sample, which is half a 12-bit
LSB of the 1.4 Vpp range. The SFDR agreement judges about 1 uV of harmonic amplitude
near -106 dBc and cannot see a gain, offset or lag error, since those fall on the
tone or at DC. With the 63 uV of that run the bound still catches a further gain error of
150 ppm, an offset of 110 uV or a lag of 75 ps at the tone's peak slope.

Model rows and sweeps
---------------------
``model`` runs a coherent 4096-sample record on bin 1983 (484.1 kHz) with the 85 C noise
and reads 73.70 dB SNDR at tt and 74.12 dB at ss_hot
(``signoff sim signoff/pilot_track.toml model --corner tt``, and ``--corner ss_hot``,
the same as the clean-clone CI run on commit f96533a).
``make sweep-frequency-model`` runs 9 bins from 7.6 to 499.3 kHz at tt
(``signoff sim configs/model_sweep.toml model_sweep --corner tt``). The SNDR stays at
73.70 dB and the noiseless SFDR falls from 107.38 to 107.36 dB. The SFDR with noise
reads 98.17 dB at every bin, because the noise sequence is the same fixed-seed draw at
each bin and its largest bin sets the figure.

Planted fault
-------------
``tests/faults/main_gate_on_clock.patch`` wires the gate of the main device in both
bootstrapped switches to the clock buffer output ``ck`` instead of the boosted gate, in
the schematic and in the layout. The drawn core still passes DRC and LVS, and the switch
becomes a plain nfet with its gate at VDD, so its resistance rises steeply towards the
top of the input range (``signoff run signoff/sampler_core.toml`` on that copy reads
``switch_ron`` from 245 ohm at best to 37.9 kohm at ss_cold). The model takes this
through the even terms of the track resistance. The fault is listed in
``signoff/pilot_track.toml`` with ``fails = "spec:model_sndr"``.

``model_agree`` was run at tt on a patched copy of the circuits of commit 38ea772,
which are those of f96533a (``signoff sim signoff/pilot_track.toml model_agree --corner
tt``). Its ``sfdr`` deck
writes no record there, because vcmi carries the square of the held signal and moves
by up to 370 uV over 8 cycles against the 50 uV start condition. In that copy alone the
vcmi limit was raised to 100 uV, so that the record starts at cycle 19 as in the clean
run. With the square term alone the model read 42.63 dB against 46.71 dB for the
transistors, a difference of 4.08 dB, and the samples differed by 3.21 mV.

The ramp lags of the block run show the cause. The mean lag is 3.42 ns at mid-scale,
3.50 ns at ±0.175 V, 3.88 ns at ±0.35 V, 5.62 ns at ±0.525 V and 13.07 ns at ±0.7 V,
because the device nears its threshold at the top of one side's range. A constant and
a square term cannot follow that rise (2 ns off the fit). They overstate the lag in
mid-range, where the tone's slope is large, and so overstate HD3. The fourth-power
term r4 was added to the track resistance, fitted from the same ramps, and the rerun
on the patched copy read 46.49 dB for the model against 46.71 dB, a difference of
0.22 dB, with HD3 (bin 29) largest in both. The samples still differ by 1.72 mV, close
to the peaks of the tone, where the lag reaches 13 ns and (omega tau)^2, the gap between
the track RC and the model's first-order lag, reaches 1.1 mV. As in the clean circuit,
that term needs the curvature of the input, which the model's ports do not carry. Note that the ramps
start 40 ns before the sampling instant, which is only 3 time constants at the top of
the range, so the lag there reads about 5% low.

With ``signoff sim signoff/pilot_track.toml model`` on the patched copy, r0, r2 and r4
read 1163 ohm, -8,430 ohm/V^2 and 268,000 ohm/V^4 at tt, and the SNDR reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, square term only
     - SNDR, with r4
   * - tt
     - 42.6 dB
     - 45.5 dB
   * - ss_cold
     - 38.9 dB
     - 33.6 dB
   * - ss_hot
     - 38.3 dB
     - 38.1 dB
   * - ff_hot
     - 63.6 dB
     - 65.3 dB

The row still fails at tt, ss_cold and ss_hot, so the fault is caught. The fault run
of the clean-clone CI run on commit f96533a read the same four figures with r4. At ss_cold the
switch barely conducts at the top of the range, a staircase level sits 26 mV off the
cubic and a ramp lag 3.9 ns off its fit, so that figure shows the fault rather than the
circuit.

Slips in the OTA were tried first and move the model's SNDR little, because the hold
loop divides the OTA's nonlinearity by its gain and the 85 C noise sets the SNDR. Each
was run the same way:

- PMOS cascodes of the OTA at the minimum length of 0.35 um: SNDR 73.6 dB at tt
  (SFDR 84.1 dB), 72.8 dB at ss_cold and 69.8 dB at ss_hot (SFDR 71.7 dB);
- the NMOS cascode bias resistor ``XRN`` at 1.5 and 2 times its length, which puts the
  cascode 65 mV into triode at the low end of the output swing: 73.7 dB at tt, with h3
  three times larger at the longer resistor;
- S3 nfets ten times narrower, and all of S3 ten times narrower: 73.7 and 73.3 dB at
  tt;
- the folding current sources and their replica legs at 0.15 um instead of 2 um:
  74.0 dB at tt (SFDR 90.2 dB) and 73.2 dB at ss_hot (SFDR 79.0 dB);
- PMOS cascodes ten times narrower, the common-mode sinks at 0.4 um, and ``vcmo`` one
  tap off on its string either way: the bench stops at the operating-point checks of
  its noise run, which is a failed run rather than a figure.

The vote under noise
--------------------
``trim_logic`` runs 300 power-ups a corner over offsets across the span with the
model's 85 C noise, at the ff_hot LSB (0.95 mV, 109.1 uV) and the ss_cold LSB
(0.715 mV, 96.9 uV). No power-up ended above 0.6 mV with 15 votes or with one. The
share that ended on another code than the noiseless search is 8.0% with 15 votes and
22.3% with one. Longer runs of the same testbench outside the bench (``vvp -n`` on its
compiled image with ``+cases=vote +powerups=N`` and noise seed 11, at the ff_hot
figures) read 0.05% above 0.6 mV over 20,000 power-ups with one vote and none over
3,000 with 15.
