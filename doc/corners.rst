Corner runs outside CI
======================

Crossings
---------
The shortest benches of the whole circuit were run at the crossings of the
specification's ranges with ``make crossings`` on the sampler core as drawn with the
bootstrap driver split out (extracted core, the other leaves schematic). It runs, for
each of ``function``, ``stability`` and ``startup``:

- ``signoff sim signoff/pilot_track.toml BENCH --corner ss_cold``
- ``signoff sim signoff/pilot_track.toml BENCH --corner ff_hot --at vdd=1.62``
- ``signoff sim signoff/pilot_track.toml BENCH --corner ff_hot --at temp=-20``
- ``signoff sim configs/passives.toml BENCH --corner ss_cold_low_rc,ff_hot_high_rc``

The third is fast and cold at 1.98 V (ff_cold), where the logic edges are fastest.
The last two corners put the passives against the transistors: ss at 1.62 V and
-20 C with low resistors and capacitors, and ff at 1.98 V and 85 C with high ones.
Every row held, so no block needed mending and no case was added as a row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``held_err_mv`` (at most 5)
     - ``pm_diff_deg`` (at least 60)
     - ``pm_cm_deg`` (at least 50)
     - ``cm_err_mv`` (at most 20)
     - Worst stress pair (V)
   * - ss_cold
     - 0.120
     - 80.1
     - 79.0
     - 0.19
     - 1.7153
   * - ff_hot at 1.62 V
     - 0.168
     - 75.9
     - 86.5
     - 0.32
     - 1.6787
   * - ff_cold (ff_hot at -20 C)
     - 0.070
     - 77.0
     - 86.9
     - 0.09
     - 2.0477
   * - ss_cold, low passives
     - 0.150
     - 77.1
     - 78.9
     - 0.26
     - 1.7143
   * - ff_hot, high passives
     - 0.077
     - 78.9
     - 87.2
     - 0.62
     - 2.0419

The stress check limit of 1.98 V is missed at both 1.98 V crossings, as at ff_hot
(2.0416 V, ``signoff/pending``). At ff_cold the worst pair of each block is 2.0477 V in
the sampler core (the first delay-line stage of a driver), 2.0172 V in ``cmfb``,
1.9966 V in ``flip_switches``, 1.9815 V in ``trim_dac`` and 1.9803 V in the OTA.

Mismatch off the typical corner
-------------------------------
The ``offset`` bench was run with its 20 fixed-seed samples at the slow cold and the
fast hot corner on the circuits of commit f96533a, with the host's bias mirror
(extracted sampler core, segmented trim DAC, six-step search). ``sfdr`` was run with 5
samples at tt and ss_cold on the circuits of commit 7f86d24, before the ``vcmi``
capacitor was split into units and before the bias mirror, and was not run again:

- ``signoff sim signoff/pilot_track.toml offset --corner ss_cold,ff_hot -j 8``
  (8.4 min of wall time, 65 min of CPU)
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
     - 0.010 to 0.233 mV
     - -4.25 to +2.31 mV
     - 21.80 to 22.39 mV
     - 12 to 21
   * - ff_hot, 20 samples
     - 0.013 to 0.311 mV
     - -4.37 to +2.38 mV
     - 29.10 to 29.76 mV
     - 13 to 20

Every trimmed offset is at most 0.32 mV, about half the limit, and the largest
untrimmed offset is 40% of the smallest half span (10.9 mV at ss_cold). The untrimmed
offsets are larger than before the bias mirror (-3.12 to +2.35 mV at ff_hot on
7f86d24). The mirror's devices draw their own mismatch in every sample, and the cause
of the change was not analysed further.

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

Record start at other tones and sources
---------------------------------------
The ``sfdr`` deck was run at bins 3, 15 and 31 of 64 with 500 ohm and 1 kohm sources
at the four corners, on the sampler core as drawn before the bootstrap driver was
split out, with ``signoff sim`` on variant decks that add a source-resistor
parameter (the tone bins from ``sweeps/variants.tcl tone``). These runs used a first
version of the present criterion (references and the 20 mV bound only), and the
start of the present criterion was computed from each run's per-cycle dump; it is
the same cycle in every run. Each cell gives the record start cycle and the SFDR.

.. list-table::
   :header-rows: 1

   * - Corner, source
     - Bin 3
     - Bin 15
     - Bin 31
   * - tt, 500 ohm
     - 19, 106.7 dB
     - 19, 106.6 dB
     - 19, 106.1 dB
   * - tt, 1 kohm
     - 19, 106.6 dB
     - 19, 106.3 dB
     - 19, 105.4 dB
   * - ss_cold, 500 ohm
     - 19, 101.3 dB
     - 19, 101.3 dB
     - 19, 101.0 dB
   * - ss_cold, 1 kohm
     - 19, 101.2 dB
     - 19, 101.2 dB
     - 19, 100.9 dB
   * - ss_hot, 500 ohm
     - 20, 93.3 dB
     - 20, 93.2 dB
     - 19, 93.0 dB
   * - ss_hot, 1 kohm
     - 20, 93.2 dB
     - 20, 93.1 dB
     - 19, 92.8 dB
   * - ff_hot, 500 ohm
     - 19, 110.9 dB
     - 19, 110.6 dB
     - 19, 110.2 dB
   * - ff_hot, 1 kohm
     - 19, 110.0 dB
     - 19, 109.6 dB
     - 19, 109.2 dB

The product deck itself, with the present criterion, started at cycle 19 at every
corner with the same bin-31 figures, and the tone variant at tt started at cycle 19
at bins 3 and 15 (106.72 and 106.58 dB). At ss_cold the start-up is still refused:
``vcmi`` moved 113 mV over the 8 cycles before cycle 8 and 63.9 uV before cycle 18.
Note that ``vcmi`` follows the square of the held signal, so it moves with the tone,
by up to 43.3 uV over 8 cycles at bin 31 (ss_hot, 500 ohm) against the 50 uV that the
start allows. Mismatch or a lower supply that adds to it would stop the record. The
start does not come earlier than cycle 19, so the 90 us transient stays.

Multiplexer offset with mismatch
--------------------------------
``make mux-offset-samples`` runs ``signoff sim configs/mux_offset.toml mux_function
--corner tt``: the ``mux_function`` deck (KLU and device bypass, extracted sampler
core, the multiplexer schematic) with twenty fixed-seed mismatch samples. Its row
``mux_offset_mismatch`` holds the trimmed offset of a real channel at zero
differential input, after the search ran through the short, to the 0.6 mV of
``mux_offset``. The run took 36 min of wall time on 8 cores beside other runs, on the circuits of
commit d3cb2be, before the ``vcmi`` capacitor was split into six units.

.. list-table::
   :header-rows: 1

   * - Samples
     - Trimmed offset (at most 0.6 mV)
   * - 1 to 5
     - 0.063, 0.004, 0.242, 0.118, 0.009 mV
   * - 6 to 10
     - 0.007, 0.348, 0.014, 0.187, 0.249 mV
   * - 11 to 15
     - 0.172, 0.013, 0.030, 0.096, 0.089 mV
   * - 16 to 20
     - 0.027, 0.261, 0.181, 0.102, 0.119 mV

Every sample meets the row, the largest at 0.348 mV (sample 7) and the mean at
0.117 mV. The search runs through the short, so the mismatch of a channel's own gate
cells is not part of what it trims. The sample-and-hold alone reads at most 0.286 mV
over its 20 samples (``offset``).

Integration runs
----------------
These runs give the integration figures of the datasheet, on the circuits of commit
68bb5ff (extracted sampler core, the other leaves schematic, the host's bias mirror
in every bench).

``signoff sim signoff/pilot_track.toml power --corner tt,ss_cold,ss_hot,ff_hot -j 4``
gives the current of the ``vdd`` pin alone (the mirror's two branches taken out), the
bias current that the mirror delivers and the voltage of the ``ibias`` pin:

.. list-table::
   :header-rows: 1

   * - Corner
     - Power with the mirror (mW)
     - ``vdd`` pin (uA)
     - Bias (uA)
     - ``ibias`` pin (V)
   * - tt
     - 0.2183
     - 101.3
     - 9.973
     - 0.840
   * - ss_cold
     - 0.1872
     - 95.65
     - 9.928
     - 0.900
   * - ss_hot
     - 0.1872
     - 95.59
     - 9.949
     - 0.874
   * - ff_hot
     - 0.2580
     - 110.3
     - 10.01
     - 0.774

``signoff sim configs/own_checks.toml startup_late_bias --corner ss_cold,ss_hot -j 2``,
which the own checks also run, starts the host's reference 5 us after the supply
has reached its value. The output common mode is 0.956 mV (ss_cold) and 1.061 mV
(ss_hot) from its reference 10 us after the bias, and 98.7 and 95.6 mV 4 us after
it. Its CPU time is part of the own checks in ``doc/cpu.rst``.

``make sweep-load`` runs ``stability`` and ``settle`` with the host capacitor of each
side swept over about 0.5, 1, 2 and 4 pF (one MIM square of 15.7, 22.17, 31.47 and
44.5 um) at tt, ss_cold and ff_hot. It took 1232 CPU-s.

.. list-table::
   :header-rows: 1

   * - Load
     - Hold margin (deg), tt / ss_cold / ff_hot
     - CM margin (deg)
     - Settling error (mV)
   * - 0.5 pF
     - 74.4 / 76.8 / 71.3
     - 85.2 / 76.3 / 86.2
     - 0.0011 / 0.0006 / 0.0004
   * - 1 pF
     - 75.9 / 78.1 / 73.1
     - 85.6 / 77.3 / 86.5
     - 0.0013 / 0.0008 / 0.0004
   * - 2 pF
     - 78.3 / 80.2 / 75.9
     - 86.3 / 79.1 / 87.0
     - 0.0019 / 0.0011 / 0.0003
   * - 4 pF
     - 81.2 / 82.7 / 79.4
     - 87.3 / 81.6 / 87.8
     - 0.0022 / 0.0009 / 0.0000

The ``settle`` runs of the same sweep give the charge that one input draws in the
track after a 0.7 V step of its side, 2.349 pC at tt, 2.601 pC at ss_cold and
2.113 pC at ff_hot with 2 pF loads, and 0.049, 0.043 and 0.043 pC with the input
steady. The load moves them by less than 0.1%.

Logic at gate level
-------------------
``make logic-gates`` runs the logic bench on the stock flow's final netlist of
``pilot_logic`` (``6_final.v`` of ``trim_flow``) instead of its RTL, as
``tclsh benches/trim_logic.tcl --netlist NETLIST``. The target first reruns
``signoff sim signoff/pilot_track.toml trim_flow --corner tt`` when the netlist is
missing or older than the RTL, the flow configuration or the constraints. The
netlist's module is renamed and placed under ``benches/pilot_logic_gates.sv``, which
takes the bench's vote count and stops the run on any count but the 15 that the
netlist was synthesised with. The cells are the kit's functional models
(``primitives.v`` and ``sky130_fd_sc_hd.v`` of sky130_fd_sc_hd) with ``FUNCTIONAL``
defined and ``UNIT_DELAY`` empty, so they run at zero delay. Their unit delay of
1 ns would come after the bench reads the outputs, 1 ps after a reset change and
100 ps after a clock edge. The testbench, the model, the cases and the lone RTL
sequencer are those of CI. The one-vote runs are left out, because the netlist
searches with 15 votes. A missing netlist, missing cell models or a compile error
fails the target.

We ran ``make logic-gates`` once on commit 71aa23d with the target added, from an
empty build folder. It took 119 s of wall time and 136 s of CPU, the flow included,
which gave the same slack as in CI (2.954 ns setup, 0.215 ns hold, no violation).

.. list-table::
   :header-rows: 1

   * - Figure
     - Gate level
     - RTL (CI bench)
   * - ``failures``
     - 4
     - 0
   * - ``unknown_outputs``
     - 552
     - 0
   * - ``mismatch_delta_max_lsb``
     - 0.1771
     - 0.1771
   * - ``mismatch_residual_max_mv``
     - 0.3005
     - 0.3005
   * - ``vote_share_15_pct``
     - 0.00
     - 0.00
   * - ``vote_wrong_code_15_pct``
     - 8.00
     - 8.00

Every miss of the run is in the directed cases that put X or Z on ``cmp`` during
the search. The span, stuck, reset and timing cases, the sequencer, the six mismatch
seeds and the 15-vote runs pass with the same figures as the RTL.

.. list-table::
   :header-rows: 1

   * - Case
     - ``cmp`` during the search
     - Failures
     - Unknown outputs
   * - ``cmp unknown (X)``
     - X on every edge
     - 1
     - 151
   * - ``cmp floating (Z)``
     - Z on every edge
     - 1
     - 153
   * - ``majority 0``
     - votes of 1 with the rest 0, X or Z
     - 1
     - 123
   * - ``majority 1``
     - votes of 1 with the rest 0, X or Z
     - 1
     - 123
   * - ``reset at edge 5``
     - left over from ``majority 1``
     - 0
     - 2

The RTL reads ``cmp`` through ``cmp === 1'b1``, so an X or Z counts as a vote
"below". Synthesis reduces that compare to the input itself, and in the netlist
``cmp`` reaches the vote count and the majority through an input buffer and plain
gates. The cell models read a Z at a cell input as X and pass X on, so the first
unknown vote makes the count unknown, and with it the bit being decided and every
bit after it. Each of the four searches ends with an unknown code, which the bench
prints as ``trim 2147483647 half 1`` (its text for code -1), and the outputs stay
unknown until the next reset. The two samples in ``reset at edge 5`` are the hld and
trk edges before its first reset, which still show the code that ``majority 1``
left. These cases cannot pass at gate level because the gates have no counterpart
to ``===``. In silicon an undriven or mid-rail ``cmp`` has no defined value either,
and the cells that it reaches can read it differently. The host must therefore
drive ``cmp`` to a valid level. After ``done`` the code holds whatever ``cmp``
carries, so the X and Z of the timing case pass at gate level too.

The target prints every failure line and the unknown lines as a count and the first
line of each case, marked ``known X/Z miss`` or ``miss``, and the counts as
``known_xz_failures``, ``known_xz_unknown_outputs``, ``other_failures`` and
``other_unknown_outputs``. It exits non-zero only on misses outside the known X and
Z cases. Failing on the known ones would leave the target failing on every run, so
that a new fault in the netlist would not change its result. In a copy of the
netlist with one NAND2 replaced by a NOR2, the sequencer cases gave misses of their
own and the bench exited non-zero.
