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
     - 10 uA bias current into the pin, from a source on VDD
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
The figures come from the clean-clone CI run of ``make test`` on commit f96533a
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
     - 106.0
     - 110.6
     - dB
     - extracted, ``sfdr`` (worst at ss_hot)
   * - SFDR under mismatch, 5 samples, tt and ss_cold
     - 100.6
     - 105.7 to 106.7
     - 106.7
     - dB
     - extracted, outside CI, on the circuits of commit 7f86d24
   * - SNDR with the 85 C noise, 4096 samples, 484.1 kHz
     - 73.1
     - 73.7
     - 74.2
     - dB
     - model, ``model`` (worst at ff_hot)
   * - Model SFDR against transistors, same 64 samples
     -
     - 0.81
     -
     - dB
     - model and extracted, ``model_agree``
   * - Input-referred noise, differential, at 85 C
     - 97.5
     - 103.1
     - 109.9
     - uV rms
     - extracted, estimate from ``.noise``, ``noise``
   * - Settling error 450 ns into hold after a 1.4 V step
     - 0.0003
     - 0.0019
     - 0.0019
     - mV
     - extracted, ``settle``
   * - Held error over a full-scale staircase
     - 0.083
     - 0.083
     - 0.128
     - mV
     - extracted, ``function``
   * - Offset after trim, worst of 20 samples
     - 0.233
     - 0.285
     - 0.311
     - mV
     - extracted, ``offset`` at tt, and at ss_cold and ff_hot outside CI
   * - Offset before trim, worst of 20 samples
     - 4.25
     - 4.30
     - 4.37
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
     - 0.292
     -
     - mV
     - extracted, own check ``trim_supply_droop`` (tt)
   * - Phase margin, hold loop
     - 75.9
     - 78.3
     - 80.2
     - deg
     - extracted, ``stability``
   * - Phase margin, common-mode loop
     - 79.1
     - 86.3
     - 87.0
     - deg
     - extracted, ``stability``
   * - Power at 1 MS/s, bias included
     -
     - 0.218
     -
     - mW
     - extracted, ``power`` (tt)
   * - Output common mode 10 us after a cold start
     - 0.01
     - 0.09
     - 0.13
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

Not met: the stress check at ff_hot reads 2.0497 V on the ready output of a
bootstrap driver against the 1.98 V rating, and 2.5124 V on the cascode source of a
channel's gate cell in the multiplexer, which is schematic and lacks the capacitance
that the drawn cell has on that node (``signoff/pending``).

With the multiplexer
--------------------
These figures come from ``signoff/mux_sample_hold.toml`` (the extracted sampler core,
the multiplexer and the other leaves schematic) at the same corners, with the logic
top in d_cosim where the sequencer selects the channel, all from the run of
``signoff/mux_sample_hold.toml`` in the clean-clone run of ``.ci/run`` on commit
f96533a. The multiplexer decks run with ngspice's device bypass, which moved the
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
     - 0.077
     - 0.077
     - 0.141
     - mV
     - ``mux_held`` (limit 5, worst at ss_hot)
   * - First sample after a full-scale channel change against a later one
     - 0.0021
     - 0.0021
     - 0.0077
     - mV
     - ``mux_change`` (limit 0.15)
   * - Offset of a channel after the trim search through the short
     - 0.0023
     - 0.0023
     - 0.0132
     - mV
     - ``mux_offset`` (limit 0.6, no mismatch)
   * - Offset of a channel after the trim search, worst of 20 mismatch samples
     -
     - 0.348
     -
     - mV
     - ``mux_offset_mismatch`` at tt, outside CI, before ``vcmi`` was split into units
   * - SFDR, 1.4 Vpp at bin 31 on one channel, the others at both ends of the range
     - 93.7
     - 111.1
     - 111.1
     - dB
     - ``mux_sfdr`` (limit 68, worst at ss_hot)
   * - Full-scale tone near fs/2 on an off channel, below full scale
     - 127.6
     - 127.6
     - 128.3
     - dB
     - ``mux_isolation`` at tt and ss_hot (limit 90), schematic gate cells, which
       lack the input-to-output capacitance of the drawn cell; with it the isolation
       is lower
   * - Power added by the multiplexer scanning a channel a sample
     -
     - 0.025
     -
     - mW
     - ``mux_power_added`` at tt (limit 0.05), 0.244 mW in all against 0.218 mW
       for the sample-and-hold alone

Switch and OTA noise, and the choice of x
-----------------------------------------
The hold-loop noise and the settling time constant depend on x = 2 Ron gm1, with Ron
the S3 switch in series with Cs in hold. Every x here is read by the ``noise`` bench
at mid-scale in the hold operating point at 85 C (Ron = 160 ohm and gm1 = 0.404 mS in
the product), not at the peak of Ron over the output range. ``make sweep-x`` sweeps S3
from 36 to 0.9 um (``doc/sweeps.rst``). The noise at 85 C rises from 101.4 uV at
x = 0.05 to 112.7 uV at x = 2.3, while the hold time constant stays at 14.3 to
15.1 ns, because the OTA is compensated by its output load and S3 only adds a pole
near 150 MHz.

ECE1371 Lecture 10, Noise in SC Circuits (slides 21 to 26, and slide 29 for the
differential form) solves a loop that the sampling capacitor alone band-limits
through the switches and 1/gm1. With Cs = 3 pF, gm1 = 0.404 mS and nf = 2.60 from the
OTA's hold operating point (``noise`` bench at tt and 85 C), its noise falls from 94.6
to 87.8 uV over the same sweep and its time constant rises from 7.6 to 16.0 ns (dashed
in the plot, from ``doc/plots/x_lecture.tcl``). The two nearly agree on the sampled
part, 57.4 uV against the bench's 58.6 uV, and part in hold. Here the output load sets the band whatever Ron is, so a larger Ron neither
cuts the OTA's noise nor slows the loop, and the noise of S3 grows with it. The
comparison therefore puts x at the low end, against the lecture's trend. We chose
x = 0.13 (S3 nfet 14 um, pfet 28 um), where the noise is 103.1 uV at tt and the phase
margin 78.3 deg. A wider S3 would save at most 1.7 uV (x = 0.05, 2.6 times the
width), and a narrower one costs 9.6 uV and 3.7 deg by x = 2.3, with the time
constant within 0.6 ns either way. The S3 gate drive, the only power that x moves,
changes by less than 1.3 uW of the 0.218 mW.
From ``.noise`` at tt and 85 C in the ``noise`` run of the clean-clone CI run on
commit f96533a (an estimate, extracted core), the switches give 14.3% of the noise
power, the OTA 63.4%, and the 500 ohm sources 19.7%. The sampled part is 58.6 uV
(2kT/(beta Cs) with the drawn Cs of 3.00 pF and beta = 0.959) and the hold part
84.8 uV.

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
is kept until the next reset. The RTL counts an unknown ``cmp`` as 0, which the gates
do not, so the host must drive ``cmp`` at all times (see Integration). The residual is
(1/4 + delta) LSB plus the comparator's threshold error, with delta the step error of
the DAC at the code found. A code trimmed at 1.98 V holds when the supply falls to
1.62 V (0.292 mV left, own check ``trim_supply_droop`` in the CI run on f96533a).

``trim_sar`` alone has these pins (``VOTES`` = 15 held samples per decision):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - in
     - ``trk``, rising edge
   * - ``rst_n``
     - in
     - asynchronous reset, active low, sets the centre code
   * - ``cmp``
     - in
     - host comparator decision, 1 when the held output is above its threshold
   * - ``trim[4:0]``, ``half``, ``quarter``
     - out
     - trim code to the sample-and-hold
   * - ``cal_busy``
     - out
     - high from reset until the search ends
   * - ``done``
     - out
     - high once the code is final, until the next reset

Integration
-----------
Every figure here is from transistors with the extracted sampler core and the other
leaves schematic. The ``settle`` and ``function`` figures come from the clean-clone
CI run on commit 68bb5ff, and the others from the runs outside CI named with them,
on the circuits of that commit (``doc/corners.rst``).

**Supply, bias and power-up.** The supply may ramp from zero with every capacitor
empty. ``ibias`` takes 10 uA into the pin from a source on VDD; the benches use a
PMOS mirror on the same supply (``benches/bias_mirror.inc``), which delivers 9.93 to
10.01 uA over the corners. The pin sits at 0.77 V (ff_hot) to 0.90 V (ss_cold), so the
source must stay in saturation with 0.72 V across it at 1.62 V. Other bias currents
were not run. The output common mode is within 20 mV of its reference 10 us after the
supply (``startup`` row) and 10 us after a bias that arrives 5 us after the supply
(own check ``startup_late_bias``, about 1 mV at ss_cold and ss_hot, but 99 mV 4 us
after the bias). The trim search makes its first decision 16 cycles after ``rst_n``
is released, so the bias must be there at least 10 us before that; releasing ``rst_n``
once the bias is present is always safe. ``done`` then rises on the 106th rising edge
of ``trk``, and the first sample taken as data is the second hold after it
(``held_valid``), about 108 us after the release at 1 MS/s.

**Clocks.** Every figure was taken with 1 ns edges from 50 ohm and these edges in
each 1 us cycle; slower edges and other rates were not run.

.. list-table::
   :header-rows: 1

   * - Clock
     - High
     - Requirement
   * - ``trk``
     - 0 to 530 ns
     - falls at least 10 ns before ``hld`` rises
   * - ``trke``
     - 0 to 525 ns
     - falls 5 ns before ``trk``; its falling edge is the sampling instant, when
       S2 opens and the charge on Cs is fixed
   * - ``hld``
     - 540 to 990 ns
     - falls at least 10 ns before ``trk`` rises

Clock jitter was not simulated. An rms jitter of the falling ``trke`` edge of 30 ps
limits the SNR of a full-scale 484 kHz tone to 80.8 dB by 20 log10(1/(2 pi f sigma)),
7 dB above the SNDR of the table.

**Comparator.** The held output is valid at 989 ns. The host comparator must latch
there and hold its decision through the next track, because ``trim_sar`` reads
``cmp`` on the next rising edge of ``trk``. The benches model a threshold error of
0.1 mV, which the residual of the search includes. The host must always drive
``cmp`` to a valid logic level and never leave it floating or mid-rail: the rule that
reads an unknown ``cmp`` as 0 holds only in RTL simulation, and on the synthesised
netlist an undriven level can set any trim bit (``make logic-gates``).

**Input.** Each input charges its Cs through the bootstrapped switch and must settle
within the 530 ns of track; every figure was taken from 500 ohm. A full-scale step of
0.7 V on one side draws 2.11 (ff_hot), 2.35 (tt) to 2.60 pC (ss_hot) from its source
in the track that follows, an effective input capacitance of 3.02 to 3.72 pF, and a
steady input draws 0.043 to 0.049 pC a sample (``settle``). The input common mode was run at VDD/2 and at VDD/2 + 50 mV (the
``function`` bench and the stress check); lower values were not run.

**Output.** Every row was taken with 2 pF per side, the host's sampling capacitors.
``make sweep-load`` ran 0.5 to 4 pF per side at tt, ss_cold and ff_hot: the hold-loop
phase margin stays at 71.3 deg or more (0.5 pF at ff_hot), the common-mode margin at
76.3 deg or more, and the settling error at 0.0022 mV or less. The gain from the
sampled input to the held output is 1 - 89 ppm at tt and between 1 - 165 ppm
(ss_hot) and 1 - 142 ppm (ss_cold) at the other corners (``function``).

**Supply current.** The ``vdd`` pin alone, with the host's mirror taken out, draws
95.6 uA (ss_hot), 101.3 uA (tt) and 110.3 uA (ff_hot) at 1 MS/s with a full-scale
tone (``power`` at every corner, outside CI).

**Layout.** The drawn sampler core is 121.93 um by 210.41 um (25,655 um2), its
outline from the GDS of ``make layout``. Magic extracts about 131.7 fF between the
metal 4 over each sampling capacitor and its metal 3 plate, in parallel with each
3 pF Cs (about 4.4%), and 23.2 fF on each bootstrap capacitor. The MIM layer shields
that coupling in the device, so the extracted netlist overstates both. The ``noise``
bench therefore takes the sampled kT/C from the drawn MIM units of one Cs (3.00 pF at
tt), not from the extracted 3.13 pF.

**Operating ranges.**

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Sample rate
     - 1 MS/s, with the clock edges above
   * - Input
     - 1.4 Vpp differential, common mode VDD/2 to VDD/2 + 50 mV, from 500 ohm
   * - Output load
     - 0.5 to 4 pF per side
   * - Bias
     - 10 uA into ``ibias``

Curves
------
SFDR and SNDR over input frequency at tt: the model with and without the 85 C noise
(``make sweep-frequency-model``, circuits of commit f96533a) and the transistors at
three bins (``make sweep-frequency-transistors``, circuits of commit 4c3a003).

.. image:: datasheet_frequency.png

SFDR over supply at tt and ss (27 C) against a transmission-gate sampler of the same
Cs (``make sweep-supply``, circuits of commit 4c3a003). pilot-track falls from 112.5
to 97.9 dB at tt over the range. The transmission gate reads 80.7 dB at 1.98 V and 70.2 dB at 1.8 V at tt, and
58.8 dB at 1.62 V with a relaxed record start. Its other points wrote no record,
because its ``vcmi`` moves with the tone (``doc/sweeps.rst``).

.. image:: datasheet_supply.png

Held spectrum at tt, 64 samples of a 484.4 kHz tone, transistors with the extracted
core and the model with its noise off (``model_agree`` run at tt on the circuits of
commit f96533a).

.. image:: datasheet_spectrum.png

The drawn sampler core.

.. image:: sampler_core_layout.png
