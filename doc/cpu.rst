CPU time
========

Each bench was run at tt with ``signoff sim signoff/pilot_track.toml BENCH --corner
tt`` on this machine, one ngspice thread a run and some benches side by side on separate
cores, and the user CPU time of the whole command was taken with ``/usr/bin/time``. The
figures come from the last circuit change that touched each bench's run, to within a
few seconds. The tolerances are those in the decks:
reltol 1e-4 for ``function`` and ``startup``, the default for ``power``, ``noise`` and
``stability``, 1e-5 for ``sfdr``, ``settle`` and ``offset``, and a 5 ns print step
everywhere, which ngspice also takes as its largest internal step.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU at tt
   * - ``function``
     - 25 us transient, stress post script
     - 42 s
   * - ``sfdr``
     - 80 us transient
     - 216 s
   * - ``settle``
     - 21.6 us transient
     - 50 s
   * - ``power``
     - 26 us transient
     - 24 s
   * - ``startup``
     - 10 us transient from zero
     - 19 s
   * - ``noise``
     - 20.3 us settling run, two ``.op`` and two ``.noise``
     - 21 s
   * - ``stability``
     - 20.3 us settling run, six ``.ac``
     - 23 s
   * - ``offset``
     - 27 us transient with Icarus, one mismatch sample
     - about 68 s (20 samples: 22.6 min)
   * - ``model``
     - 77 us block transient at reltol 1e-4, the noise deck at 85 C, a 4096-sample
       model record in Icarus
     - 154 s
   * - ``model_agree``
     - the same blocks at reltol 1e-5, the 90 us ``sfdr`` transient, a 64-sample
       model record
     - 546 s
   * - ``trim_logic``
     - 11 Icarus runs of the search around the model
     - about 6 s
   * - ``trim_flow``
     - the stock OpenROAD flow on ``trim_sar``, two threads
     - 113 s (user and system)

The whole ``make test`` (logic build, Tcl tests, a separate ff_hot ``function`` run
for the own check, and ``signoff run`` with its four corners, 20 offset samples and the
planted fault)
took 10 min of wall time and 68.6 min of CPU on 8 cores in the working tree, and
617 s of wall time in ``.ci/run`` on a fresh clone with an empty HOME. The own check
now reads the ff_hot ``function`` run of ``signoff run`` instead of running its own,
and ``make test`` then took 596 s in ``.ci/run`` on a fresh clone. A single run stays under
4 min, well inside the 15 min bound.

With the drawn core, the new trim DAC and the own checks of the DAC span, the supply
droop and the switch resistances, ``.ci/run`` on a clean clone with an empty HOME took
807 s for ``make test`` (13.5 min of wall time in all) and 72.6 min of user CPU on
8 cores. The ``sampler_core`` configuration (DRC, LVS, extraction, its row at three
corners and its fault) takes about 25 s of CPU. The own checks take about 5 min of CPU,
most of it the ``dac_span`` deck at four corners and the droop bench. The ``sfdr``
transient is now 90 us, since its record starts only once the references have settled.

With the model, ``model_agree``, the logic bench and flow and their fault, ``.ci/run``
on a clean clone with an empty HOME took 1867 s for ``make test`` (31.1 min of wall
time) and 144.4 min of user CPU on 8 cores. Each run took longer than alone in that
CI run (187 s of wall time for an ``offset`` sample, 452 s for ``sfdr`` at tt), and we
have not found where the CPU time above the single-run sum goes. ``model_agree``
started 13 minutes in and ended the run, so the longest benches are now listed first. The sum of the single-run figures
above, with four corners, 20 offset samples, both faults and the own checks, is about
77 min.
With that order, ``.ci/run`` on a clean clone took 1627 s for ``make test`` (27.1 min
of wall time) and 128.1 min of user CPU, with the same figures. After the noise run
was read by one procedure for both the noise row and the model, the last clean-clone
run took 1511 s for ``make test`` (25.2 min of wall time) and 108.4 min of user CPU,
again with the same figures. The planted fault of the model rows reruns the ``model``
bench at every corner (154 to 165 s of CPU each in single runs, 329 s of wall time for the faults
check). With it, the clean-clone run took 1684 s for ``make test`` (28.1 min of wall
time) and 116.1 min of user CPU, with the same figures. That is over the aim of about
100 CPU-minutes, and it stays listed in ``signoff/pending``.
