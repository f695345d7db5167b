# pilot-track

pilot-track is a fully differential bootstrapped sample-and-hold for the 12-bit, 1 MS/s
multiplexed ADC of a wearable biopotential monitor, on SKY130 with 1.8 V devices, a 1.62
to 1.98 V supply and a -20 to 85 C range. Each input charges a 3 pF MIM sampling
capacitor through a constant-Vgs bootstrapped switch. In hold the capacitors are flipped
around a folded-cascode OTA, so the held output equals the sampled input with no
capacitor ratio in the gain. A switched-capacitor CMFB sets the output common mode, and a
5-bit current DAC in the OTA's folding nodes trims the offset, set once at power-up by a
small successive-approximation search in SystemVerilog.

```
 inp ─[500 Ω]─ bootstrap_switch ─ botp ─┤Cs+ 3 pF├─ sump ──► OTA inn     OTA outp ─┬─ 1 pF ─┬─ 2 pF host
 inn ─[500 Ω]─ bootstrap_switch ─ botn ─┤Cs− 3 pF├─ sumn ──► OTA inp     OTA outn ─┴─ 1 pF ─┴─ 2 pF host
   S2 (trke): sump, sumn → vcmi     S3 (hld): botp → outp, botn → outn     S4 (trk): outp ↔ outn
   cmfb (SC, refreshed in trk) → OTA output sinks     trim_dac → foldp, foldn     trim_sar ← cmp
```

The sampler core (both bootstrapped switches and the four sampling capacitors) is drawn
by a Magic script, passes DRC and LVS, and its extracted netlist stands in every bench
of the whole circuit. The other four leaves are schematic with estimated wire loads.
The model, the logic's own benches and flow, and the datasheet are still to come. What
is not met or not built is listed in `signoff/pending`, which CI prints.

## Results

All figures are schematic (transistors with estimated wire and junction loads), from
`signoff sim signoff/pilot_track.toml BENCH --corner CORNER` on the committed circuits.
The full corner table of the last CI run is written by `signoff run` to
`build/signoff/pilot_track/spec/table.md`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| `function` held error, full-scale staircase | at most 5 mV | 0.164 | 0.151 | 0.220 | 0.199 | met, schematic |
| `sfdr`, bin 31 of 64, 1.4 Vpp | at least 68 dB | 85.2 | 70.5 | 72.2 | 99.6 | met on the schematic; the extracted core is to come |
| `noise`, input-referred, at 85 C | at most 130 uV | 116.4 | 109.8 | 109.8 | 124.4 | met, schematic estimate from `.noise` |
| `settle`, 450 ns after a 1.4 V step | at most 0.15 mV | 0.0013 | 0.0007 | 0.0017 | 0.0005 | met on the schematic; the extracted core is to come |
| `offset` after trim, 20 samples | at most 0.6 mV | 0.383 | | | | met, schematic |
| `offset_range` before trim, 20 samples | at most 10 mV | 3.05 | | | | met, schematic |
| `pm_hold` | at least 60 deg | 74.5 | 76.8 | 75.7 | 71.5 | met, schematic |
| `pm_cm`, worse of hold and track | at least 50 deg | 84.7 | 75.8 | 81.3 | 85.7 | met, schematic |
| `power` at 1 MS/s | at most 0.55 mW | 0.186 | | | | met, schematic |
| `startup`, CM error 10 us after a cold ramp | at most 20 mV | 0.27 | 0.34 | 0.39 | 0.05 | met, schematic |
| `noise_stretch` | at most 110 uV | 116.4 | 109.8 | 109.8 | 124.4 | missed (stretch) |
| `sfdr_stretch` at tt | at least 74 dB | 85.2 | | | | met on the schematic (stretch) |
| `model_sndr`, `model_agree` | | | | | | model not built |
| logic bench, reset test and flow rows | | | | | | not built |

These come from the `signoff run` of `make test` on the committed tree. The offset rows
run their mismatch samples at tt only. The noise bench takes the sampled part as the
larger of its `.noise` result and 2kT/(beta Cs). At tt it gives a hold-phase part of
100.4 uV (70% from the OTA, 24% from the switches, 0.6% flicker) and a sampled part of
58.7 uV, with x = 2 Ron gm1 = 0.13 and beta = 0.956. The stability bench reads a
differential loop gain of 74.9 dB and a GBW of 16.0 MHz at tt. The own stress check at
ff_hot reads 2.016 V on a bootstrap logic inverter against 1.98 V (1.967 V on the
boosted path), which is listed as unmet.

Outside CI, the `power` and `offset` benches were also run at the other corners, the
offset bench without mismatch. Power is 0.160 mW at ss_cold and ss_hot and 0.218 mW at
ff_hot. The trim span from code 0 to code 31 is 14.9 mV at ss_cold and 25.1 mV at
ff_hot, against 19.2 to 19.7 mV over the 20 samples at tt, because the DAC's unit current does not yet
track gm1.

## Blocks

| Cell | File | Ports |
|---|---|---|
| `sampler_core` | `circuits/sampler_core.spice`, `circuits/bootstrap_switch.spice` | `inp inn botp botn sump sumn trk vdd vss` |
| `flip_switches` | `circuits/flip_switches.spice` | `botp botn sump sumn outp outn vcmi trk trke hld vdd vss` |
| `ota` | `circuits/ota.spice` | `inp inn outp outn cmfb foldp foldn vbn ibias vdd vss` |
| `cmfb` | `circuits/cmfb.spice` | `outp outn cmfb vcmi vbn trk hld vdd vss` |
| `trim_dac` | `circuits/trim_dac.spice` | `foldp foldn trim4 trim3 trim2 trim1 trim0 half quarter vbn vdd vss` |
| `sample_hold` | `circuits/sample_hold.spice` | `inp inn outp outn trk trke hld trim4 trim3 trim2 trim1 trim0 half quarter ibias vdd vss` |
| `trim_sar` | `logic/trim_sar.sv` | `clk rst_n cmp trim[4:0] half quarter cal_busy done` |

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

The DAC unit is a 1.2/18 lvt device mirrored from `ibias`. The upper four bits are 15
thermometer segments of two units, the LSB one unit, the half cell two units in series
and the quarter cell four. Each folding node draws exactly 16 units at every code, and
the OTA's DAC leg stands for them with the same unit.

## Use

- `make main` runs the whole circuit at the typical corner (the `function` bench).
- `make test` builds the logic and the sampler core layout from source, runs the Tcl
  tests, then `signoff run` on `signoff/sampler_core.toml` (DRC, LVS, extraction and the
  switch on-resistance row) and on `signoff/pilot_track.toml`, then the own checks.
  CI (`.ci/run`) runs exactly this and prints `signoff/pending`.
- `make sim BENCH=noise CORNER=ff_hot` runs one bench at one corner while designing.
- `make layout` writes `build/layout/sampler_core.gds`, and `make layout-picture`
  redraws `doc/sampler_core_layout.png` from it.
- `make crossings` runs `function`, `stability` and `startup` at the crossings of the
  specification's ranges, outside CI (`doc/corners.rst`).

The project needs these tools, all on this machine: `signoff` (the sign-off command),
ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys with `read_slang`,
Magic and Netgen with the sky130A PDK under `$PDK_ROOT`, KLayout's Python module for the
picture, and Tcl 8.6 with tcllib. `signoff` is the project's sign-off: only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file |
| `benches/` | ngspice decks, the `offset` and droop command benches, the spectrum, noise and stress code |
| `logic/` | `trim_sar.sv` and its d_cosim wrapper |
| `layout/` | `sampler_core.tcl`, the Magic script of the sampler core |
| `signoff/` | `pilot_track.toml`, `sampler_core.toml`, the locked limits, `pending` |
| `crossings/` | the configuration of the passives-against-transistors corners |
| `tests/` | Tcl tests of the spectrum, noise and stress code, own checks, planted faults |
| `doc/` | design review, failures, CPU times, corner runs, layout picture |
