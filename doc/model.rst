Real-number model
=================

``model/sample_hold.sv`` converts one sample per rising edge of ``sample``. For a
differential input v with slope dv/dt at the sampling instant it computes:

- the sampled value, v - dv/dt (tau_p + tau_n)/2, where each side lags by
  tau = R(u) Cs with R(u) = r0 + r2 u^2 and u = ±v/2 the side's swing (a term odd
  in u cancels in the mean and is left out);
- the held value, the hold loop's static transfer h1 vs + h2 vs^2 + h3 vs^3, scaled
  by 1 - exp(-t_hold / tau_hold) for what the loop has not settled;
- the offset, h0 + LSB/2 times the DAC's differential current in units, zero at code
  15 with half and quarter on, from 15 thermometer segments of two units, the LSB unit,
  the half and quarter cells and the fixed quarter, each unit drawn as
  1 + unit_sigma N(0,1) from a seed;
- Gaussian noise of ``noise_v`` rms from a second seed, input-referred.

Every parameter is a required plusarg, and a missing one stops the run.

Parameters from block runs
--------------------------
``benches/model.tcl`` (the ``model`` bench, every corner) and
``benches/model_agree.tcl`` (tt) run their own block simulations through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the sampler core is the extracted one.
One transient gives most parameters:

- code 0 and code 31 with half and quarter off, 31 LSB apart (``lsb_v``);
- a staircase of 33 static levels from -0.7 to +0.7 V, fitted with a cubic
  (``h0_v`` to ``h3_per_v2``);
- 9 levels passed by a rising and a falling ramp of 2.2 V/us, the peak slope of a
  full-scale tone near fs/2. The two held values differ by 2 h1 S tau, and tau over
  the level is fitted with a constant and a square term (``r0_ohm``, ``r2_ohm_per_v2``
  after division by Cs). The sampling instant is taken as 526 ns, so r0 includes the
  S2 turn-off after it;
- a 1.4 V step held for 5 us, whose residue 450 ns into the hold gives ``tau_hold_s``.

The noise deck of the ``noise`` row is then run at the corner's process and supply
and 85 C, which gives ``noise_v`` and Cs. The ``model`` bench runs the transient at
reltol 1e-4 and ``model_agree`` at 1e-5. At 1e-4 the third-order term reads about 5%
lower (-3.38e-5 against -3.57e-5 1/V^2 at tt), which moves HD3 by about half a dB: with
1e-4 blocks ``model_agree`` read 1.23 dB instead of 0.89 dB and took the same 9 min.

At tt (``signoff sim signoff/pilot_track.toml model --corner tt``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Transistor check
   * - Cs of one side
     - 3.13 pF
     - two 1.5 pF MIM units and the plate parasitics
   * - r0
     - 972 ohm
     - 500 ohm source, 67 ohm switch (``switch_ron``), S2 and the S2 turn-off
   * - r2
     - -3.7 ohm/V^2
     - the switch resistance moves by about 2 ohm over the range
   * - h1, h3
     - 0.99981, -3.4e-5 1/V^2
     - HD3 of -107 dBc for a 0.7 V tone, the ``sfdr`` row's largest spur
   * - LSB
     - 0.817 mV
     - 25.3 mV span over 31 codes (own check ``dac_span``)
   * - noise at 85 C
     - 102.4 uV
     - the ``noise`` row
   * - tau_hold
     - 35.5 ns
     - 2.2 uV left 450 ns after a 1.4 V step (the ``settle`` row)

The staircase levels sit within 1.5 uV of the cubic and the ramp lags within 0.9 ps of
their fit. r2 is at the resolution of that fit: the same bench read -2.8 ohm/V^2 at
reltol 1e-5 and +0.7 ohm/V^2 with a 25 ns largest step. Any of these gives HD3 from the
track path near -120 dBc or below, so the hold loop's cubic sets the distortion.

Agreement with the transistors
------------------------------
``model_agree`` runs the ``sfdr`` deck and the model on the same 64 samples, sampled at
526 ns of the same cycles. The model runs with its noise off, because the transistor
transient is noiseless and with the 85 C noise the model's own 64-sample floor would
sit near 82 dB. At tt (``signoff sim signoff/pilot_track.toml model_agree --corner tt``)
the transistors read 106.09 dB and the model 106.98 dB, both with HD3 (bin 29) largest,
a difference of 0.89 dB. The samples differ by 62 uV at most, which is a delay of about
30 ps at the tone's peak slope and does not change the spectrum.

Model rows and sweeps
---------------------
``model`` runs a coherent 4096-sample record on bin 1983 (484.1 kHz) with the 85 C noise
and reads 73.75 dB SNDR at tt. ``make sweep-frequency-model`` runs 9 bins from 7.6 to
499.3 kHz at tt (``doc/data/frequency_model.dat``). The SNDR stays at 73.75 to 73.76 dB
and the noiseless SFDR falls from 107.7 to 107.3 dB. The SFDR with noise reads
98.2 dB at every bin, because the noise sequence is the same fixed-seed draw at each
bin and its largest bin sets the figure.

Planted fault
-------------
``tests/faults/main_gate_on_clock.patch`` wires the gate of the main device in both
bootstrapped switches to the clock buffer output ``ck`` instead of the boosted gate, in
the schematic and in the layout. The drawn core still passes DRC and LVS, and the switch
becomes a plain nfet with its gate at VDD, so its resistance rises steeply towards the
top of the input range (``signoff run signoff/sampler_core.toml`` on that copy reads
``switch_ron`` from 245 ohm at best to 37.9 kohm at ss_cold). The model takes this through the curvature of the track resistance. With
``signoff sim signoff/pilot_track.toml model`` on a patched copy, r2 reads
25,300 ohm/V^2 at tt against -3.7 ohm/V^2, and the SNDR reads 42.6 dB at tt, 38.9 dB at
ss_cold, 38.3 dB at ss_hot and 63.6 dB at ff_hot, all under 64 dB. The fault is listed in
``signoff/pilot_track.toml`` with ``fails = "spec:model_sndr"``. Its run inside
``signoff run signoff/pilot_track.toml --only faults`` read the same four values, and the
faults check of the clean-clone CI run passed with all three faults caught.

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
