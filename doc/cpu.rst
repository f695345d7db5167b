CPU time
========

The aim
-------
CI has a limit of 120 min of wall time, and a later machine may have only two cores.
The sum of the single-run CPU times below is therefore kept under about 150 CPU-min,
which two cores run in about 75 min, and a CI run on this machine's 8 cores aims at
30 min of wall time.

How the figures were taken
--------------------------
Each figure is the user CPU time of one run at tt, taken with ``/usr/bin/time`` around
``signoff sim CONFIG BENCH --corner tt`` (or ``ngspice -b`` on a copy of a run's deck
where the table says so), on the committed decks, with one ngspice thread a run. Most
runs had three to five other simulations beside them on the 8 cores. The same runs
with twelve to nineteen simulations beside them took up to twice the CPU time (the
``model`` bench 277 s against 145 s alone), so a CI run, which fills every core, uses
more CPU than the sum below.

The decks use ngspice's KLU solver, which gives the figures of the default sparse
solver to 0.01 uV in less time (the first 15 us of ``mux_sfdr`` at tt in 120 s instead
of 168 s, one ``offset`` sample in 137 s instead of 149 s). ngspice refuses ``.noise``
with KLU, so the ``noise`` deck keeps the default solver. The multiplexer decks also set
``bypass``, which skips the evaluation of a device whose terminal voltages moved less
than the tolerances: on the first 15 us of ``mux_sfdr`` at tt, KLU and bypass together
take 86 s instead of 168 s, with the held samples from 5 us on within 7 uV of the
figures without them. Bypass also changes the path of the operating point at t = 0, so
the first 3 us of the start-up differ; the record starts after the references have
settled. In ``mux_function`` at tt bypass moves the figures by less than 10 uV: held
error 0.0799 against 0.0714 mV, change error 0.0082 against 0.0004 mV, trimmed offset
0.0018 against 0.0031 mV (318 s against 482 s of CPU). The ``offset`` bench runs at a
reltol of 1e-4: one mismatch sample at tt reads its untrimmed and trimmed offsets
within 0.12 uV of the figures at 1e-5, in 59 s instead of 137 s (both with KLU, on a
copy of the run's deck with nothing else on the machine). So does ``sfdr``, which
``model_agree`` runs too: 105.78 dB at tt and 93.03 dB at ss_hot against 105.33 and
92.72 dB at 1e-5, with the same record start and largest spur, in 139 s instead of
228 s at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU of one run at tt
     - Runs in CI
     - CPU in CI
   * - ``sampler_core`` configuration
     - DRC, LVS, extraction, ``switch_ron`` at four corners, its fault
     - 48 s for the whole run
     - 1
     - 1 min
   * - ``function``
     - 25 us transient, stress post script over every device
     - 64 s
     - 4, and 1 for its planted fault
     - 5 min
   * - ``sfdr``
     - 90 us transient
     - 139 s
     - 4
     - 9 min
   * - ``settle``
     - 21.6 us transient at reltol 1e-5
     - 65 s
     - 4
     - 4 min
   * - ``power``
     - 26 us transient
     - 27 s
     - 1
     - 0.5 min
   * - ``startup``
     - 10 us transient from zero
     - 18 s
     - 4
     - 1 min
   * - ``noise``
     - 20.3 us settling run, two ``.op`` and two ``.noise``, default solver
     - 42 s (alone)
     - 4
     - 3 min
   * - ``stability``
     - 20.3 us settling run, six ``.ac``
     - 28 s
     - 4
     - 2 min
   * - ``switch_res``
     - DC sweep
     - 1 s
     - 4
     - 0.1 min
   * - ``offset``
     - 23 us transient with Icarus at reltol 1e-4, one mismatch sample
     - 59 s (copy of the deck, alone)
     - 20
     - 20 min
   * - ``model``
     - 77 us block transient, the noise deck at 85 C, a 4096-sample model record
     - 145 s (alone)
     - 4, and 4 for its planted fault
     - 19 min
   * - ``model_agree``
     - the same blocks at reltol 1e-5, the 90 us ``sfdr`` transient, a 64-sample
       model record
     - 291 s (alone)
     - 1
     - 5 min
   * - ``trim_logic``
     - Icarus runs of the search and the sequencer around the model
     - 28 s
     - 1, and 1 for its planted fault
     - 1 min
   * - ``trim_flow``
     - the stock OpenROAD flow on ``pilot_logic``, two threads
     - 111 s (user and system)
     - 1
     - 2 min
   * - ``mux_sfdr``
     - 90 us transient, KLU and bypass
     - 471 s (806 s with neither)
     - 4
     - 31 min
   * - ``mux_function``
     - 34 us transient with Icarus from power-up (trim search, scan, channel
       changes), KLU and bypass, stress post script over every device
     - 318 s
     - 4
     - 21 min
   * - ``mux_isolation``
     - 20 us transient, KLU and bypass
     - 87 s
     - 2, and 2 for its planted fault
     - 6 min
   * - ``mux_power``
     - the ``power`` deck and a 26 us transient of the whole circuit scanning, KLU
     - 118 s
     - 1
     - 2 min
   * - own checks beside the configurations
     - ``dac_span`` at four corners, ``trim_supply_droop`` (29 us transient with Icarus
       on a falling rail, KLU, 157 s alone), ``startup_late_bias`` at ss_cold and
       ss_hot, ``switch_res`` at ss_cold
     - 381 s for all of them (``tclsh tests/own_checks.tcl --beside``, alone)
     - 1
     - 6.5 min
   * - own checks after the configurations
     - the stress reads of the ``function`` and ``mux_function`` runs, the
       ``model_samples`` read of the ``model_agree`` records
     - reads only
     - 1
     - 0 min

The sum is about 140 CPU-min: 72 in ``signoff/pilot_track.toml``, 60 in
``signoff/mux_sample_hold.toml``, 1 in ``signoff/sampler_core.toml`` and 6.5 in the own
checks.

The droop bench once drew its host clocks as behavioural sources, each the rail times
a unit pulse. That deck took 1479 s of CPU alone at tt, against 157 s for the same
deck with the clocks as piecewise-linear sources (copies of the deck cut to 8 us,
285 s against 44 s). The own checks then took about 28 CPU-min, not the 6 that this
table gave them, a figure that had not been measured again, so the sum was then about
161 CPU-min, above its aim.

Runs outside CI are not in the sum. ``make sweep-x`` took 12.0 CPU-min,
``make sweep-frequency-model`` 3.1 and ``make sweep-load`` 20.5 (1232 s), each the user
time that ``/usr/bin/time`` gave around its ``signoff sim`` calls.

``make test`` runs the three configurations one after the other, with the own checks
that need no signoff run beside them. In the clean-clone run of ``.ci/run`` on commit
e917504 (``sfdr`` at reltol 1e-5, configurations one after the other) ``make test``
took 1979 s: ``pilot_track`` 970 s for its rows and 314 s for its faults,
``mux_sample_hold`` 586 s and 92 s. The creation times of its run folders show that
signoff started the runs in the order of the rows, so ``model_agree``, whose row comes
late in the locked limits, started 494 s into the ``pilot_track`` rows and ended them
alone at 970 s. On commit 2bb32e2, the same decks with the two whole-circuit
configurations side by side, ``make test`` took 2088 s, with ``model_agree`` started about 23 min in. With ``sfdr``
at reltol 1e-4 and the configurations one after the other, the clean-clone run on commit d3cb2be took 1787 s: ``pilot_track`` 720 s for its
rows and 317 s for its faults, ``mux_sample_hold`` 617 s and 119 s.
With the ``vcmi`` capacitor split into six units, the run on commit 525ce37 took
1937 s: ``pilot_track`` 779 s and 316 s, ``mux_sample_hold`` 691 s and 135 s. With
the host's bias mirror in every bench, the run on commit 38ea772 took 1949 s. With the
model's measured half and quarter cells, which add two cycles to its block runs, the
run on commit f96533a took 1985 s: ``pilot_track`` 954 s for its rows and 400 s for
its faults, ``mux_sample_hold`` 480 s and 125 s. The run on commit ffc4d78, whose
changes from f96533a are documents only, took 2106 s: 1029 s and 411 s, 541 s and
107 s, so two runs of the same decks differed by 6%. The run on commit a0bd6b5, again
the same decks, took 2185 s: 1104 s and 420 s, 522 s and 118 s. The run on commit
aa3b62e, again the same decks, took 2613 s: 1283 s and 467 s, 705 s and 130 s. With
the droop bench on piecewise-linear clocks, the run on commit ebb3081 took 2302 s:
1008 s and 413 s, 736 s and 127 s, with the droop run 3 min beside the
configurations. The run on commit 2664552, whose changes from ebb3081 are documents
only, took 2088 s: 980 s and 386 s, 585 s and 118 s. The ``model`` and ``model_agree`` runs again started last, after
the rows before them in the locked limits. Only the run on commit d3cb2be was inside
the aim of 30 min, and ``ci_cpu`` in ``signoff/pending`` stays open.

The longest single runs of the clean-clone run on 2664552, read from the file times of
their run folders, all ended inside 28% of their time-outs: ``model_agree`` 490 s at tt
(30 min), ``main_gate_on_clock`` 383 s (30 min), ``mux_sfdr`` 557 s at ss_hot (90 min),
``mux_function`` 415 s at ss_cold (45 min), ``sfdr`` 253 s at tt (60 min) and the
droop bench 211 s (30 min). Every other run took under 4 min. Each is a wall time with
the other runs of the configuration beside it, so it is longer than the CPU time in the
table above. An earlier reading of this kind, on aa3b62e, left out the own checks. In
the clean-clone run on 00816e9 the droop bench, with its behavioural clocks, took
27 min beside the configurations against its 30 min time-out, and in a later CI run of
the same commit the check reported that its run had exited abnormally, with no other
line (doc/failures.rst).
