Design review
=============

The plan was reviewed before any circuit was drawn, with only the specification and
the plan to hand. Each finding below was worked as a concrete case, then fixed in the
plan. A second reading of the plan added R12 to R14, worked on paper as the
first ones were. R12 was then run on the circuit: in the ``noise`` bench at tt and 85 C, run
outside CI with a copy of the deck whose source resistors were silent, the track
``.noise`` result fell from 51.5 to 47.4 uV, 0.81 of 2kT/(beta Cs), a
smaller loss than the review's case because S2 (3.2 kohm) dominates the track
resistance here. The plan was read
once more after the first circuit, which added R15 to R20, and R21 to R24 came
from the model, logic and sweep runs. The multiplexer section of the plan was
reviewed with the sampler's circuits, failure notes and CPU notes, which added R25
to R29. A review of the landed sample-and-hold, which read its netlists, benches,
model, logic and documents and reran benches on copies, added R30 to R39. The last
column names the test or run that covers each finding.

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
     - ``offset`` rows at tt (20 samples); the span case of ``trim_logic``, with
       known offsets from 20 LSB below to 20 LSB above the threshold.
   * - R2
     - The summing nodes and the CMFB node had no DC path, so ``.op`` put the output
       common mode at a rail and ``.ac`` and ``.noise`` ran around a saturated OTA.
     - high
     - Bench-only paths to the mid-hold voltages of a settling run (1 Tohm in the
       plan, 100 Mohm in the benches, see ``doc/failures.rst``), and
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
     - ``offset`` bench comparator; the stuck, unknown and floating ``cmp`` cases
       of ``trim_logic`` (RTL only, see R33).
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
     - ``function``, ``settle``, ``sfdr`` and ``pm_hold`` at ss_cold; own check
       ``switch_ron`` at ss_cold; ``make crossings`` (``doc/corners.rst``).
   * - R6
     - A trim current fixed by ``ibias`` moves the span and the LSB with 1/gm1,
       about 30% across the corners.
     - medium
     - Span and LSB are stated at the output. A gm1-tracking unit was dropped (R13,
       R16): the unit stays on ``ibias`` and is sized so that the span stays above
       20 mV at every corner.
     - ``offset`` rows at tt; own check ``dac_span`` at every corner.
   * - R7
     - At turn-off the gate pull-down cascode of the bootstrapped switch saw 2.4 to
       2.8 V at ff_hot.
     - medium
     - Turn-off is sequenced: the capacitor's bottom plate is pulled down first and
       the gate pull-down is enabled a few gate delays later.
     - Own stress check on the ``function`` run at ff_hot (every terminal pair of
       every ``sampler_core`` device, fail above 1.98 V), its code tested in
       ``tests/stress.test``. In the clean-clone CI run on commit f96533a the
       boosted path reads 1.9812 V and the ``ready`` output of a bootstrap driver
       2.0497 V, listed as unmet after six attempts (``doc/failures.rst``).
   * - R8
     - The noise budget assumed nf of 2 and no flicker, and reached 117 to 131 uV
       at ff_hot.
     - medium
     - Current sources at L of 2 um or more and a band limit per output, first
       1 pF, now two 1.5 pF units (3 pF) because nf came out near 2.6 and the kit's
       channel noise is high (``doc/failures.rst``).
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
       kept. The DAC takes its unit current from ``ibias`` and uses no ladder tap,
       so its correction does not scale with VDD.
     - Own check ``trim_supply_droop`` (trim at 1.98 V, offset read at 1.62 V).
   * - R14
     - With one comparator decision per bit, noise of about 100 uV makes the last
       decision wrong in a few percent of power-ups, leaving 0.62 mV. Noiseless
       transients cannot show it.
     - medium
     - ``trim_sar`` takes a majority of ``VOTES`` held samples per bit (15 in the
       product). The transistor bench, whose transients are noiseless, sets one.
     - ``offset`` bench with one vote; the vote cases of ``trim_logic`` with the
       model's noise at the ff_hot and ss_cold LSB, 15 votes against one.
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
       HD3 (bin 29) largest at tt, 105.97 dB against 106.78 dB in the clean-clone
       CI run on commit f96533a.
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
       150 MHz and the time constant stays at 14.3 to 15.1 ns for x from 0.05 to
       2.3.
     - low
     - None in the circuit. The datasheet reports the measured curve, and x was
       chosen on noise (103.1 uV at x = 0.13 against 101.4 uV at 0.05).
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
   * - R30
     - ``cmfb`` made the 10 pF ``vcmi`` decoupling one ``cap_mim_m3_1`` square of
       70.56 um, while the kit's generator draws at most 30 um a side, so the
       schematic could not be drawn as it stood.
     - medium
     - Six units of 28.7 um. Every other MIM of the circuits is at most 27.24 um.
       The 31.47 um host load capacitors of the benches stand for the host's and
       are not drawn.
     - ``startup``, ``sfdr`` (record start) and ``function`` rows at every corner.
   * - R31
     - Every bench fed ``ibias`` from an ideal source, present from t = 0 with
       unlimited compliance while the supply ramped, so the bias start-up was never
       exercised. With the bias arriving 4 to 5 us late at ss_cold the output
       common mode was still 25 mV off at 10 us.
     - medium
     - Every bench feeds ``ibias`` from a PMOS mirror on the same supply, fed by the
       host's 10 uA reference. The ``startup`` row keeps its definition, and the
       datasheet tells the host to release the trim search only once the bias is
       there.
     - Own check ``startup_late_bias``: the common mode 10 us after a bias that
       arrives 5 us after the supply, at most 20 mV at ss_cold and ss_hot (about
       1 mV, against about 97 mV 4 us after the bias).
   * - R32
     - ``model_agree`` compared two SFDR figures near 106 dB, where a gain, offset
       or lag error of the model would still pass. The model assumed exact half
       and quarter cells, and applied the hold settling on top of a staircase fit
       that already contained it.
     - medium
     - An own check that bounds the sample-by-sample difference of the two
       records, the largest spurs printed side by side, a run of ``model_agree``
       with the main-gate fault, the half and quarter cells measured in the block
       runs, and the settling applied once. The fault run found the track resistance
       short of a fourth-order term, which was added (Real-number model, Planted
       fault).
     - Own check ``model_samples`` (at most 171 uV at tt), the spurs printed by
       ``model_agree``, its run on a patched copy outside CI (doc/model.rst).
   * - R33
     - ``cmp`` read as 0 when unknown holds only in RTL. On the synthesised netlist
       the ``===`` compare is a plain wire, and the X and Z cases of the logic bench
       fail.
     - medium
     - The datasheet requires the host to drive ``cmp`` to a valid level at all
       times. The X and Z cases stay in the bench.
     - ``make logic-gates``, outside CI: the logic bench on the flow's final netlist
       with the kit's cell models (``doc/corners.rst``). Its four failures and 552
       unknown outputs all fall in the X and Z cases, which it lists as known
       misses.
   * - R34
     - Magic extracts about 131.7 fF between the metal 4 over each sampling
       capacitor and its metal 3 plate, about 4.4% of Cs, and 23.2 fF on each
       bootstrap capacitor, which the MIM layer shields in the device. The kT/C
       part of the noise estimate used the extracted Cs.
     - low
     - The ``noise`` bench reads the drawn MIM units of one Cs as well and takes
       kT/C from them. The datasheet states the caveat.
     - ``noise`` row; the ``drawn-cs`` case of ``tests/noise.test``, which holds the
       bench's units to those of ``sampler_core``.
   * - R35
     - The x co-design was not held against its source. The lecture's loop is
       band-limited by Cs alone, where noise falls as x rises, and ``make sweep-x``
       shows the opposite trend.
     - low
     - The lecture's noise and time constant, with this circuit's Cs, gm1 and nf,
       are drawn beside the measured curves, and the chosen x is stated as the
       result of that comparison.
     - ``make plots`` (``doc/plots/x_lecture.tcl``); ``doc/sweeps.rst``.
   * - R36
     - The datasheet lacked what an integrator needs: input capacitance and
       kickback, time to the first valid sample, clock and comparator rules,
       output load range, bias and supply current, common-mode range, gain error,
       outline and operating ranges.
     - medium
     - An integration section with each of them, and a pin table of ``trim_sar``.
     - ``settle`` (kickback charge, at every corner), ``function`` (gain error),
       ``power`` at every corner outside CI, ``make sweep-load`` (host load from
       0.5 to 4 pF), own check ``startup_late_bias``.
   * - R37
     - The spectrum plot hung its bars from 0 dBc, a limit lay outside its plot's
       axes, the noise plot did not mark the chosen x and the layout picture had no
       scale.
     - low
     - Bars from the bottom of the axis with the floor masked, limits and keys
       inside the axes, the chosen x marked, a 50 um scale bar.
     - ``make plots`` and ``make layout-picture``.
   * - R38
     - Figures no longer true: the band-limit capacitor, older stress, start-up and
       power figures, a CPU log older than its benches, "planned" entries of this
       table for work that was done, and two definitions of x under one name.
     - low
     - Each figure now names its run or is updated, and both definitions of x are
       named where they are used.
     - This table, ``doc/failures.rst``, ``doc/cpu.rst``, the datasheet.
   * - R39
     - The trim-at-the-centre block was copied into seven decks, ``noise.sp`` and
       ``stability.sp`` repeated their leaf wiring, DC paths and settling run, the
       Tcl benches had their own file readers and five ``name = value`` parsers,
       and the configurations outside CI were spread over four folders.
     - low
     - Includes for each shared part of a deck (``trim_centre.inc``,
       ``leaves.inc``, ``settling_run.inc``, ``hold_track_op.inc``, ``bias.inc``),
       one Tcl helper (``benches/text.tcl``), and ``configs/`` for every
       configuration outside CI.
     - Every row of CI runs the included decks.
