Design review
=============

The plan was reviewed before any circuit was drawn, with only the specification and
the plan to hand. Each finding below was worked as a concrete case, then fixed in the
plan. A second reading of the plan added R12 to R14, which were worked
by hand. R12 was then run on the circuit: in the ``noise`` bench at tt and 85 C, run
outside CI with a copy of the deck whose source resistors were silent, the track
``.noise`` result fell from 51.5 to 47.4 uV, 0.81 of 2kT/(beta Cs), a
smaller loss than the review's case because S2 (3.2 kohm) dominates the track
resistance here. The plan was read
once more after the first circuit, which added R15 to R20, and R21 to R24 came
from the model, logic and sweep runs. The multiplexer section of the plan was
reviewed with the sampler's circuits, failure notes and CPU notes, which added R25
to R29. The last column names the test or run that covers each finding,
or says that it is still planned.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The half-LSB cell was on during the search and off after it. A +0.20 mV
       offset ended on code 14 with -0.87 mV left, and over a uniform spread 54% of
       power-ups missed 0.6 mV.
     - high
     - The cell adds in the direction of a rising code, is off during the search
       and on after it.
     - ``offset`` rows at tt (20 samples). The logic-bench case with known offsets
       is planned.
   * - R2
     - The summing nodes and the CMFB node had no DC path, so ``.op`` put the output
       common mode at a rail and ``.ac`` and ``.noise`` ran around a saturated OTA.
     - high
     - Bench-only 1 Tohm paths to the mid-hold voltages of a settling run, and
       operating-point checks that fail the bench. Records and trim decisions start
       after 16 cycles.
     - ``noise`` and ``stability`` print and check their operating points;
       ``startup`` row; warm-up in ``sfdr`` and ``offset``.
   * - R3
     - ``trim_sar`` read a free-running comparator 11 ns after the host's sampling
       instant, after S3 had opened and S4 had shorted the outputs.
     - high
     - The host comparator is a latch strobed at 989 ns that holds its decision.
       An unknown ``cmp`` reads as 0.
     - ``offset`` bench comparator. Logic-bench cases for a stuck and an unknown
       ``cmp`` are planned.
   * - R4
     - Built as drawn, ``sump`` drove the input beside ``outp`` and the hold loop
       latched to a rail.
     - high
     - ``sump`` drives the inverting input. A rising trim code raises
       ``outp - outn``.
     - ``function_tt`` row, the planted fault ``sump_noninverting``, and the sign
       check in the ``offset`` bench.
   * - R5
     - Regular-Vt switches are nearly off at 0.8 to 1.0 V at ss_cold, so S2 could
       not restore the summing nodes within track and S3 put a pole in the loop.
     - high
     - lvt devices for S2, S3, S4 and the CMFB switches.
     - ``function``, ``settle``, ``sfdr`` and ``pm_hold`` at ss_cold. The own check
       of switch resistance at ss_cold and the slow-and-cold crossing are planned.
   * - R6
     - A trim current fixed by ``ibias`` moves the span and the LSB with 1/gm1,
       about 30% across the corners.
     - medium
     - Span and LSB are stated at the output. The unit current must track gm1.
     - ``offset`` rows at tt. The gm1-tracking DAC and the own check of span and
       LSB on every corner are planned.
   * - R7
     - At turn-off the gate pull-down cascode of the bootstrapped switch saw 2.4 to
       2.8 V at ff_hot.
     - medium
     - Turn-off is sequenced: the capacitor's bottom plate is pulled down first and
       the gate pull-down is enabled a few gate delays later.
     - Own stress check on the ``function`` run at ff_hot (every terminal pair of
       every ``sampler_core`` device, fail above 1.98 V), its code tested in
       ``tests/stress.test``. In the ``signoff run`` of ``make test`` the boosted
       path reads 1.967 V and a logic inverter's rail overshoot 2.016 V, listed
       as unmet after three attempts.
   * - R8
     - The noise budget assumed nf of 2 and no flicker, and reached 117 to 131 uV
       at ff_hot.
     - medium
     - nf of 2.8, current sources at L of 2 um or more, and a 1 pF band limit per
       output.
     - ``noise`` row at 85 C on every corner, with the switch, OTA and flicker
       shares.
   * - R9
     - The common-mode loop was checked in hold only, and has about 3.5 degrees
       less margin in track.
     - medium
     - The CM loop is measured in both states and the worse is printed.
     - ``pm_cm`` row.
   * - R10
     - The CPU budget assumed default tolerances.
     - medium
     - CPU time of each bench at tt recorded with the tolerances that its row needs.
     - ``doc/cpu.rst``.
   * - R11
     - The distortion terms were added in power where they add in amplitude, so
       the table did not support 74 dB.
     - low
     - OTA line at -84 dBc and settling at -95 dBc.
     - ``sfdr`` and ``sfdr_stretch`` rows.
   * - R12
     - The noise bench silenced the source resistors in track. Since the sampled
       noise is kT/C for any driver resistance, the bench then read only the
       switches' part, about half the sampled power (46 against 65 uV at ff_hot),
       and a circuit with 134 uV could pass the 130 uV row.
     - high
     - The source resistors stay noisy in the track ``.noise`` run, and the bench
       fails unless the sampled noise is within 15% of 2kT/(beta Cs).
     - ``noise`` bench check; tests in ``tests/noise.test``.
   * - R13
     - The R6 fix suggested a gm1 replica driven from a supply ladder tap. Its
       correction then scales with VDD while the mismatch offset does not: an 8 mV
       offset trimmed at 1.98 V keeps about 1.5 mV when the rail sags to 1.62 V,
       because the search runs only at power-up.
     - medium
     - The replica must be driven from a supply-independent voltage difference. A
       check must trim at 1.98 V and measure the offset at 1.62 V with the code
       kept. The first-cut DAC takes its unit current from ``ibias`` and does not
       use a ladder tap.
     - Planned with the gm1-tracking DAC; listed in ``signoff/pending``.
   * - R14
     - With one comparator decision per bit, noise of about 100 uV makes the last
       decision wrong in a few percent of power-ups, leaving 0.62 mV. Noiseless
       transients cannot show it.
     - medium
     - ``trim_sar`` takes a majority of ``VOTES`` held samples per bit (15 in the
       product). The transistor bench, whose transients are noiseless, sets one.
     - ``offset`` bench with one vote. The vote under injected noise is planned in
       the model.
   * - R15
     - The ``sfdr`` record started at 16 us, inside the settling of ``vcmi``, and
       S2 (5.5 kohm at ss_cold) set most of the track time constant, so the
       sampled phase followed ``vcmi``. ss_cold read 70.5 dB with the largest spur
       next to the tone.
     - high
     - S2 is 36/0.35 (426 ohm at ss_cold). The ``vcmi`` string is four times
       stiffer. The record starts at the first cycle after which ``vcmi`` and
       ``vcmo`` moved less than 50 uV over 8 cycles with the common mode within
       1 mV, and the bench prints that cycle.
     - ``sfdr`` rows at every corner; own check ``switch_ron`` at ss_cold.
   * - R16
     - A gm1 replica driven by ``ibias`` times a poly resistor cannot hold a fixed
       LSB window, because the resistor alone spreads by 1.41 over the corners.
     - high
     - The unit current stays on ``ibias``. The half cell is a sixth search step
       and a quarter cell is switched on when the search ends, so the residual is
       (1/4 + delta) LSB + 0.1 mV. The unit is 1.2/18, which follows the reference
       fingers over the corners (span 22.2 mV at ss_cold, 29.5 mV at ff_hot).
     - Own checks ``dac_span`` (every corner) and ``trim_supply_droop``;
       ``offset`` rows.
   * - R17
     - A DAC unit off the OTA's bias net unbalances the output branches and moves
       the output common mode by several mV.
     - high
     - The OTA's DAC leg (XMDA, XMDB) uses the same 1.2/18 unit on ``vbn``, and
       every folding node draws exactly 16 units at any code, half and quarter
       included.
     - ``startup`` row; record start of ``sfdr``.
   * - R18
     - The 15 to 16 step of a binary array has a sigma of 18% of an LSB, which
       breaks the residual budget.
     - medium
     - The upper four bits are 15 thermometer segments of two units. A 40-sample
       DC run of the DAC currents gives delta at 3 sigma of 0.12 to 0.13 LSB at tt,
       ss_cold and ff_hot (0.14 to 0.15 with the half and quarter shortfall).
     - ``offset`` rows at tt; 20-sample ``offset`` runs at ss_cold and ff_hot
       (``doc/corners.rst``); the mismatch cases of ``trim_logic``.
   * - R20
     - ``noise.sp`` and ``stability.sp`` tied DC paths to the bootstrap capacitor
       nets and read a capacitor instance inside the core. On the flat extracted
       core those names do not exist, and the paths made new floating nodes.
     - medium
     - ``bootstrap_switch`` is its own layout cell, placed as ``xswp`` and
       ``xswn``, with ``boot`` and ``bottom`` labelled. Both benches wire the
       leaves themselves, so signoff maps ``xcore.xswp.boot`` to the extracted
       ``xcore.xswp_boot``. Cs is read from a second core with its switches
       open. Each bench fails when the bootstrap capacitors do not hold VDD in
       hold, which is what a missing net shows.
     - ``noise``, ``pm_hold`` and ``pm_cm`` rows on the extracted core.
   * - R19
     - The model's own noise sets its 64-sample SFDR. With 116 uV of noise each bin
       of a 64-sample record sits near -88 dBc and the largest of 30 near -82 dBc,
       against a noiseless transistor record of 85 dB or more.
     - high
     - ``model_agree`` runs the model with its noise generator off, prints the bin
       of each largest spur and the largest sample difference. Both records put
       HD3 (bin 29) largest at tt, 106.1 dB against 107.0 dB.
     - ``model_agree`` row.
   * - R21
     - With a unit sigma of 3.2%, a major step of the segmented DAC switches two
       units on and one unit and the half cell off, so its error has a sigma near
       5.7% of an LSB and reaches about 0.17 LSB at 3 sigma, above the 0.15 LSB
       of the Trim DAC plan. One seed of six reads 0.177 LSB over every half-LSB
       step of the search.
     - low
     - None needed. The residual bound with that delta is (0.25 + 0.18) LSB
       + 0.1 mV, 0.51 mV at the ff_hot LSB of 0.95 mV, inside 0.6 mV. The
       mismatch cases of ``trim_logic`` read 0.30 mV at most.
     - ``logic_bench`` row (six seeds); ``offset`` rows.
   * - R22
     - The plan gives the hold time constant as (2 Ron + 1/gm1) C over x. The
       loop is compensated by its output load, so S3 only adds a pole near
       150 MHz and the time constant stays at 14.3 to 15.0 ns for x from 0.05 to
       2.3.
     - low
     - None in the circuit. The datasheet reports the measured curve, and x was
       chosen on noise (102.4 uV at x = 0.13 against 100.7 uV at 0.05).
     - ``make sweep-x`` (``doc/sweeps.rst``).
   * - R23
     - The ``sfdr`` record start allowed the held common mode 0.5 mV over 8
       cycles. The tone itself moves it by up to 1.95 mV over 8 cycles at bins 3
       and 15, so at those bins, and with other source impedances, the start was
       never reached.
     - medium
     - The settling of the output common mode is judged at 520 ns of each cycle,
       in track, where S4 shorts the outputs and the tone does not reach it. The
       held common mode keeps only its 20 mV bound against ``vcmo``.
     - ``sfdr`` rows (record start printed); ``sfdr`` at bins 3, 15 and 31 with
       500 ohm and 1 kohm sources at every corner, outside CI
       (``doc/corners.rst``).
   * - R24
     - A slip in the OTA hardly moves the model's SNDR. The hold loop divides the
       OTA's nonlinearity by its gain and the 85 C noise sets the SNDR near
       73.7 dB, so PMOS cascodes at minimum length still read 69.8 dB at ss_hot,
       and larger slips first fail the operating-point checks of the noise run.
     - medium
     - The model's planted fault is in the track path, which the loop does not
       correct. The main switch gate on the clock buffer instead of the boosted
       gate gives r2 of 25,300 ohm/V^2 at tt and a model SNDR of 38.3 to 63.6 dB.
     - planted fault ``main_gate_on_clock`` (``model_sndr`` row at every corner).
   * - R25
     - With ``sel`` registered on the falling edge of ``trk``, the select moved a
       few hundred ps after the edge, before the leaving gate's discharge was
       enabled. The leaving gate was isolated near 3.17 V (2.8 V across its
       cascode) and the entering cell got the still-high boost with its plate
       reset, so two channels conducted for about 1 ns.
     - high
     - ``sel`` and ``short`` are registered on the rising edge of ``hld``, 10 ns
       after ``trk`` falls, when every gate has been discharged.
     - logic-bench cases that ``sel`` moves only on the ``hld`` rise;
       ``mux_change`` row; own check ``stress_mux_ff_hot`` on the ff_hot
       ``mux_function`` run, which reads the leaving, entering and every
       deselected cell.
   * - R26
     - Nine reset devices on one shared ``reset`` net pulled up only by the weak
       follower would make the reset edge about 9 times slower against an
       unchanged delay line, and a CMOS buffer would take ``reset`` to the full
       VDD and sharpen the slow ``boost`` edge.
     - high
     - Only the logic-level timing is shared (clock buffers, delay line, ready
       chain). Every edge-shaping stage stays in each gate cell at its old size,
       and the ready chain is timed from a replica of a selected cell with the
       wire loads of a cell's tracks.
     - own check ``stress_ff_hot`` on the redrawn core;
       ``signoff/sampler_core.toml``; every row of ``signoff/pilot_track.toml``;
       ``mux_held`` and ``mux_change`` at every corner with nine gate cells on
       each driver output.
   * - R27
     - Fourteen deselected cells with the 5.85 uA hold bias of a selected one add
       0.157 mW at tt against a budget of 0.05 mW.
     - medium
     - The hold device is switched by a NAND of ``ready3`` and ``sel``, and a
       deselected cell has only a 0.42/20 um pull-up.
     - ``mux_power_added`` row at tt.
   * - R28
     - Four new benches at four corners on a circuit about 50% larger add 46 to
       69 CPU-minutes and take CI past its 30 min of wall time.
     - medium
     - Isolation is linear and is measured on a 16-sample record at two corners,
       the change error and the trimmed offset come from the ``mux_function`` run.
       The decks use the KLU solver, the multiplexer decks also device bypass,
       and ``offset`` and ``sfdr`` run at a reltol of 1e-4, each checked against
       the figures without it. The configuration costs about 60 CPU-min and the
       whole of CI about 138. Side by side with ``pilot_track`` the run took
       longer than one after the other (2088 s against 1979 s), so the
       configurations run one after the other.
     - CI wall time in the README; ``doc/cpu.rst``.
   * - R29
     - The cycle in which ``cal_busy`` falls still samples the short, while the
       host sees ``cal_busy`` low and takes the hold as data.
     - medium
     - The sequencer gives ``held_channel`` and ``held_valid``, and the host takes
       a sample as data only while ``held_valid`` is high.
     - logic-bench cases at the end of the search; ``mux_function`` checks
       ``held_valid`` low on the hold that sampled the short.
