# pilot-track

pilot-track is a fully differential bootstrapped sample-and-hold for the 12-bit, 1 MS/s
multiplexed ADC of a wearable biopotential monitor, on SKY130 with 1.8 V devices, a 1.62
to 1.98 V supply and a -20 to 85 C range, with a companion eight-channel multiplexer in
front of it. Each input charges a 3 pF MIM sampling capacitor through a constant-Vgs
bootstrapped switch. In hold the capacitors are flipped around a folded-cascode OTA, so
the held output equals the sampled input with no capacitor ratio in the gain. A
switched-capacitor CMFB sets the output common mode, and a 5-bit current DAC in the
OTA's folding nodes trims the offset, set once at power-up by a small
successive-approximation search in SystemVerilog. The multiplexer's channel switches
are bootstrapped gate cells of the same design, timed by the sampler's two bootstrap
drivers, and a sequencer in SystemVerilog picks the channel on every rising edge of
`hld`.

```
 in0p ─[500 Ω]─ bootstrap_gate (sel0) ─┐
   ...                                  ├─ muxp ─ bootstrap_gate ─ botp ─┤Cs+ 3 pF├─ sump ──► OTA inn     OTA outp ─┬─ 3 pF ─┬─ 2 pF host
 in7p ─[500 Ω]─ bootstrap_gate (sel7) ─┘   short: muxp ↔ muxn, tied to VDD/2              (n side the same)  OTA outn ─┴─ 3 pF ─┴─ 2 pF host
 bootstrap_driver (one a side, in the sampler core): clock buffers, delay line, ready chain → every bootstrap_gate of its side
   S2 (trke): sump, sumn → vcmi     S3 (hld): botp → outp, botn → outn     S4 (trk): outp ↔ outn
   cmfb (SC, refreshed in trk) → OTA output sinks     trim_dac → foldp, foldn
   pilot_logic: trim_sar (trk) ← cmp, channel_sequencer (hld) → sel[7:0], short, held_channel, held_valid
```

The sampler core (both bootstrap drivers, both gate cells and the four sampling
capacitors) is drawn by a Magic script, passes DRC and LVS, and its extracted netlist
stands in every bench of the whole circuit. The other leaves, the multiplexer
included, are schematic with estimated wire loads. A real-number SystemVerilog model
takes its parameters from block runs at each corner, and the logic top has a
self-checking testbench around it and goes through the stock OpenROAD flow. The
datasheet is `doc/datasheet.rst`. What is not met or not built is listed in
`signoff/pending`, which CI prints.

## Results

Figures are from the clean-clone run of `.ci/run` (`make test`) on commit f96533a,
which passed in 1985 s of wall time on 8 cores, read from its run folders
(`build/signoff/*/spec`), with the exceptions named in the Status column. Every bench
simulates the extracted sampler core (capacitance only) with the other leaves
schematic, which signoff's table and `values.csv` label "schematic" because not every
leaf is drawn. The full corner tables are written to
`build/signoff/pilot_track/spec/table.md` and `build/signoff/mux_sample_hold/spec/table.md`.
The multiplexer decks run with ngspice's device bypass, which moved their held samples
by less than 10 uV in the runs compared on the circuits of d3cb2be: at tt the change error read 0.0082 mV
with it and 0.0004 mV without, the held error 0.0799 against 0.0714 mV (`doc/cpu.rst`).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| `function` held error, full-scale staircase | at most 5 mV | 0.083 | 0.120 | 0.128 | 0.118 | met, extracted core |
| `sfdr`, bin 31 of 64, 1.4 Vpp | at least 68 dB | 106.0 | 100.7 | 93.1 | 110.6 | met, extracted core |
| `noise`, input-referred, at 85 C at every corner | at most 130 uV | 103.1 | 97.5 | 97.5 | 109.9 | met, estimate from `.noise` |
| `settle`, 450 ns after a 1.4 V step | at most 0.15 mV | 0.0019 | 0.0011 | 0.0014 | 0.0003 | met, extracted core |
| `offset` after trim, 20 samples | at most 0.6 mV | 0.285 | | | | met, extracted core |
| `offset_range` before trim, 20 samples | at most 10 mV | 4.30 | | | | met, extracted core |
| `pm_hold` | at least 60 deg | 78.3 | 80.2 | 79.3 | 75.9 | met, extracted core |
| `pm_cm`, worse of hold and track | at least 50 deg | 86.3 | 79.1 | 83.7 | 87.0 | met, extracted core |
| `power` at 1 MS/s, both bias mirror branches | at most 0.55 mW | 0.218 | | | | met, extracted core |
| `startup`, CM error 10 us after a cold ramp | at most 20 mV | 0.09 | 0.13 | 0.12 | 0.01 | met, extracted core |
| `model_sndr`, 4096 samples, 85 C noise | at least 64 dB | 73.7 | 74.2 | 74.1 | 73.1 | met, model |
| `model_agree`, SFDR difference at tt | at most 3 dB | 0.81 | | | | met, model against extracted core, 105.97 dB against 106.78 dB |
| `logic_bench` failures, `logic_reset` unknown outputs | 0, 0 | 0, 0 | | | | met, RTL in Icarus |
| `flow_setup`, `flow_hold` slack, 5% derate | at least 0 ns | 2.954, 0.215 | | | | met, routed, slow and fast corners |
| `mux_held`, every channel of a scan after the trim through the short | at most 5 mV | 0.077 | 0.094 | 0.141 | 0.101 | met, `mux_sample_hold` |
| `mux_change`, first sample after a full-scale change | at most 0.15 mV | 0.0021 | 0.0063 | 0.0042 | 0.0077 | met, `mux_sample_hold` |
| `mux_offset`, a channel after the trim through the short | at most 0.6 mV | 0.0023 | 0.0048 | 0.0100 | 0.0132 | met, no mismatch; 0.348 mV at most in 20 mismatch samples at tt on d3cb2be's circuits (`doc/corners.rst`) |
| `mux_sfdr`, bin 31 on one channel, the others at both ends | at least 68 dB | 111.1 | 104.6 | 93.7 | 104.1 | met, `mux_sample_hold` |
| `mux_isolation`, full-scale tone on an off channel | at least 90 dB | 127.6 | | 128.3 | | met, 16-sample record, schematic gate cells; lower with the drawn cell's input-to-output capacitance |
| `mux_power_added` | at most 0.05 mW | 0.025 | | | | met, 0.244 mW in all |

`signoff run signoff/sampler_core.toml` passes on the redrawn core (DRC, LVS,
extraction, 25,655 um2 against 28,612 um2 before the split) with the bootstrapped
switch on-resistance over each corner's input range at 66.5 ohm at tt, 67.5 ohm at
ss_cold, 98.3 ohm at ss_hot and 68.9 ohm at ff_hot (at most 150 ohm). Its planted
fault, the main p-well tied to the switch output, is caught by LVS. The planted faults
of `signoff/pilot_track.toml` are the positive summing node on the OTA's
non-inverting input (`function_tt`), a short in the vote majority of `trim_sar`
(`logic_bench`) and the main switch gate wired to the select clock instead of the
boosted gate (`model_sndr`, 45.5 dB at tt and 33.6 dB at ss_cold in the fault run of the
CI run above).
The fault of `signoff/mux_sample_hold.toml`, channel 3's positive gate cell on the
select line of channel 2, reads 12.0 dB on `mux_isolation` at tt and ss_hot in its fault
run.

The own checks read the stress of every device of the whole circuit at ff_hot:
2.0497 V in the `function` run (the ready output of a bootstrap driver, boosted path
1.9812 V, `cmfb` 2.0114 V, `flip_switches` 1.9916 V) and 2.5124 V in the
`mux_function` run (the cascode source of a channel's gate cell, which is schematic and
lacks the 11.5 fF that the drawn cell has on that node, `doc/failures.rst`). Both are
listed as unmet. The noise bench gives x = 0.13 at tt with the
switches at 14% and the OTA at 63% of the noise power. Runs outside CI are in
`doc/corners.rst`, and the CPU time of every bench in `doc/cpu.rst`.

## Blocks

| Cell | File | Ports |
|---|---|---|
| `sampler_core` | `circuits/sampler_core.spice`, `circuits/bootstrap_driver.spice`, `circuits/bootstrap_gate.spice` | `inp inn botp botn sump sumn trk ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd vss` |
| `flip_switches` | `circuits/flip_switches.spice` | `botp botn sump sumn outp outn vcmi trk trke hld vdd vss` |
| `ota` | `circuits/ota.spice` | `inp inn outp outn cmfb foldp foldn vbn ibias vdd vss` |
| `cmfb` | `circuits/cmfb.spice` | `outp outn cmfb vcmi vbn trk hld vdd vss` |
| `trim_dac` | `circuits/trim_dac.spice` | `foldp foldn trim4 trim3 trim2 trim1 trim0 half quarter vbn vdd vss` |
| `channel_mux` | `circuits/channel_mux.spice`, `circuits/bootstrap_gate.spice` | `in0p in0n` to `in7p in7n`, `outp outn sel0` to `sel7`, `short ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd vss` |
| `sample_hold` | `circuits/sample_hold.spice` | `inp inn outp outn trk trke hld trim4 trim3 trim2 trim1 trim0 half quarter ibias ckn_p dlyn_p ready_p ready3_p ckn_n dlyn_n ready_n ready3_n vdd vss` |
| `mux_sample_hold` | `circuits/mux_sample_hold.spice` | `in0p in0n` to `in7p in7n`, `outp outn trk trke hld trim4` to `trim0`, `half quarter ibias sel0` to `sel7`, `short vdd vss` |
| `trim_sar` | `logic/trim_sar.sv` | `clk rst_n cmp trim[4:0] half quarter cal_busy done` |
| `channel_sequencer` | `logic/channel_sequencer.sv` | `clk rst_n mask[7:0] fixed channel[2:0] cal sel[7:0] short held_channel[2:0] held_valid` |
| `pilot_logic` | `logic/pilot_logic.sv` | `trk hld rst_n cmp mask[7:0] fixed channel[2:0] trim[4:0] half quarter cal_busy done sel[7:0] short held_channel[2:0] held_valid` |

`bootstrap_driver` holds the logic-level timing of a side (clock buffers, the six-stage
delay line and the ready chain, timed from a replica of a selected gate cell), and
`bootstrap_gate` everything that shapes a boosted edge, with one select stage. A
deselected gate cell gets no boost, holds its gate and body at `vss` and its bottom
plate reset, and has only a weak hold bias. The sampler's two gate cells have their
select tied high.

The clocks come from the host: `trk` high from 0 to 530 ns, `trke` from 0 to 525 ns and
`hld` from 540 to 990 ns of each 1 us cycle. The host samples the outputs and strobes
its comparator at 989 ns. `ibias` takes 10 uA from the supply.

`trim_sar` runs on the rising edge of `trk`. Reset sets code 15 with `half` and
`quarter` on, the balanced centre. After 16 cycles it turns `quarter` off, decides the
five bits from the MSB down and then `half`, each by a majority of `VOTES` held samples
(15 in the product, one in the transistor benches, whose transients are noiseless),
keeping a bit while the comparator reads at or below its threshold. It then turns
`quarter` on, which centres the residual on the threshold. With 15 votes the search ends
on the 106th rising edge of `trk` after reset, against 22 edges with one vote. An
unknown `cmp` reads as 0.

`channel_sequencer` runs on the rising edge of `hld`, 10 ns after `trk` falls, when
every gate of the last track has been discharged, so the selection never moves while a
gate is boosted. It selects the short while `cal` (`trim_sar`'s `cal_busy`) is high and
while the mask is empty, holds `channel` while `fixed` is high, and otherwise steps
through the channels of `mask` in rising order. `held_channel` and `held_valid` tell
the host which channel the sample in the present hold came from. The cycle in which
`cal_busy` falls still samples the short, so the host takes a sample as data only
while `held_valid` is high. The power-up trim runs through the short, so the host
shorts no input.

The DAC unit is a 1.2/18 lvt device mirrored from `ibias`. The upper four bits are 15
thermometer segments of two units, the LSB one unit, the half cell two units in series
and the quarter cell four. Each folding node draws exactly 16 units at every code, and
the OTA's DAC leg stands for them with the same unit.

## Use

- `make main` runs the whole circuit at the typical corner (the `function` bench).
- `make test` builds the logic and the sampler core layout from source, runs the Tcl
  tests, then `signoff run` on `signoff/sampler_core.toml` (DRC, LVS, extraction and the
  switch on-resistance row), on `signoff/pilot_track.toml` and on
  `signoff/mux_sample_hold.toml`, with the own checks that need no signoff run beside
  them, and then the stress checks, which read the `function` and `mux_function` runs.
  CI (`.ci/run`) runs exactly this and prints `signoff/pending`.
- `make sim BENCH=noise CORNER=ff_hot` runs one bench at one corner while designing.
- `make layout` writes `build/layout/sampler_core.gds`, and `make layout-picture`
  redraws `doc/sampler_core_layout.png` from it.
- `make crossings` runs `function`, `stability` and `startup` at the crossings of the
  specification's ranges and at ff_cold, outside CI (`doc/corners.rst`).
- `make mux-offset-samples` runs `mux_function` at tt with 20 fixed-seed mismatch
  samples (`configs/mux_offset.toml`), outside CI (`doc/corners.rst`).
- `make flow` runs the stock OpenROAD flow on `pilot_logic` (the `trim_flow` bench).
- `make sweeps` runs the sweeps outside CI: `sweep-x`, `sweep-frequency-model`,
  `sweep-frequency-transistors` and `sweep-supply` (`doc/sweeps.rst`, `doc/model.rst`).
  `make spectrum-data` and `make plots` redraw the datasheet's plots from `doc/data/`.

The project needs these tools, all on this machine: `signoff` (the sign-off command),
ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys with `read_slang`,
Magic and Netgen with the sky130A PDK under `$PDK_ROOT`, OpenROAD-flow-scripts in
`$FLOW_HOME` with OpenROAD and KLayout, KLayout's Python module for the layout picture,
Tcl 8.6 with tcllib, and gnuplot (Debian's `gnuplot-nox`) for the datasheet plots,
which CI does not redraw. `signoff` is the project's sign-off: only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file |
| `benches/` | ngspice decks, the command benches (`offset`, droop, `model`, `model_agree`, `trim_logic`, `trim_flow`, `mux_power`), the spectrum, noise and stress code |
| `logic/` | `trim_sar.sv`, `channel_sequencer.sv`, the top `pilot_logic.sv` and their d_cosim wrappers |
| `model/` | `sample_hold.sv`, the real-number model |
| `flow/` | the OpenROAD-flow-scripts configuration and SDC of `pilot_logic` |
| `sweeps/` | the transistor sweeps outside CI and the transmission-gate baseline |
| `layout/` | `sampler_core.tcl`, the Magic script of the sampler core |
| `signoff/` | `pilot_track.toml`, `sampler_core.toml`, `mux_sample_hold.toml`, the locked limits, `pending` |
| `configs/` | the signoff configurations of runs outside CI: the benches of the own checks, the crossings with passives against transistors, the multiplexer's mismatch samples and the sweeps |
| `tests/` | Tcl tests of the spectrum, noise and stress code, own checks, test cases, planted faults |
| `doc/` | datasheet, model, sweeps, design review, failures, CPU times, corner runs, plots and their scripts |
