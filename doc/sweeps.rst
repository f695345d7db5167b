Sweeps outside CI
=================

These sweeps check three points of the design on transistors. The bootstrapped input
switches should hold the SFDR as the supply sags, where the usual transmission-gate
sampler does not. The SFDR should not depend on where the tone sits below fs/2. The
noise and the hold time constant set the choice of x = 2·Ron·gm1, with Ron the S3
switch.

Each sweep is one make target, with its recipe in ``sweeps/sweeps.mk``. The circuits
are those that CI simulates: the extracted sampler core and the other leaves as
schematics. Every run uses one ngspice thread, and each ``signoff sim`` call runs two
at a time. A lock file keeps sweeps started together from running more. The variants
of product files (the baseline top level and deck, the tone deck, the S3 widths) are
written by ``sweeps/variants.tcl`` into ``build/sweeps/`` when the target runs, and
each edit must match the product file exactly, or the sweep stops. Each target writes
its table to ``build/sweeps/NAME.txt`` (a point without a figure reads ``nan``) and
exits 1 when a point has no figure. The tables are copied to ``doc/data/`` for the
datasheet plots.

``make sweep-x`` and ``make sweep-frequency-model`` ran on the circuits of commit
f96533a. ``make sweep-supply`` and ``make sweep-frequency-transistors`` ran on the
circuits committed with 4c3a003, before the ``vcmi`` capacitor was split into units
and before the host's bias mirror, and were not run again.

Noise and hold time constant over x
-----------------------------------
``make sweep-x`` writes ``flip_switches`` with S3's nfets from 36 to 0.9 um wide, the
pfets at twice the nfet as in the product, and runs for each width::

    signoff sim configs/sweep_x.toml noise stability --corner tt -D s3_width=WIDTH -j 2

The ``noise`` bench runs at 85 C through the noise row's own ``at``, and reads x at its
hold operating point with mid-scale inputs. gm1 stays at 0.404 mS there, so only Ron
moves (62 ohm at 36 um, 160 ohm in the product, 2.9 kohm at 0.9 um). The hold time
constant comes from the ``stability`` bench at 27 C as 1/(2π·fc), with fc the crossover
of the differential loop gain in hold. The 14 um row is the product.

.. list-table:: ``make sweep-x``, tt (``doc/data/x.dat``)
   :header-rows: 1

   * - S3 nfet / pfet (um)
     - x
     - Noise (uV)
     - Hold part (uV)
     - Switches (%)
     - OTA (%)
     - fc (MHz)
     - Time constant (ns)
     - Phase margin (deg)
   * - 36 / 72
     - 0.050
     - 101.4
     - 82.8
     - 14.4
     - 62.7
     - 10.57
     - 15.1
     - 78.8
   * - 24 / 48
     - 0.075
     - 102.3
     - 83.8
     - 14.3
     - 63.2
     - 10.78
     - 14.8
     - 78.5
   * - 14 / 28
     - 0.129
     - 103.1
     - 84.8
     - 14.3
     - 63.4
     - 10.95
     - 14.5
     - 78.3
   * - 9 / 18
     - 0.202
     - 103.7
     - 85.6
     - 14.5
     - 63.4
     - 11.03
     - 14.4
     - 78.1
   * - 6 / 12
     - 0.301
     - 104.3
     - 86.3
     - 14.9
     - 63.2
     - 11.08
     - 14.4
     - 77.9
   * - 4 / 8
     - 0.454
     - 105.1
     - 87.2
     - 15.6
     - 62.9
     - 11.11
     - 14.3
     - 77.6
   * - 2.6 / 5.2
     - 0.725
     - 106.2
     - 88.6
     - 16.8
     - 62.1
     - 11.13
     - 14.3
     - 77.1
   * - 1.7 / 3.4
     - 1.146
     - 108.0
     - 90.7
     - 18.6
     - 60.9
     - 11.15
     - 14.3
     - 76.4
   * - 1.2 / 2.4
     - 1.686
     - 110.1
     - 93.2
     - 20.8
     - 59.5
     - 11.15
     - 14.3
     - 75.6
   * - 0.9 / 1.8
     - 2.319
     - 112.7
     - 96.3
     - 23.3
     - 57.8
     - 11.14
     - 14.3
     - 74.6

The noise rises by 11.3 uV from x = 0.05 to 2.3, nearly all of it in the hold part, and
the switches' share grows from 14% to 23%. The crossover moves by only 5% over the
sweep. The phase margin falls by 4.2 degrees at x = 2.3, which puts the pole that S3
adds near 150 MHz.

Note that x and the noise are read at 85 C and the time constant at 27 C, as in the
rows that they stand for. Every x in this section, in the datasheet and in its plot
is the ``noise`` bench's, with Ron of S3 at mid-scale (160 ohm in the product). The
peak of Ron over the output range is larger. ``switch_res`` reads 270 ohm at tt and
27 C, and with gm1 at 27 C (0.456 mS) that gives x = 0.25 for the product.

Against the lecture's solution
------------------------------
ECE1371 Lecture 10, Noise in SC Circuits, slides 21 to 26, solves the integrating phase
of an SC stage whose OTA is a transconductance with no load capacitance, so that C1
alone band-limits the loop through the switches and 1/gm1. The time constant is
(2Ron + 1/gm1)·C1 and the noise in that phase kT/C1·(4/3·nf + x)/(1 + x), to which
the sampling phase adds kT/C1. Slide 29 doubles the switch and sampling terms for a
differential stage. ``doc/plots/x_lecture.tcl`` evaluates these at the swept x into
``doc/data/x_lecture.dat`` (dashed in ``doc/datasheet_noise_x.png``), at 85 C with
this circuit's values:

- C1 = Cs = 3 pF per side, the drawn MIM units. The ``noise`` bench reads 3.13 pF
  on the extracted core, with the wiring and the metal 4 coupling over each unit,
  and beta = 0.959.
- gm1 = 0.4039 mS, XMINP at the hold operating point of the ``noise`` bench at tt
  and 85 C.
- nf = 1 + (gm of the folding sources + gm of the sink)/gm1 = 1 + (0.481 + 0.165)/0.4039
  = 2.60 at the same operating point, summed over the fingers of one side. Like the
  lecture's table, this leaves out the cascodes. The table gives 2.5 for a folded
  cascode whose input pair runs at half the Veff of its loads.
- The lecture's 2Ron is the whole switch resistance in series with C1, two switches
  there. In hold only S3 is in series with Cs, so the lecture's x for this circuit is
  Ron·gm1, half of the x above, and its time constant is (Ron + 1/gm1)·Cs.

.. list-table:: Lecture against ``make sweep-x``, tt, noise at 85 C (``doc/data/x_lecture.dat``, ``doc/data/x.dat``)
   :header-rows: 1

   * - x
     - Noise, lecture (uV)
     - Noise, measured (uV)
     - Hold part, lecture (uV)
     - Hold part, measured (uV)
     - Time constant, lecture (ns)
     - Time constant, measured (ns)
   * - 0.050
     - 94.6
     - 101.4
     - 75.2
     - 82.8
     - 7.6
     - 15.1
   * - 0.129
     - 94.1
     - 103.1
     - 74.6
     - 84.8
     - 7.9
     - 14.5
   * - 0.301
     - 93.2
     - 104.3
     - 73.5
     - 86.3
     - 8.5
     - 14.4
   * - 0.725
     - 91.5
     - 106.2
     - 71.2
     - 88.6
     - 10.1
     - 14.3
   * - 2.319
     - 87.8
     - 112.7
     - 66.5
     - 96.3
     - 16.0
     - 14.3

The two nearly agree on the sampled part. 2kT/C1 with 3 pF gives 57.4 uV, and the
bench's 2kT/(beta·Cs) with the drawn 3.00 pF and beta = 0.959 gives 58.6 uV, which it
takes over the 53.9 uV that the track ``.noise`` reads at tt (``doc/failures.rst``). They part in hold from the first point on. The
lecture's hold part falls from 75.2 to 66.5 uV over the sweep, and the measured one
rises from 82.8 to 96.3 uV, so the totals are 7 uV apart at x = 0.05 and 25 uV apart
at 2.3. The time constants cross near x = 2. Below that the loop is up to twice as
slow as the lecture's, and above it the lecture's keeps growing as 1 + x/2. Its
figures use gm1 at 85 C. At 27 C, where the loop's were read, gm1 is 0.456 mS and
the lecture's time constant would be about 11% shorter.

The lecture's trend comes from the band. A larger Ron narrows it, which cuts the
OTA's part as 1/(1 + x) and keeps the switches' part under kT/C1, so the noise falls
as x rises and the loop slows. Here each output carries the 3 pF band-limit capacitor
and the 2 pF host load, and the loop's time constant is about CL/(beta·gm1). The
14.5 ns at 27 C corresponds to 6.3 pF per output with the CMFB capacitors and the
wiring. S3 sits in the feedback branch, where it only adds its pole near 150 MHz, so
Ron neither narrows the band nor slows the loop. The OTA's part therefore does not
fall. It rises from 80.3 to 85.7 uV over the sweep, as the phase margin falls. The
switches' part grows with Ron over a fixed band. Above about 400 ohm the hold noise
power rises by 0.72 uV^2 per ohm, which is 4kT·Ron of the two S3 switches over a noise
bandwidth of 1/(4τ) with τ = 13.7 ns, close to the loop's own.

The chosen x follows from this comparison. In the lecture a larger x trades a slower
loop for lower noise, and a small x is the power-efficient end, since gm1 then sets
the settling. Here the output load sets the band and the settling whatever x is, so
x moves only the noise, the phase margin and the drive of the S3 gates. We keep
x = 0.13 (S3 nfet 14 um, pfet 28 um):

- A lower x saves little. At x = 0.05 S3 is 2.6 times wider, the noise 1.7 uV lower
  and the time constant 0.6 ns longer.
- A higher x costs noise. The noise rises by 1.2 uV at x = 0.3 and by 9.6 uV at 2.3,
  where the phase margin is 3.7 degrees lower. The time constant stays within
  0.2 ns.
- x moves the power only through the S3 gates, about 0.25 pF in the product, which
  the hld buffers charge and discharge once a cycle (an estimated 0.8 uW at 1.8 V
  and 1 MS/s). That is 2.1 uW at x = 0.05 and 0.05 uW at 2.3, against 0.218 mW in
  all (``power`` row at tt).
- At x = 0.13 the noise keeps 27 uV of margin to the noise row and 6.9 uV to its
  stretch.

SFDR over supply, with the transmission-gate baseline
-----------------------------------------------------
The baseline is ``sweeps/tg_sampler_core.spice``. It has the ports and the four
sampling capacitors of ``sampler_core``, with a plain CMOS transmission gate per side
in place of each bootstrapped switch: an nfet_01v8 of 48/0.15 and a pfet_01v8 of
96/0.15 with their bodies on the rails, driven from ``trk`` through a small buffer. The
nfet is four times the bootstrapped main device, which is what the usual sampler
needs to reach the specification's 68 dB at tt and 1.8 V. A track-path estimate (the
gates with the 500 ohm sources into an ideal 3 pF and 300 ohm to a fixed ``vcmi``)
read 70.7 dB at 1.8 V and 59.0 dB at 1.62 V. A pfet of twice the nfet gives about
equal on-resistance at the two ends of the input range at 1.8 V (28 ohm at 0.55 V,
80 ohm at 1.25 V, 200 ohm at the peak near 1 V). The top level ``sample_hold_tg``, its
fixture and its ``sfdr`` deck are written from ``circuits/sample_hold.spice``,
``benches/fixture.inc`` and ``benches/sfdr.sp`` with only the cell names and include
lines changed.

``make sweep-supply`` runs the product ``sfdr`` bench and the baseline's ``sfdr_tg``
bench from one configuration::

    signoff sim configs/sweep_supply.toml sfdr sfdr_tg --corner tt,ss_27 --at vdd=1.98,1.89,1.80,1.71,1.62 -j 2

The slow corner is ``ss_27`` of ``configs/sweep_supply.toml``: ss devices at 27 C with the
passives high, as in the specification's ss corners. The tone is bin 31 of 64
(484.375 kHz) at 1.4 Vpp differential, around VDD/2 at every supply.

.. list-table:: SFDR in dB, ``make sweep-supply`` (``doc/data/supply.dat``, which also holds the SNDR)
   :header-rows: 1

   * - VDD (V)
     - pilot-track, tt
     - pilot-track, ss_27
     - Baseline, tt
     - Baseline, ss_27
   * - 1.98
     - 112.5
     - 111.3
     - 80.7
     - 75.2
   * - 1.89
     - 109.4
     - 108.6
     - 75.6
     - no record
   * - 1.80
     - 106.1
     - 105.4
     - 70.2
     - no record
   * - 1.71
     - 102.3
     - 101.9
     - no record
     - no record
   * - 1.62
     - 97.9
     - 97.5
     - 58.8 (see below)
     - no record

The largest spur is HD3 (bin 29) in every run that wrote a record. pilot-track stays
29 dB or more above the 68 dB row down to 1.62 V at both processes. Its SFDR still
falls by 14.6 dB over the range. This sweep does not separate the part of the
sampler from that of the hold loop. The baseline starts 32 dB lower at 1.98 V,
loses 5.3 dB for each 90 mV step and crosses the 68 dB row just under 1.8 V at tt.

Six baseline runs wrote no record, and ``make sweep-supply`` exits 1 for them. The
deck starts its record once ``vcmi`` and ``vcmo`` have each moved less than 50 uV over
8 cycles, and by cycle 26 the baseline's ``vcmi`` still moved 75 and 133 uV at tt
(1.71 and 1.62 V) and 56 to 357 uV at ss_27. This is no settling. ``vcmi`` carries a
pattern of 32 cycles, the tone's second harmonic aliased to bin 2. We take it to come
from the transmission gates' resistance following the input, so that the two sides
no longer draw equal and opposite currents from ``vcmi`` during track. pilot-track's ``vcmi`` moves 5 to
35 uV in the same runs. To get the figure at the bottom of the rail, a copy of the
baseline deck that lets ``vcmi`` move 500 uV (``vcmo`` and the common mode keep their
limits) was run once::

    signoff sim configs/sweep_supply.toml sfdr_tg_vcmi --corner tt --at vdd=1.62 -j 1

It started its record at cycle 19, as pilot-track does, and read 58.8 dB SFDR and
58.0 dB SNDR with HD3 largest. This figure is not in ``doc/data/supply.dat``.

SFDR at three input frequencies
-------------------------------
``make sweep-frequency-transistors`` writes the ``sfdr`` deck with the tone on bin
``{tone_bin}`` of 64 and runs it at tt and 1.8 V::

    signoff sim configs/sweep_frequency.toml sfdr_tone --corner tt --at tone_bin=3,15,31 -j 2

``sweeps/tone_post.tcl`` passes the bin from ``SIGNOFF_TONE_BIN`` to
``spectrum::analyse``.

.. list-table:: ``make sweep-frequency-transistors``, tt, 1.8 V (``doc/data/frequency_transistors.dat``)
   :header-rows: 1

   * - Bin
     - Tone (kHz)
     - SFDR (dB)
     - SNDR (dB)
     - Largest spur (bin)
   * - 3
     - 46.875
     - 106.7
     - 106.6
     - 9 (HD3)
   * - 15
     - 234.375
     - 106.6
     - 106.5
     - 19 (HD3)
   * - 31
     - 484.375
     - 106.1
     - 105.9
     - 29 (HD3)

The SFDR is flat to within 0.6 dB from 47 to 484 kHz, so the sampler adds no
distortion that grows with the input frequency at this level. Bin 31 reads the same
106.09 dB as the product deck at tt and 1.8 V in the supply sweep, with the record
starting at the same cycle.

The first run used the product's record start of that time unchanged, and bins 3
and 15 wrote no record, because the tone moved the held common mode by 0.9 to
1.45 mV within 8 cycles against the 0.5 mV that the start allowed. The record start
now judges the common mode in track, which the tone does not reach, and every bin
starts its record at cycle 19 with the product deck itself.

Not run
-------
- The baseline with the relaxed ``vcmi`` limit at the five other points that wrote no
  record (tt at 1.71 V, ss_27 at 1.89 to 1.62 V).
- The supply sweep at ss_cold and ss_hot. ``ss_27`` stands for the slow process at
  room temperature.
- The frequency sweep off tt, and the x sweep off tt or with mismatch.
- The x sweep's settling as a transient. The time constant comes from the loop gain
  only.
- The gm of the folding sources and the sink at the other S3 widths. The lecture's
  curves take the product's nf at every x, and its gm1, which the sweep holds at
  0.404 mS.

CPU time
--------
User CPU of each ``signoff sim`` call, from ``/usr/bin/time``, with two runs side by
side on separate cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulations
     - CPU (min)
   * - ``make sweep-x``
     - 10 ``noise`` and 10 ``stability``
     - 9.6
   * - ``make sweep-supply``
     - 20 ``sfdr`` (pilot-track and baseline)
     - 74.9
   * - ``make sweep-frequency-transistors``, first run
     - 3 ``sfdr_tone``
     - 13.9
   * - ``make sweep-frequency-transistors``
     - 3 ``sfdr_tone``
     - 14.8
   * - ``sfdr_tg_vcmi`` at tt and 1.62 V
     - 1
     - 2.5

An ``sfdr`` run costs 3.7 to 4.9 min of CPU with two side by side and 2.5 min alone.
The whole set took about 118 min with the runs that sized and checked the baseline.
