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

Noise and hold time constant over x
-----------------------------------
``make sweep-x`` writes ``flip_switches`` with S3's nfets from 36 to 0.9 um wide, the
pfets at twice the nfet as in the product, and runs for each width::

    signoff sim sweeps/x.toml noise stability --corner tt -D s3_width=WIDTH -j 2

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
     - 100.7
     - 82.8
     - 14.1
     - 63.6
     - 10.60
     - 15.0
     - 78.8
   * - 24 / 48
     - 0.076
     - 101.6
     - 83.8
     - 14.0
     - 64.0
     - 10.80
     - 14.7
     - 78.5
   * - 14 / 28
     - 0.130
     - 102.4
     - 84.8
     - 14.0
     - 64.3
     - 10.97
     - 14.5
     - 78.3
   * - 9 / 18
     - 0.202
     - 103.0
     - 85.6
     - 14.2
     - 64.3
     - 11.05
     - 14.4
     - 78.1
   * - 6 / 12
     - 0.302
     - 103.6
     - 86.3
     - 14.6
     - 64.1
     - 11.10
     - 14.3
     - 77.9
   * - 4 / 8
     - 0.455
     - 104.4
     - 87.2
     - 15.3
     - 63.7
     - 11.14
     - 14.3
     - 77.6
   * - 2.6 / 5.2
     - 0.727
     - 105.6
     - 88.6
     - 16.5
     - 62.9
     - 11.16
     - 14.3
     - 77.1
   * - 1.7 / 3.4
     - 1.148
     - 107.3
     - 90.7
     - 18.4
     - 61.7
     - 11.17
     - 14.2
     - 76.4
   * - 1.2 / 2.4
     - 1.691
     - 109.5
     - 93.3
     - 20.6
     - 60.2
     - 11.17
     - 14.2
     - 75.6
   * - 0.9 / 1.8
     - 2.326
     - 112.1
     - 96.3
     - 23.2
     - 58.4
     - 11.16
     - 14.3
     - 74.5

The noise rises by 11.4 uV from x = 0.05 to 2.3, nearly all of it in the hold part, and
the switches' share grows from 14% to 23%. The time constant does not follow
(2Ron + 1/gm)C here. The OTA is compensated by its output load, and S3 sits in the
feedback branch, where its resistance only adds a pole far above the 11 MHz
crossover. The phase margin falls by 4.3 degrees at x = 2.3, which puts that pole
near 150 MHz. The crossover itself moves by only 5% over the sweep. Below x = 0.3 the noise curve is flat to within 3 uV, so the product's x = 0.13
costs 1.7 uV against an S3 2.6 times wider and keeps 28 uV of margin to the noise row
and 7.6 uV to its stretch.

Note that x and the noise are read at 85 C and the time constant at 27 C, as in the
rows that they stand for.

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

    signoff sim sweeps/supply.toml sfdr sfdr_tg --corner tt,ss_27 --at vdd=1.98,1.89,1.80,1.71,1.62 -j 2

The slow corner is ``ss_27`` of ``sweeps/supply.toml``: ss devices at 27 C with the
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

    signoff sim sweeps/supply.toml sfdr_tg_vcmi --corner tt --at vdd=1.62 -j 1

It started its record at cycle 19, as pilot-track does, and read 58.8 dB SFDR and
58.0 dB SNDR with HD3 largest. This figure is not in ``doc/data/supply.dat``.

SFDR at three input frequencies
-------------------------------
``make sweep-frequency-transistors`` writes the ``sfdr`` deck with the tone on bin
``{tone_bin}`` of 64 and runs it at tt and 1.8 V::

    signoff sim sweeps/frequency.toml sfdr_tone --corner tt --at tone_bin=3,15,31 -j 2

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
