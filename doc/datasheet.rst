pilot-track datasheet
=====================

pilot-track is a fully differential bootstrapped sample-and-hold for a 12-bit, 1 MS/s
multiplexed ADC, on SKY130 with 1.8 V devices. Each input charges a 3 pF MIM sampling
capacitor through a constant-Vgs switch, a deep n-well nfet_01v8_lvt with its body on
its source. The bottom plates are released first, and in hold the capacitors are
flipped around a folded-cascode OTA, so the held output equals the sampled input with
no capacitor ratio in the gain. A switched-capacitor CMFB sets the output common mode.
A 5-bit current DAC with a half and a quarter cell in the OTA's folding nodes trims
the offset, set at power-up by ``trim_sar``. An eight-channel multiplexer of
bootstrapped gate cells, timed by the sampler's own bootstrap drivers, sits in front
of the sampler, and ``channel_sequencer`` picks its channel on every rising edge of
``hld``. The power-up trim runs through the multiplexer's short, so the host shorts
no input.

The sampler core (both bootstrap drivers, both gate cells and the four sampling
capacitors, 2x2 common-centroid) is drawn in Magic and its extracted netlist is used
in every transistor figure below. The OTA, switches, CMFB, DAC and multiplexer are
schematic with estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``inp``, ``inn``
     - in
     - differential input, 1.4 Vpp around VDD/2, from a 500 ohm source
   * - ``outp``, ``outn``
     - out
     - held output, valid at 989 ns of each cycle, into 2 pF per side
   * - ``trk``, ``trke``, ``hld``
     - in
     - track 0 to 530 ns, early track 0 to 525 ns, hold 540 to 990 ns of each 1 us
       cycle
   * - ``trim4`` to ``trim0``, ``half``, ``quarter``
     - in
     - trim code from ``trim_sar``
   * - ``ibias``
     - in
     - 10 uA bias current drawn from VDD
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V

With the multiplexer (``mux_sample_hold``), ``inp`` and ``inn`` are replaced by
these pins:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``in0p``, ``in0n`` to ``in7p``, ``in7n``
     - in
     - eight differential channels, 1.4 Vpp around VDD/2, each from a 500 ohm source
   * - ``sel0`` to ``sel7``
     - in
     - one-hot channel select from ``channel_sequencer``, moved only on the rising
       edge of ``hld``
   * - ``short``
     - in
     - joins the two multiplexer outputs and ties them to VDD/2 while every channel
       is deselected

The logic top ``pilot_logic`` holds ``trim_sar`` and ``channel_sequencer``:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``trk``
     - in
     - clock of ``trim_sar`` (rising edge)
   * - ``hld``
     - in
     - clock of ``channel_sequencer`` (rising edge)
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``cmp``
     - in
     - host comparator decision, 1 when the held output is above its threshold
   * - ``mask[7:0]``
     - in
     - channels of the scan
   * - ``fixed``, ``channel[2:0]``
     - in
     - hold ``channel`` instead of scanning, also outside the mask
   * - ``trim[4:0]``, ``half``, ``quarter``
     - out
     - trim code to the sample-and-hold
   * - ``cal_busy``, ``done``
     - out
     - trim search running, trim search finished
   * - ``sel[7:0]``, ``short``
     - out
     - to the multiplexer, exactly one of them high
   * - ``held_channel[2:0]``, ``held_valid``
     - out
     - channel of the sample in the present hold, and whether it is data

Channel selection and timing
----------------------------
``channel_sequencer`` registers ``sel`` and ``short`` on the rising edge of ``hld``,
10 ns after ``trk`` falls, when every gate of the last track has been discharged.
The selection is then steady from before the next track starts until its turn-off
has finished, so no two channels are ever on together. The short is selected while
``cal_busy`` is high and while the mask is empty. Otherwise ``fixed`` holds
``channel``, or the scan steps to the next channel of the mask in rising order and
wraps. ``mask``, ``fixed`` and ``channel`` must be steady from 10 ns after ``trk``
rises until the ``hld`` edge.

``held_channel`` and ``held_valid`` follow the selection one ``hld`` edge later, so
during a hold they name the channel that the last track sampled. The cycle in which
``cal_busy`` falls still samples the short: the host must take a sample as data only
while ``held_valid`` is high.

Electrical characteristics
--------------------------
The figures come from the clean-clone CI run of ``make test`` on commit 525ce37
(``signoff run`` on ``signoff/pilot_track.toml`` and ``signoff/sampler_core.toml``, and
the own checks) at
the specification's corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot
(1.62 V, 85 C) and ff_hot (1.98 V, 85 C). Typical is tt, and minimum and maximum are
taken over the four corners. "Extracted" means the drawn sampler core with the other
leaves schematic, which signoff's own table labels "schematic". Noise at every corner
is at 85 C and is an estimate from ``.noise``, since ngspice has no periodic noise
analysis. Rows marked "outside CI" name their run in ``doc/corners.rst``.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 7 36

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - SFDR, 1.4 Vpp differential, 484.4 kHz at 1 MS/s
     - 93.1
     - 105.8
     - 110.4
     - dB
     - extracted, ``sfdr`` (worst at ss_hot)
   * - SFDR under mismatch, 5 samples, tt and ss_cold
     - 100.6
     - 105.7 to 106.7
     - 106.7
     - dB
     - extracted, outside CI
   * - SNDR with the 85 C noise, 4096 samples, 484.1 kHz
     - 73.2
     - 73.8
     - 74.2
     - dB
     - model, ``model`` (worst at ff_hot)
   * - Model SFDR against transistors, same 64 samples
     -
     - 0.56
     -
     - dB
     - model and extracted, ``model_agree``
   * - Input-referred noise, differential, at 85 C
     - 96.9
     - 102.4
     - 109.1
     - uV rms
     - extracted, estimate from ``.noise``, ``noise``
   * - Settling error 450 ns into hold after a 1.4 V step
     - 0.0003
     - 0.0018
     - 0.0018
     - mV
     - extracted, ``settle``
   * - Held error over a full-scale staircase
     - 0.096
     - 0.096
     - 0.130
     - mV
     - extracted, ``function``
   * - Offset after trim, worst of 20 samples
     - 0.265
     - 0.284
     - 0.300
     - mV
     - extracted, ``offset`` at tt, and at ss_cold and ff_hot outside CI
   * - Offset before trim, worst of 20 samples
     - 3.01
     - 3.01
     - 3.12
     - mV
     - extracted, ``offset_range``, as above
   * - Trim span, code 0 to 31
     - 22.2
     - 25.3
     - 29.5
     - mV
     - extracted, own check ``dac_span``
   * - Offset left after a trim at 1.98 V and a fall to 1.62 V
     -
     - 0.283
     -
     - mV
     - extracted, own check ``trim_supply_droop`` (tt)
   * - Phase margin, hold loop
     - 75.9
     - 78.3
     - 80.1
     - deg
     - extracted, ``stability``
   * - Phase margin, common-mode loop
     - 79.0
     - 86.3
     - 87.0
     - deg
     - extracted, ``stability``
   * - Power at 1 MS/s, bias included
     -
     - 0.201
     -
     - mW
     - extracted, ``power`` (tt)
   * - Output common mode 10 us after a cold start
     - 0.08
     - 0.18
     - 0.20
     - mV from its reference
     - extracted, ``startup``
   * - Bootstrapped switch on-resistance, VDD/2 +- 0.35 V with the common mode
       50 mV high
     - 66.5
     - 66.5
     - 98.3
     - ohm
     - extracted, ``signoff/sampler_core.toml`` (worst at ss_hot)
   * - Trim time from reset
     -
     - 106
     -
     - cycles of ``trk``
     - RTL, ``trim_logic``
   * - ``pilot_logic`` worst setup and hold slack, 5% derate
     -
     - 2.95, 0.21
     -
     - ns
     - routed, ``trim_flow`` (slow and fast corners)
   * - Sampler core area
     -
     - 25,655
     -
     - um2
     - drawn, ``signoff/sampler_core.toml``

Not met: the stress check at ff_hot reads 2.0504 V on the ready output of a
bootstrap driver against the 1.98 V rating, and 2.5124 V on the cascode source of a
channel's gate cell in the multiplexer, which is schematic and lacks the capacitance
that the drawn cell has on that node (``signoff/pending``).

With the multiplexer
--------------------
These figures come from ``signoff/mux_sample_hold.toml`` (the extracted sampler core,
the multiplexer and the other leaves schematic) at the same corners, with the logic
top in d_cosim where the sequencer selects the channel, all from the run of
``signoff/mux_sample_hold.toml`` in the clean-clone run of ``.ci/run`` on commit
525ce37. The multiplexer decks run with ngspice's device bypass, which moved the
held samples by less than 10 uV in the runs compared on the circuits of d3cb2be (``doc/cpu.rst``); the
change error at tt read 0.0082 mV with it and 0.0004 mV without it there.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 7 36

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Held error of every channel over a full-scale scan, after the trim search
       through the short
     - 0.079
     - 0.079
     - 0.146
     - mV
     - ``mux_held`` (limit 5, worst at ss_hot)
   * - First sample after a full-scale channel change against a later one
     - 0.0069
     - 0.0151
     - 0.0173
     - mV
     - ``mux_change`` (limit 0.15)
   * - Offset of a channel after the trim search through the short
     - 0.0032
     - 0.0032
     - 0.0125
     - mV
     - ``mux_offset`` (limit 0.6, no mismatch)
   * - Offset of a channel after the trim search, worst of 20 mismatch samples
     -
     - 0.348
     -
     - mV
     - ``mux_offset_mismatch`` at tt, outside CI, before ``vcmi`` was split into units
   * - SFDR, 1.4 Vpp at bin 31 on one channel, the others at both ends of the range
     - 93.57
     - 107.66
     - 107.66
     - dB
     - ``mux_sfdr`` (limit 68, worst at ss_hot)
   * - Full-scale tone near fs/2 on an off channel, below full scale
     - 124.7
     - 125.6
     - 125.6
     - dB
     - ``mux_isolation`` at tt and ss_hot (limit 90)
   * - Power added by the multiplexer scanning a channel a sample
     -
     - 0.025
     -
     - mW
     - ``mux_power_added`` at tt (limit 0.05), 0.226 mW in all against 0.201 mW
       for the sample-and-hold alone

Switch and OTA noise, and the choice of x
-----------------------------------------
The hold-loop noise and the settling time constant depend on x = 2 Ron gm1, with Ron
the S3 switch in series with Cs in hold. ``make sweep-x`` sweeps S3 from 36 to 0.9 um
(``doc/sweeps.rst``): the noise at 85 C rises from 100.7 uV at x = 0.05 to 112.1 uV at
x = 2.3, while the hold time constant stays at 14.3 to 15.0 ns, because the OTA is
compensated by its output load and S3 only adds a pole near 150 MHz. We chose
x = 0.13 (S3 nfet 14 um, pfet 28 um), where the noise is 102.4 uV at tt and the phase
margin 78.3 deg. From ``.noise`` at tt and 85 C in the ``noise`` run of CI (an
estimate, extracted core), the switches give 14.0% of the noise power, the OTA 64.3%,
and the 500 ohm sources 19.1%. The sampled part is 57.4 uV (2kT/(beta Cs) with
beta = 0.959) and the hold part 84.8 uV.

.. image:: datasheet_noise_x.png

Trim procedure and timing
-------------------------
With the inputs shorted, reset ``trim_sar`` (``rst_n`` low), then give it ``trk``.
Reset sets code 15 with ``half`` and ``quarter`` on, the centre of the DAC. After 16
cycles for the references to settle, ``quarter`` goes off and the search decides
``trim[4]`` to ``trim[0]`` and then ``half``, each by a majority of 15 held samples,
clearing a bit when the comparator reads above its threshold. ``quarter`` then goes on
again, which centres the residual on the threshold. ``done`` rises and ``cal_busy``
falls on the 106th rising edge of ``trk`` after reset (106 us at 1 MS/s), and the code
is kept until the next reset. An unknown ``cmp`` counts as 0. The residual is
(1/4 + delta) LSB plus the comparator's threshold error, with delta the step error of
the DAC at the code found. A code trimmed at 1.98 V holds when the supply falls to
1.62 V (0.283 mV left, own check ``trim_supply_droop``).

Curves
------
SFDR and SNDR over input frequency at tt: the model with and without the 85 C noise
(``make sweep-frequency-model``) and the transistors at three bins
(``make sweep-frequency-transistors``).

.. image:: datasheet_frequency.png

SFDR over supply at tt and ss (27 C) against a transmission-gate sampler of the same
Cs (``make sweep-supply``). pilot-track falls from 112.5 to 97.9 dB at tt over the
range. The transmission gate reads 80.7 dB at 1.98 V and 70.2 dB at 1.8 V at tt, and
58.8 dB at 1.62 V with a relaxed record start. Its other points wrote no record,
because its ``vcmi`` moves with the tone (``doc/sweeps.rst``).

.. image:: datasheet_supply.png

Held spectrum at tt, 64 samples of a 484.4 kHz tone, transistors with the extracted
core and the model with its noise off (``model_agree`` run).

.. image:: datasheet_spectrum.png

The drawn sampler core.

.. image:: sampler_core_layout.png
