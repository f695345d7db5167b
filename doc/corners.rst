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
``signoff sim signoff/pilot_track.toml sfdr --corner tt --samples 5`` and the same at
ss_cold were run with an intermediate trim DAC (the OTA's DAC leg had already been
changed, the search not yet). Every sample that wrote a record read above 100 dB with
HD3 (bin 29) largest: 105.7 to 106.1 dB at tt and 100.6 to 101.0 dB at ss_cold. One
sample at each corner wrote no record, because the record then waited for the output
common mode to be within 5 mV of ``vcmo`` (``doc/failures.rst``). The bench has been
changed since and these runs are to be repeated on the final DAC.

The trim DAC's own runs with mismatch, one command each with ``--samples 3 -j 1``,
read trimmed offsets of 0.082 to 0.243 mV at tt, up to 0.252 mV at ss_cold and up to
0.273 mV at ff_hot. The 20-sample ``offset`` runs at ss_cold and ff_hot are not run
yet and are listed in ``signoff/pending``.
