CPU time
========

The CPU figures below are the user CPU time of one run of each bench, taken with
``/usr/bin/time`` around ``signoff sim CONFIG BENCH --corner C``, one ngspice thread a
run, with other simulations on the machine at the same time. The figures of the
sample-and-hold benches were taken before the bootstrap driver was split out of the
gate cells and were not taken again, and those of the multiplexer benches on the
committed circuit or the one before its last change. The tolerances are
those in the decks: reltol 1e-4 for ``function``, ``startup`` and the multiplexer
benches, the default for ``power``, ``noise`` and ``stability``, and 1e-5 for
``sfdr``, ``settle`` and ``offset``. The print step is 5 ns in the decks of the
sample-and-hold and 20 ns in those of the multiplexer, and ngspice also takes it as
its largest internal step.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU of one run
     - Runs in CI
   * - ``function``
     - 25 us transient, stress post script over every device
     - 83 s (ff_hot)
     - 4
   * - ``sfdr``
     - 90 us transient
     - 216 s (tt)
     - 4
   * - ``settle``
     - 21.6 us transient
     - 50 s (tt)
     - 4
   * - ``power``
     - 26 us transient
     - 24 s (tt)
     - 1
   * - ``startup``
     - 10 us transient from zero
     - 19 s (tt)
     - 4
   * - ``noise``
     - 20.3 us settling run, two ``.op`` and two ``.noise``
     - 21 s (tt)
     - 4
   * - ``stability``
     - 20.3 us settling run, six ``.ac``
     - 23 s (tt)
     - 4
   * - ``offset``
     - 27 us transient with Icarus, one mismatch sample
     - 68 s (tt)
     - 20
   * - ``model``
     - 77 us block transient, the noise deck at 85 C, a 4096-sample model record
     - 154 s (tt)
     - 4, and 4 more for its planted fault
   * - ``model_agree``
     - the same blocks at reltol 1e-5, the 90 us ``sfdr`` transient, a 64-sample
       model record
     - 546 s (tt)
     - 1
   * - ``trim_logic``
     - Icarus runs of the search and the sequencer around the model
     - about 10 s
     - 1, and 1 for its planted fault
   * - ``trim_flow``
     - the stock OpenROAD flow on ``pilot_logic``, two threads
     - about 115 s (user and system)
     - 1
   * - ``mux_function``
     - 34 us transient with Icarus from power-up (trim search, scan, channel
       changes), stress post script over every device
     - 780 s (tt), 1062 s (ss_cold)
     - 4
   * - ``mux_sfdr``
     - 90 us transient
     - 1046 to 1266 s
     - 4
   * - ``mux_isolation``
     - 20 us transient
     - 232 to 273 s
     - 2, and 2 more for its planted fault
   * - ``mux_power``
     - the ``power`` deck and a 26 us transient of the whole circuit scanning
     - 290 s (tt)
     - 1

The ``sampler_core`` configuration (DRC, LVS, extraction, its row at four corners and
its fault) takes about 30 s of CPU, and the own checks about 5 min, most of it the
``dac_span`` deck at four corners and the droop bench. The sum of the single runs of
``signoff/pilot_track.toml`` with its corners, samples and faults is about 85 CPU-min,
and that of ``signoff/mux_sample_hold.toml`` about 157 CPU-min, so the sum is over the
aim of about 150 CPU-min by itself. The mux_function post script reads a 350 MB
transient and takes about 2.5 GB of memory for a minute.

The aim of 30 min of wall time on 8 cores and about 100 CPU-min for the whole CI run
comes from the CI time limit of 120 min and a later machine that may have only two
cores. The multiplexer configuration breaks it, and the run is listed under
``ci_cpu`` in ``signoff/pending``. In the clean-clone run of ``.ci/run`` on commit
61cb0f8 the two configurations ran side by side: ``signoff/mux_sample_hold.toml``
passed after 62 min of wall time (its rows 3380 s, its fault 352 s), while the
``sfdr`` runs of ``signoff/pilot_track.toml``, started at the same time, wrote no
figure within 70 min, against 216 s of CPU alone. ``make test`` now runs the two
configurations one after the other. That order has not been run as a whole.
