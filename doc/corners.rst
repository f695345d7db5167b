Corner runs outside CI
======================

Crossings
---------
The shortest benches of the whole circuit were run at the crossings of the
specification's ranges with ``make crossings`` on the committed circuits (extracted
sampler core, the other leaves schematic). It runs, for each of ``function``,
``stability`` and ``startup``:

- ``signoff sim signoff/pilot_track.toml BENCH --corner ss_cold``
- ``signoff sim signoff/pilot_track.toml BENCH --corner ff_hot --at vdd=1.62``
- ``signoff sim crossings/passives.toml BENCH --corner ss_cold_low_rc,ff_hot_high_rc``

The last two corners put the passives against the transistors: ss at 1.62 V and -20 C
with low resistors and capacitors, and ff at 1.98 V and 85 C with high ones. Every row
held, so no block needed mending and no case was added as a row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``held_err_mv`` (at most 5)
     - ``pm_diff_deg`` (at least 60)
     - ``pm_cm_deg`` (at least 50)
     - ``cm_err_mv`` (at most 20)
   * - ss_cold
     - 0.149
     - 80.1
     - 79.0
     - 0.18
   * - ff_hot at 1.62 V
     - 0.268
     - 75.9
     - 86.5
     - 0.31
   * - ss_cold, low passives
     - 0.206
     - 77.1
     - 78.9
     - 0.26
   * - ff_hot, high passives
     - 0.155
     - 78.9
     - 87.2
     - 0.62

The stress figure of the ``function`` post script at ff_hot with high passives is
2.0285 V, the same miss as at ff_hot (``signoff/pending``).

Mismatch off the typical corner
-------------------------------
The ``offset`` bench was run with its 20 fixed-seed samples at the slow cold and the
fast hot corner, and ``sfdr`` with 5 samples at tt and ss_cold, on the committed
circuits (extracted sampler core, segmented trim DAC, six-step search):

- ``signoff sim signoff/pilot_track.toml offset --corner ss_cold,ff_hot -j 8``
  (10 min of wall time, 76 min of CPU)
- ``signoff sim signoff/pilot_track.toml sfdr --corner tt,ss_cold --samples 5 -j 8``
  (11 min of wall time, 67 min of CPU)

.. list-table::
   :header-rows: 1

   * - Run
     - Trimmed offset (at most 0.6 mV)
     - Untrimmed offset (inside the span)
     - Span, code 0 to 31
     - Final codes
   * - ss_cold, 20 samples
     - 0.015 to 0.265 mV
     - -3.02 to +2.34 mV
     - 22.03 to 22.33 mV
     - 12 to 20
   * - ff_hot, 20 samples
     - 0.008 to 0.300 mV
     - -3.12 to +2.35 mV
     - 29.34 to 29.68 mV
     - 13 to 19

Every trimmed offset is at most half the limit, and the largest untrimmed offset is
less than a third of the smallest half span (11.0 mV at ss_cold).

.. list-table::
   :header-rows: 1

   * - Run
     - SFDR
     - SNDR
     - Largest spur
     - Record start
   * - tt, 5 samples
     - 105.7 to 106.7 dB
     - 105.5 to 106.2 dB
     - bin 29 (HD3)
     - cycle 19 to 20
   * - ss_cold, 5 samples
     - 100.6 to 102.1 dB
     - 100.3 to 101.7 dB
     - bin 29 (HD3)
     - cycle 19 to 20

Every sample wrote a record. The output common mode at the start of the record ranged
from -5.9 to +2.1 mV against ``vcmo`` over the samples, inside the 20 mV that the
record start allows. Mismatch moves SFDR by about 1 dB around the nominal figure
(106.1 dB at tt, 101.0 dB at ss_cold), so the specification's 68 dB keeps its margin
under mismatch at both corners.
