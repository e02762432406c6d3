# wolframcup

wolframcup is one channel of a dual-range gated charge integrator on IHP SG13G2 that reads a tungsten Faraday cup at picoampere level. The detector current flows into a summing node held at a 1.5 V reference by a folded-cascode OTA with a PMOS input pair. One 1 pF cap_cmim unit integrates in the low range (1 pC for a 1 V swing) and eight units in the high range (8 pC). A T-configuration reset switch clears the feedback capacitance, and a second T cell switches the seven extra units. A PMOS source follower drives the ADC sampling load, a beta-multiplier bias feeds the OTA and the follower, and a 1.2 V SystemVerilog sequencer drives every switch through level shifters. The analog path uses 3.3 V sg13_hv devices and runs from 3.0 to 3.6 V over -40 to 85 C.

This is release 0.7. The whole channel is hand-written transistor-level SPICE, every analog block is drawn by a klayout.db script of its own (`layout/core.py`, `layout/ota_core.py`, `layout/gain_boost.py`, `layout/follower.py`, `layout/bias.py`, `layout/lshift.py`) that shares `layout/kit.py`, and `layout/channel.py` places them with the kit's 1.2 V buffer and inverter cells as one macro, routes it and writes its LEF abstract. Each drawn block passes the kit's DRC, Magic extraction and netgen LVS in a configuration of its own with one row on the block alone, the macro passes them with signoff's abstract check in `signoff/channel.toml` with rows on its coupling, and every bench of the channel simulates the extracted macro. An xschem symbol of the macro and a testbench schematic of one window, netlisted by `make`, run in `signoff/channel.toml` on the extracted macro. A Python error model (`model/`) takes its parameters from block runs at each corner and is held against the transistors. The sequencer has a self-checking testbench around a reference model, a reset test in Icarus, and a pass through the kit's stock OpenROAD flow, and is placed beside the macro by the chip's own flow. The reference manual for a designer who places the channel is [doc/datasheet.rst](doc/datasheet.rst).

```
 channel macro, 350 x 342 um (layout/channel.py)
 ┌──────────────────────────────────────────────────────────────────────┐
 │               vref 1.5 V ───────────────┬──────────────────┐         │
 │                                         │ s3               │ s2      │
 │ iin ── sum ──TG1──m1──TG2── out         │   sum ──TGa──m2──TGb── p1  │
 │ (TopMetal1, │     (reset T cell)        │       (range T cell)   │   │
 │  shielded)  ├── C0 1 pF ──────────────────────── out ───── 7 x 1 pF  │
 │             └── (-) OTA (+) ── vref      two gain boosters on fm, fo │
 │                      │                                               │
 │                     out ── PMOS follower ── vout                     │
 │ bias: beta multiplier + start-up ──> OTA, follower                   │
 │ rst, s3, hi, s2, pd ──> kit buffer and inverter ──> level shifter x5 │
 │ vss ring outside a vdd ring, vddl strap for the kit's cells          │
 └──────────────────────────────────────────────────────────────────────┘
   detector 10 pF || 100 G on iin, ADC sampling load on vout
   clk, en, gate, range_hi ──> sequencer (1.2 V, beside the macro) ──> rst, s3, hi, s2, pd
```

## Results

Every figure below comes from the CI run of commit 2c8727f, and the CI run of 9022802 gave the same characteristics and model records (`.ci/run` in a clean clone with an empty HOME, which runs `signoff run` on `signoff/bias.toml`, `signoff/channel.toml`, `signoff/core.toml`, `signoff/follower.toml`, `signoff/lshift.toml`, `signoff/ota.toml` and `signoff/wolframcup.toml`), at the corners tt (27 C, 3.3 V), slow (ss, -40 C, 3.0 V) and fast (ff, 85 C, 3.6 V), with the row's own temperature where it names one. The six configurations of the drawn blocks and the macro ended in SIGNOFF PASS and `signoff/wolframcup.toml` in SIGNOFF OPEN, with all 35 row items met and one planted fault entry open as a listed miss (Planted faults below). Every channel bench simulates the drawn macro's flat extraction, with every analog block, the kit's 1.2 V cells in front of the level shifters and the routes between them, the fingers of each transistor merged (Channel macro below), and signoff's own tables label those figures "configured", its word for a netlist given by an `extracted` key. The Layout column names what a bench simulates drawn: the macro, or the blocks of a block bench, which are extracted alone. Rows with mismatch give mean - 3 sigma and mean + 3 sigma of 30 fixed-seed samples at tt.

| Row | Bench | Layout | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|---|
| read_low_typ, read_low: 10 pA for 1 ms, low range | proof | macro | 9.5 to 10.5 fC at tt, 6.5 to 13.5 fC | 9.95 fC | 9.05 fC | 11.04 fC | met |
| read_high_typ, read_high: 10 pA for 1 ms, high range | proof | macro | 9.5 to 10.5 fC at tt, 6.5 to 13.5 fC | 9.92 fC | 9.01 fC | 10.98 fC | met |
| leakage, low range, 85 C | leakage | macro | within 2 pA | -0.0077 pA | -0.010 pA | -0.012 pA | met |
| leakage, core alone, 85 C (`signoff/core.toml`) | core_leakage | core | within 2 pA | -0.0177 pA | -0.0259 pA | -0.0066 pA | met |
| pedestal (stretch: within 2 fC), 30 samples | pedestal | macro | within 10 fC | -0.95 to -0.46 fC | | | met, stretch met |
| range_ratio, 30 samples | ratio | macro | 7.92 to 8.08 | 8.0058 to 8.0188 | | | met |
| inl, 10 nA for 100 us | inl | macro | at most 0.15 % | 0.0018 % | 0.00069 % | 0.0044 % | met |
| wake, `en` to `vout` within 1 mV, either range | wake | macro | at most 2 us | 0.994 us | 1.171 us | 0.856 us | met |
| noise at `vout` | noise | macro | at most 0.5 mV | 0.334 mV | 0.272 mV | 0.393 mV | met |
| active_current | supply | macro | at most 400 uA at tt | 285 uA | | | met |
| powerdown_current, 85 C (stretch) | supply | macro | at most 0.5 uA | 0.0070 uA | 0.00085 uA | 0.047 uA | met |
| phase_margin, worst integrator loop | loop | core, OTA, bias, follower | at least 60 deg | 75.7 deg | 75.3 deg | 74.9 deg | met |
| bias_startup, also `signoff/bias.toml` | startup | bias | 0.98 to 1.02 | 1.00 | 1.00 | 1.00 | met |
| model_agreement: model less transistors, 10 pA for 1 ms, low range | model | macro | within 0.5 mV | 0.0059 mV | 0.0054 mV | 0.0056 mV | met |
| sequencer_bench: failed checks | seq_bench (Icarus) | none | 0 | 0 | | | met |
| sequencer_reset: unknown outputs after `rst_n` | seq_reset (Icarus) | none | 0 | 0 | | | met |
| sequencer_route: violations after detailed routing | seq_flow | none | 0 | 0 | | | met |
| sequencer_setup: worst of slow and fast, 5% derate | seq_flow | none | at least 0 ns | 8.20 ns | | | met |
| sequencer_hold: worst of slow and fast, 5% derate | seq_flow | none | at least 0 ns | 0.198 ns | | | met |
| model_leakage (project): the model's leakage, low range, 85 C | model | macro | within 2 pA | -0.016 pA | -0.025 pA | -0.0056 pA | met |
| model_leakage_high (project): the same, high range | model | macro | within 2 pA | -0.054 pA | -0.057 pA | -0.042 pA | met |
| model_leakage_budget (project): the model's leakage, low range, 85 C | model | macro | within 0.5 pA | -0.016 pA | -0.025 pA | -0.0056 pA | met |
| leakage_high (project): high range, 85 C | leakage | macro | within 2 pA | -0.030 pA | -0.092 pA | -0.031 pA | met |
| boost_phase_margin (project): worst gain-boost loop | loop | core, OTA, bias, follower | at least 60 deg | 80.1 deg | 79.7 deg | 80.3 deg | met |
| wake_open (project): `en` to the reset's opening, `gate` raised with `en` | wake | macro | at most 2 us | 1.5015 us | 1.5015 us | 1.5015 us | met |
| wake_level (project): `vout` less its settled level as the reset opens | wake | macro | within 1 mV | -0.0005 mV | -0.033 mV | 0.0027 mV | met |
| train_read_error (project): six windows at the shortest spacing, worst read against its charge | train | macro | within 0.1 % | 0.0029 % | 0.0025 % | 0.0030 % | met |
| sum_coupling (project, `signoff/core.toml`): `sum` to `out` and p1 | coupling | core | at most 3 fF | 2.48 fF | | | met |
| sum_coupling (project, `signoff/channel.toml`): `iin` to `out`, p1 and `vout` | coupling | macro | at most 3 fF | 2.62 fF | | | met |
| control_coupling (project, `signoff/channel.toml`): `iin` to `rst_h`, `rst_hb` and `s3_h` | coupling | macro | at most 0.14 fF | 0.055 fF | | | met |
| fm_route to yn_route (project, `signoff/channel.toml`): what the routes add to each of `fm`, `fo`, `vgm`, `vgo` and `yn` | routes | macro | at most 25 fF each | 12.1 to 23.2 fF | | | met |
| noise_operating_point (project) | noise | macro | 1 | 1 | 1 | 1 | met |
| ratio_resolution (project): 1% more low-range charge | ratio | macro | 0.9 to 1.1 % at tt | 1.0000 % | | | met |
| ota_gain_floor (project), `out` 0.35 to 1.55 V, also `signoff/ota.toml` | ota_gain | OTA, bias | at least 80 dB | 97.9 dB | 104.1 dB | 86.7 dB | met |
| adc_settling (project): follower and 2 pF, 1 V step, to 0.1 mV, also `signoff/follower.toml` | follower | follower, bias | at most 100 ns | 49.0 ns | 63.9 ns | 34.6 ns | met |
| lshift_skew (project): `y` against `yb` of the reset's shifter, behind the kit's cells, also `signoff/lshift.toml` | lshift | level shifter | at most 100 ps | 11.9 ps | 12.7 ps | 14.3 ps | met |
| supply_step_read (project): read move for a 50 mV step of `vdd` in a window, as input charge | supply_step | macro | within 0.5 fC at tt and fast | -0.089 fC | | -0.088 fC | met |
| short_read_typ (project): 10 nA for 10 us, beam 8 clocks after gate | short | macro | 95 to 105 fC at tt | 99.60 fC | | | met |
| regate_residual (project): 8 pC then a 16-clock reset | regate | macro | within 1 mV | 0.0000084 mV | -0.0000088 mV | 0.000011 mV | met |

The reads are taken with the nominal capacitance (1 pF and 8 pF), so the slow and fast figures carry the cap_cmim corners of about +11% and -9%. The leakage and pedestal benches measure the capacitance in the same run. The two leakage rows of the channel and the core differ in what they hold: the channel's is the input-equivalent current with the OTA holding `sum`, and the core's is the current into `sum` held at 1.5 V by a bench source with `out` at the end of the 1 V swing. The model's leakage is the core's current into `sum` with `out` at the reset level, less the OTA offset over the detector's 100 GOhm. The block benches `ota_gain` and `follower` take their bias current from the extracted bias cell, as the channel does. The skew of the level shifter is judged in its own bench, one shifter behind the kit's buffer and inverter into the gates of TG1 and TG2, since no channel bench measures it. Every row of the specification is met at every corner.

### Output range, full scale and noise

The `inl` bench integrates 1 pC (10 nA for 100 us) in the low range and prints `vout` at the reset level and at its lowest, and the gain from `out` to `vout` over that ramp. An ADC on `vout` must take this range, with mismatch and the pedestal on top. The full scale of a range is the charge that moves `out` by the specification's 1 V, from the capacitance that the model's block runs measure. The `noise` bench gives the `.noise` estimate at `vout` in each range and the input charge noise, the output noise over the charge gain that the same bench measures at 10 kHz. The `supply_step` bench steps `vdd` by 50 mV with a 1 us edge 4 us into a 12 us low-range window with no input, and gives the read less that of a window with a steady supply.

| CI run of 2c8727f | tt | slow | fast |
|---|---|---|---|
| `vout` at the reset level | 2.282 V | 2.368 V | 2.206 V |
| `vout` after 1 pC, low range | 1.290 V | 1.466 V | 1.105 V |
| swing for 1 pC | 0.992 V | 0.903 V | 1.101 V |
| gain from `out` to `vout` | 0.9989 | 0.9990 | 0.9987 |
| full-scale charge, low range and high range | 1.007 and 8.067 pC | 1.106 and 8.865 pC | 0.907 and 7.269 pC |
| output noise, low range and high range | 0.334 and 0.111 mV | 0.272 and 0.097 mV | 0.393 and 0.121 mV |
| input charge noise, low range | 0.337 fC, 2104 e | 0.301 fC, 1877 e | 0.357 fC, 2227 e |
| input charge noise, high range | 0.895 fC, 5587 e | 0.862 fC, 5379 e | 0.883 fC, 5512 e |
| read move for `vdd` 50 mV up and down, as input charge | -0.089 and 0.086 fC | | -0.088 and 0.077 fC |

The detector sweep of [doc/detector.rst](doc/detector.rst) (`make -j3 detector`, once outside CI, on the extracted macro and, for the loop deck, the extracted leaves, on the tree of commit f8e98cc with the detector sweep's working changes, 1606 s of wall time and 80.5 CPU-minutes) gives the residue that the 16-clock reset leaves after a full-scale high-range window, the noise and the phase margins for a detector of 1 to 1000 pF at every corner. The integrator's phase margin falls under 60 deg below 6 pF (63.9 deg at 6 pF at fast, `signoff sim signoff/wolframcup.toml loop --corner tt,slow,fast --at cdet=6p,7p` on commit 5673128), the low-range noise passes 0.5 mV between 10 and 20 pF at tt and fast, and the regate deck's residue stays within 1 mV at every corner up to 450 pF (-1.02 mV at slow with 460 pF, where the low-range noise is already 2.3 to 3.5 mV rms). That limit is the residue in `vout` 0.4 to 0.7 us after the reset reopens, with the switches driven by bench sources and the ADC switch held closed, and not a read: with 450 pF a double-sampled read through the ADC load fails, as the datasheet's section on detector capacitance describes. Every read was taken with 10 pF. The datasheet's operating conditions give 6 to 10 pF, the 6 pF from the phase margin ([doc/failures.rst](doc/failures.rst), phase margin with a small detector).

### Window train

The `train` bench runs the sequencer in ngspice through six windows at the shortest spacing: `gate` is raised again during each HOLD, so every reset lasts its minimum of 16 clocks, and `range_hi` moves in the middle of each window, so every reset changes the range. Each window integrates a 1.3 us beam of 0.35 uA (low range) or 2.8 uA (high range), about 0.45 V at `vout`. The bench compares each read of `vout` with the beam's charge over the capacitance that the same window's ramp shows, and prints the same comparison through the bench ADC (`adc_read_error_pct`, 0.32 to 0.38 %), whose sampling switch adds a gain of its own (Error model below). In release 0.3 a train of this kind stopped the solver at tt and fast. The cause was the 100 ps edges of the XSPICE bridges between the co-simulated sequencer and the channel, which now take 1 ns ([doc/failures.rst](doc/failures.rst), window train stopped by the sequencer's output edges).

## Error model

`model/` is a Python package (numpy, scipy) whose functions follow the equations of a read. A double-sampled read of a charge Q over a window T is G_fol (Q + I_leak T) / C_f / (1 + (C_in + C_f) / (A C_f)), with the feedback capacitance C_f, the leakage I_leak, the OTA gain A and the follower gain G_fol measured at the corner, and C_in the detector's 10 pF with the core's own capacitance at `sum`. The same read as the bench's ADC holds it carries one more factor, G_adc, because the charge that the ADC's sampling switch leaves on its 2 pF as it opens grows with the level. The reset pedestal is the step of a single-ended output and is never added to a read, where it cancels. The output noise is the `.noise` spectrum at `vout`, integrated from 1 kHz to 10 MHz.

The `model` bench of `signoff/wolframcup.toml` is one command (`python3 -m model.bench`) that lists the drawn macro and the channel's leaves in `cell` and simulates them through signoff's header and netlist at each corner: the extracted core alone (capacitance of each range, capacitance at `sum`, leakage of each range), the OTA on its own bias (gain and offset at the reset level), the follower on its own bias (gain and offset), the follower into the bench's ADC load sampled at two levels 10 mV apart (G_adc), the macro's pedestal in each range, and the macro's `.noise` spectrum. Beside them it runs one low-range window of 10 pA for 1 ms on the macro's transistors, with controls from bench sources, and reads it through the ADC load as the proof does. It prints the model's read through the ADC less the transistors' as `err_mv`, and the model's leakage, which the rows `model_leakage` and `model_leakage_budget` judge again at 85 C, because the agreement row cannot see a fault that moves the model and the transistors together. Each run writes its parameters to `parameters.json` in its run folder. A slow run took 94 s of CPU in the CI run, and the bench has 5 minutes.

| Parameter (CI run of 2c8727f, block runs) | tt 27 C | slow -40 C | fast 85 C |
|---|---|---|---|
| low-range capacitance | 1.0066 pF | 1.1064 pF | 0.9068 pF |
| high-range capacitance | 8.067 pF | 8.865 pF | 7.269 pF |
| OTA gain at the reset level | 110.5 dB | 111.2 dB | 110.5 dB |
| follower gain | 0.9989 | 0.9990 | 0.9989 |
| bench ADC gain G_adc | 1.0036 | 1.0031 | 1.0039 |
| pedestal at `vout`, low range (macro) | 0.708 mV (-0.71 fC) | 0.325 mV (-0.36 fC) | 0.955 mV (-0.87 fC) |
| model read of 10 pA for 1 ms, low range, through the ADC | 9.955 mV | 9.056 mV | 11.051 mV |
| transistor read of the same window (macro) | 9.949 mV | 9.050 mV | 11.046 mV |

In release 0.3 the model read 0.3% low at every corner. The window train showed why: reads through the bench ADC are 0.3 to 0.4% larger than the same reads of `vout`, from the ADC switch's charge, and the model had no such term. With G_adc the model reads 0.05 to 0.06% high. `make records RUN=... LABEL=...` turns the parameters of one run into [doc/model_records.rst](doc/model_records.rst): the read error from 1 pA to 10 nA in both ranges, the error against the window length from 10 us to 10 ms, the noise and the pedestal per range at each corner, each labelled as a model figure. These records are reads of `vout`, without the bench ADC. The committed page and plots come from the CI run of 2c8727f.

## Sequencer

`rtl/sequencer.sv` is synthesisable SystemVerilog. Its clock gate is a module of its own (`rtl/clock_gate.sv`, a latch and an AND for simulation), which the flow replaces with the kit's clock-gating cell sg13g2_lgcp_1.

- `seq_bench` (`benches/seq_bench.sv`, Icarus) runs the sequencer beside a reference model that predicts every output and the gated clock on every clock from the inputs, through the directed cases of both reviews and 6000 seeded random input changes, and asserts the two break-before-make pairs and that the range and `pd` move only with the reset closed. In the CI run of 2c8727f it made 1,447,768 checks with no failure, and the random part reached each of its 11 coverage marks at least 53 times.
- `seq_reset` (`benches/seq_reset.sv`, Icarus) asserts `rst_n` in 300 seeded trials with the inputs at random levels, from power-up in the first, and counts unknown outputs from then on. It sampled 623,056 outputs with no unknown.
- `seq_flow` (`python3 -m flow.seq_flow`, or `make seq_flow`) runs the stock OpenROAD flow of `$FLOW_HOME` on platform ihp-sg13g2 with `flow/config.mk` and `flow/sequencer.sdc`: 10 MHz, CORNERS = slow fast with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 5% derate, a fixed seed, and outputs in `build/seq_flow`. A timing session on the routed design reports each corner with the flow's SPEF. In the CI run of 2c8727f the route had no violation, the worst setup slack was 8.20 ns (slow) and the worst hold slack 0.198 ns (fast), and the routed netlist held one sg13g2_lgcp_1 (228 instances after global routing). The flow extracts one SPEF, so both corners use the same wiring parasitics.

The proof and wake decks still simulate the RTL through d_cosim, not the routed netlist.

## Merged and Magic's netlists

Magic extracts a multi-finger transistor as one device a finger, which took the OTA leaf `ota_core` to 80 devices and the follower to 28. `python3 -m layout.fingers` merges the fingers of each transistor in Magic's netlist into one device with `ng`, the junction areas and perimeters summed and every extracted capacitor kept, and `make` writes `build/merged/CELL.spice` for `ota_core`, `gain_boost`, `follower` and the macro `channel` (29, 7, 12 and 210 devices). `signoff/wolframcup.toml` gives those files to signoff through the `extracted` key, which checks them against the schematic and against Magic's capacitance. The configurations of the blocks alone (`signoff/ota.toml`, `signoff/follower.toml`) judge Magic's own netlists. Parallel units with the same nets, such as the eight source units of the follower, merge into one device too, so a mismatch sample draws once for them where Magic's netlist draws once a finger.

The macro's netlist merges the same way, and the core, the bias and the level shifters inside it, which Magic extracts as one device a finger already, are left as they are. The comparison below was run once in release 0.4, before the bias and the level shifters were drawn, at tt with nominal devices (`signoff sim CONFIG BENCH --corner tt`, with `signoff/wolframcup.toml` for the merged column and a copy without the `extracted` keys for Magic's), while other runs shared the 8 cores. The leakage runs are at 85 C.

| Figure | Bench | merged | Magic's |
|---|---|---|---|
| low-range read, 10 pA for 1 ms | proof | 9.956 fC | 9.919 fC |
| high-range read, 10 pA for 1 ms | proof | 9.919 fC | 9.882 fC |
| CPU time of the proof run | proof | 780 s | 1104 s |
| pedestal, nominal sample | pedestal | -1.1952 fC | -1.1951 fC |
| low-range capacitance | pedestal | 1.0077 pF | 1.0078 pF |
| leakage, low range | leakage | -0.0108 pA | -0.0482 pA |
| leakage, high range | leakage | -0.0274 pA | -0.0692 pA |
| model less transistors, 10 pA for 1 ms | model | 0.0073 mV | 0.0435 mV |

The pedestal and the capacitance agree, and the proof runs 30% faster on the merged netlists. The reads and the leakage differ by the same current, about 0.037 pA more out of `sum` with Magic's netlist: 0.037 fC in each 1 ms window of the proof, a linear drift of `vout` over the window of the model's transistor run, and 0.037 to 0.042 pA in the leakage bench. Magic's netlist with only the `inn` side of the input pair merged read as the merged netlist does, and neither form drew a gate current above 1e-16 A at an operating point, nor moved with tighter tolerances or a lower `gmin`.

The difference is an artefact of the solver and not a current of the circuit. `make -j2 netlists` runs the low-range half of the leakage bench (`netlists/leakage_nodes.sp`, reltol 1e-6 and abstol 1e-15 as in the bench) at tt with nominal devices on the extracted macro through `netlists/wolframcup.toml`, on the merged netlists and on Magic's own (`-D form=extracted`), and both again with the series resistor of C0's kit model raised from 55 mOhm to 55 Ohm (`--at c0_series=55`, an `alter` of C0's instance). `python3 -m netlists.slopes` fits a line over the zero-input window to every net of `ota_core` and both boosters, and prints each slope beside the net's extracted capacitance to `iin`. The figures below are from the run of commit d11bde0, at 27 C.

| Figure | merged | Magic's | merged, C0 at 55 Ohm | Magic's, C0 at 55 Ohm |
|---|---|---|---|---|
| leakage, low range | 0.00006 pA | -0.0374 pA | -0.0013 pA | -0.0015 pA |
| slope of `out` | -0.055 mV/s | 37.12 mV/s | 1.28 mV/s | 1.50 mV/s |
| slope of `xota_vgo` | 0.0004 mV/s | -0.290 mV/s | -0.0100 mV/s | -0.0117 mV/s |
| slope of `xota_xcore_c` | 0.000003 mV/s | 0.029 mV/s | 0.0010 mV/s | 0.0012 mV/s |
| slope of `xota_xcore_tail` (the pair's well and common source, 71 fF to `iin`) | below 0.001 mV/s | below 0.001 mV/s | below 0.001 mV/s | below 0.001 mV/s |
| CPU time of the run | 10.9 s | 16.3 s | 10.9 s | 15.4 s |

No net of the OTA is still settling in the window. The tail, which faces `iin` with 71 fF, moves by less than 1 uV/s in every run, and the nets that do move follow `out` at a fixed fraction of its slope in all four runs (`xota_vgo` at -0.0078), so they follow the drift and do not cause it. The largest current that a difference of slopes drives into `iin` through the wiring is 0.09 fA, from `out`. The kit's cap_cmim model puts a 55 mOhm resistor in series with the capacitor, so C0 places 18 S between `iin` and its inner plate. One rounding step of a node at 1.5 V (2.2e-16 V) across 18 S is 4 fA, and while the circuit barely moves the same rounding recurs at every time step and is integrated on C0 like an input current. Its size follows the order of the solver's matrix, which differs between the two netlists. With the resistor at 55 Ohm (55 ps with 1 pF, far above any bandwidth of the channel) the two forms agree within 0.22 fA. In runs of copies of the same deck outside the project, Magic's netlist read -0.023 pA with ngspice's KLU solver in place of the default one, and a 0 V source in series with every element on `iin`, which changes only the matrix, took it to -2.6 fA and the merged one to -2.4 fA. The same runs at 85 C (`--at temp=85`) read -0.0077 and -0.0452 pA with the kit's resistor and -0.0122 pA in both forms at 55 Ohm. The benches keep the kit's model as it is, so every leakage figure of the project carries this error of up to about 0.04 pA, 2% of the 2 pA row, and the merged netlist reads near the 55 Ohm figure by chance (1.3 fA high at 27 C, 4.5 fA high at 85 C). The high range, whose seven bank units carry the same series resistor at p1, was not run this way.

## Channel macro

![drawn layout of the channel macro](doc/channel_layout.png)

`layout/channel.py` reads the drawn leaves from `build/layout/` and the kit's `sg13g2_buf_1` and `sg13g2_inv_1` from the kit's GDS, places them and draws every route between them on a track named by its net, then writes `build/layout/channel.gds` and its abstract `build/layout/channel.lef`. The macro measures 350 by 342 um. The OTA stands above the core with the column of its inverting input on the line where `sum` leaves the core, so `iin` runs straight on TopMetal1 from its pin at the top edge to the OTA's input and the core's summing node, 235 um in all, between `vss` shields on TopMetal1, over a `vss` plate on Metal5 and under `vss` TopMetal2. No line of the reset or the range runs beside it or under it. Below the plate it crosses the OTA's own tracks, the routes to the boosters, `ib_ota`, `out` and the two bias-off lines, which switch only at a wake or a power-down. The two boosters sit above the OTA, mirrored about the input pair's axis on either side of `iin`, and `fm` and `fo` climb to them on Metal5 at the same distance from that axis. The level shifters stand in a column on the left with the kit's cells and the `vddl` strap, a street beside them carries the control lines to the core's switch tracks and the bias-off lines up to the OTA and along the top to the bias and the follower on the right. A `vss` ring outside a `vdd` ring runs round the edge. The script refuses two nets of its own that come within the kit's spacing of each other, before the kit's DRC sees them.

The abstract is written by `layout/lef.py` from the outline and the pins: each pin on its own metal at the edge, drawn on the pin purpose as well, and on every layer from Metal1 to TopMetal2 an obstruction of the whole outline less each pin grown by the layer's spacing, taken from the kit's technology LEF. `tests/test_lef.py` checks that obstruction, pins and halo cover the outline on every layer of the written abstract, and that an abstract with one layer's obstruction cut short or left out fails. signoff's lef check reads the same abstract. The datasheet has the pin table.

`signoff/channel.toml` judges the macro alone: the kit's DRC, Magic's extraction, netgen LVS against `circuits/channel.spice` with every block below it, the abstract, and rows of the project read from the flat extraction by `python3 -m wolframcup.coupling`, which takes each figure's nets as arguments. Magic names the summing node `iin` there and the nets inside a block by their path, such as `xcore_p1`.

| Row of `signoff/channel.toml` | Limit | Extracted macro |
|---|---|---|
| sum_coupling: `iin` to `out`, p1 and `vout` together, the cap_cmim devices left out | at most 3 fF | 2.619 fF |
| control_coupling: `iin` to `rst_h`, `rst_hb` and `s3_h` together | at most 0.14 fF | 0.055 fF |
| fm_route: what the macro adds to `fm` against the leaves alone | at most 25 fF | 12.1 fF |
| fo_route | at most 25 fF | 19.3 fF |
| vgm_route | at most 25 fF | 23.2 fF |
| vgo_route | at most 25 fF | 20.3 fF |
| yn_route | at most 25 fF | 15.7 fF |

The core alone reads 2.48 fF from `sum` to `out` and p1, so the macro's routes add 0.14 fF to the ratio's budget, and 0.055 fF from the control lines is 0.2 fC at 3.6 V against the pedestal budget's 0.5 fC. The route rows hold the capacitance that the macro adds to the five nets between the OTA's leaves (the macro's capacitance on the net less that of the ports in Magic's netlists of the leaves alone) against the loop deck's `ota_wires`, which stands for those routes where the loop deck breaks the booster loops between the leaves. The drawn routes need up to 23.2 fF, so the estimate was raised from 10 to 25 fF ([doc/failures.rst](doc/failures.rst), routes between the OTA's leaves). The planted fault `s3_beside_sum` carries `s3_h` on Metal3 one track above the core's `sum` track and reads 1.89 fF on the control row. On the macro the mean pedestal of the 30 samples at tt is -0.70 fC, against -0.99 fC in release 0.5 with ideal wires between the blocks, and the read at tt moved by less than 0.01 fC.

Every bench that runs the channel simulates the macro's flat extraction, finger-merged by `layout/fingers.py` into `build/merged/channel.spice` (Magic's 296 devices, 263 MOS, 26 cmim and 7 rppd, become 210), through the `extracted` key of its entry in `signoff/wolframcup.toml`. A bench that calls a block directly gets that block's own netlist. `signoff sim` names no cell as schematic for any bench but `lshift`, which drives one shifter from the kit's buffer and inverter.

| Bench | Netlist simulated |
|---|---|
| proof, leakage, pedestal, ratio, inl, wake, noise, supply, supply_step, train, short, regate | the macro, flat: every leaf, the kit's cells and the routes |
| model | the macro for its window, pedestal and noise runs, and the core, the OTA's leaves and the follower alone for its block runs |
| loop | the core, `ota_core`, both `gain_boost`, the bias and the follower alone, with `ota_wires` between the OTA's leaves |
| ota_gain | `ota_core` and both `gain_boost` on the bias cell |
| follower, startup | the follower on the bias cell, and the bias cell |
| lshift | one level shifter, behind the kit's cells as their schematics |
| testbench (`signoff/channel.toml`) | the macro, flat, as Magic extracts it |

## Symbol and testbench

`xschem/channel.sym` is the macro's symbol for xschem: one pin a port, and the channel subcircuit as its netlist through `spice_sym_def`, which includes `circuits/channel.spice` and lets xschem order the pins by that subcircuit's ports. `xschem/xschemrc` reads the kit's xschem settings (with `PDK` set to ihp-sg13g2, since the kit's file otherwise takes the machine's `PDK`) and adds the folder and the project's root to the symbol path, so a designer places the symbol beside the kit's own. The testbench `xschem/channel_tb.sch` draws one low-range window of 10 pA for 1 ms with the benches' fixture: supplies, `vref` through 100 Ohm, the 10 pF and 100 GOhm detector, the 10 MHz clock through 100 Ohm, the sequencer's inputs, 100 Ohm on each control line, and the ADC sampling load (`xschem/adc_load.sym`). A code block includes the sequencer's co-simulation (`benches/sequencer.inc`, whose clock now stands apart in `benches/clock.inc` for the decks that draw none) and the run commands. `make` netlists the testbench with `xschem -n -s -q -x` into `build/xschem/channel_tb.spice`, giving xschem a HOME of its own under `build/` and failing on a missing symbol or an xschem error.

`signoff/channel.toml` runs that deck as the bench `testbench` on Magic's extraction of the macro at tt, and the row `testbench_read` holds its double-sampled read to 9.5 to 10.5 fC. The planted fault `symbol_rst_s3_swapped` swaps the names of the symbol's `rst` and `s3` pins, so the reset's control line reaches `s3` and the other way round, and reads -0.047 fC in the CI run of commit 9022802, where the clean testbench read 9.894 fC.

## Schematic and extracted channel

This section and the two after it come from runs of release 0.5, before the macro was drawn, when the channel benches joined the extracted blocks with ideal wires and estimated loads, and were not run again on the macro. The main figures with every analog block as its schematic and as its extracted layout, from `make compare` on the circuits and layouts of commit 5673128 (`signoff sim signoff/wolframcup.toml BENCH --corner CORNER --samples 0`, with `--schematic` for the schematic column), nominal devices, one run each, while other runs shared the 8 cores. The extracted column simulates the core, the bias and the level shifters as Magic extracts them and the OTA and the follower finger-merged. The kit's 1.2 V cells are schematics in both. The leakage runs are at 85 C.

| Figure | Bench | tt, schematic | tt, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|
| low-range read, 10 pA for 1 ms | proof | 9.980 fC | 9.957 fC | 11.076 fC | 11.042 fC |
| high-range read, 10 pA for 1 ms | proof | 9.974 fC | 9.920 fC | 11.041 fC | 10.976 fC |
| pedestal, nominal sample | pedestal | -0.776 fC | -0.995 fC | -1.226 fC | -1.440 fC |
| leakage, low range | leakage | -0.0195 pA | -0.0108 pA | -0.0152 pA | -0.0155 pA |
| leakage, high range | leakage | -0.0391 pA | -0.0259 pA | -0.0262 pA | -0.0296 pA |
| low-range capacitance | leakage | 1.0056 pF | 1.0081 pF | 0.9054 pF | 0.9079 pF |
| range ratio | ratio | 7.9997 | 8.0138 | 7.9997 | 8.0153 |
| noise at `vout`, low range | noise | 0.344 mV | 0.334 mV | 0.405 mV | 0.392 mV |
| noise at `vout`, high range | noise | 0.110 mV | 0.110 mV | 0.120 mV | 0.121 mV |
| phase margin, worst integrator loop | loop | 76.1 deg | 75.8 deg | 75.0 deg | 75.0 deg |
| phase margin, worst gain-boost loop | loop | 79.7 deg | 79.8 deg | 79.9 deg | 80.0 deg |

The extraction adds 2.4 fF to the low-range capacitance, which matches the 2.32 fF from `sum` to `out` that the coupling bench reads, and about 34 fF to the high range, most of it the 30 fF that the extraction finds between p1 and `out` in the wiring of the bank. Together they move the ratio up by 0.18%. The pedestal moves by 0.2 fC from the schematic, about as it did in release 0.2 with only the core drawn (-1.008 to -1.194 fC at tt). The four make logs of the proof runs were written over by a second make process that had been started on the same targets, which signoff refused ("another run is using"), so the proof figures above are read from the post steps of the four completed runs (`build/compare/proof.*/spec/proof/*/post.log`). The fast proofs end with exit status 1 because `--corner fast` also judges the rows that the specification sets at tt alone, which the nominal capacitance misses there, as in every release.

## Mismatch at slow and fast

`make mismatch` ran four benches with the 30 fixed-seed mismatch samples at slow and fast once, outside CI, on the circuits and layouts of commit 5673128 (configuration `mismatch/wolframcup.toml`, every analog block extracted). Pedestal and ratio give mean - 3 sigma and mean + 3 sigma, the others the least and greatest sample. Every row was met.

| Figure | Bench | Limit | slow | fast |
|---|---|---|---|---|
| OTA gain floor, `out` 0.35 to 1.55 V | ota_gain | at least 80 dB | 101.8 to 105.6 dB | 84.8 to 88.8 dB |
| INL, 10 nA for 100 us | inl | at most 0.15 % | 0.00061 to 0.00081 % | 0.0042 to 0.0046 % |
| pedestal | pedestal | within 10 fC (stretch 2 fC) | -0.536 to -0.379 fC | -1.649 to -1.232 fC |
| range ratio | ratio | 7.92 to 8.08 | 8.0057 to 8.0194 | 8.0085 to 8.0221 |

The gain floor at fast now spans 84.8 to 88.8 dB, against 86.2 to 88.3 dB in release 0.2, because the OTA's bias current comes from the drawn bias cell, whose mismatch moves it from 12.5 to 14.8 uA across the samples.

## Crossings

`make crossings` ran the shortest bench of each block once, outside CI, at five crossings of the specification's ranges on the circuits and layouts of commit 5673128, with every analog block extracted and the block benches biased by the drawn bias cell: slow process at 85 C and 3.0 V, fast process at 85 C and 3.0 V and at -40 C and 3.6 V, and slow transistors against fast resistors and capacitors and the reverse. The slow process at -40 C and 3.0 V is the slow corner of every CI run. Every row was met at every crossing. The worst figures were 87.4 dB of OTA gain floor, 60.5 ns of ADC settling, 73.9 deg of integrator phase margin, 1.07 us of wake, 17.1 ps of level-shifter skew and -0.092 pA of high-range leakage. [doc/crossings.rst](doc/crossings.rst) has every figure. The first run of the inl bench at fast process, 3.0 V and 85 C gave no figure, because `build/layout/bias.gds` was being rebuilt when it started; it was run again and is the one on the page. The model bench and the sequencer's benches were not run at the crossings.

## Drawn blocks

![drawn layout of the core](doc/core_layout.png) ![drawn layout of ota_core](doc/ota_core_layout.png) ![drawn layout of gain_boost](doc/gain_boost_layout.png) ![drawn layout of the follower](doc/follower_layout.png) ![drawn layout of the bias](doc/bias_layout.png) ![drawn layout of the level shifter](doc/lshift_layout.png) ![drawn layout of the channel macro](doc/channel_layout.png)

The plots are drawn at one scale, 4 pixels a micrometre, by `make layout_plots` (`layout/plot.py`). Each drawn block is a klayout.db script in `layout/` that places the kit's PCells and draws its own wiring, with the layers, via stacks, tie rings and finger groups of `layout/kit.py`. Every transistor that a script places is measured as drawn, finger by finger, against the w/ng and l that it asked for, since the kit's PCells can draw a broken device without an error. `make` writes `build/layout/CELL.gds` for each.

The core measures 249 by 168 um. The eight units sit in a 3 x 3 array at a 34 um pitch, C0 in the centre and the spare position a dummy, inside a ring of 16 dummy units with both plates on `vss`. The seven high-range units share p1 on TopMetal1 and `out` on Metal5. A `vss` guard on TopMetal1 fences C0 from the p1 plates, and `sum` leaves on TopMetal1 between the guard and the spare dummy. The ten switch transistors stand in one row left of the array inside a substrate-tie ring, with TG1 and TGa nearest the `sum` track, and the PMOS of TG1, TGa and TGb each in its own n-well tied to `vref`.

`ota_core` has a PMOS row above a routing channel and an NMOS row below it. Each side of the input pair is two units of eight 31.25 um fingers in an A B B A row with a dummy finger at each end, in an n-well of its own tied to `tail` by a ring, so that no part of the pair is more than 20 um from a well tie (LU.a). The two folding sinks are four units each, interdigitated A B B A A B B A, the top mirror shares its source, and the cascode pairs sit side by side. `gain_boost` is one small cell whose port tracks run its whole width, so that the parent places it twice, mirrored, with each port reached from the same side. `follower` has the reference `xdio` in the middle of its eight source units with a dummy at each end, the reference's cascode, the output cascode and the power-down device in one well on `vdd`, the follower PMOS in its own well tied to `out`, both rppd resistors between dummy strips, and the 2 pF cmim of the cascode filter.

`bias` has its NMOS mirror as sixteen 2 um units in one row inside a substrate-tie ring, in the order D B O B A B F B B F B A B O B D, where A is `xn1`, B `xn2`, O and F the outputs to the OTA and the follower and D a dummy, so that every device's units share one centroid. The rppd resistor lies beside the row between two dummy strips, in the corner away from the start-up devices, which have a ring of their own above it. `xp3` and `xp4` are one B A A B diffusion of 8 um fingers with a dummy finger at each end, in the `vdd` well with the power-down switches, and the 100 um long pull-up `xleak` runs along the top in a well of its own. `lshift` is one cell of 27 by 18 um that the channel places five times. The latch pair shares its source in the middle of an NMOS row and a PMOS row, the pass gate and the inverter of the `y` path stand at the same distances from that axis as the two inverters of the `yb` path, and `y` and `yb` run the whole width on Metal4 tracks of equal length.

| Block | Size | Devices (Magic, merged) | Wiring (Magic) | Configuration and row | LU.b, farthest N+ | Margin beside wide metal |
|---|---|---|---|---|---|---|
| core | 249 x 168 um | 35 (10 MOS, 25 cmim), not merged | 233 fF | `signoff/core.toml`, leakage and sum_coupling | 3.5 um | 0.36 um |
| ota_core | 134 x 98 um | 80, 29 | 757 fF | `signoff/ota.toml`, ota_gain_floor | 16.7 um | 0.16 um |
| gain_boost | 27 x 42 um | 7, 7 | 66 fF | `signoff/ota.toml` | 4.1 um | 0.16 um |
| follower | 115 x 54 um | 28, 12 | 255 fF | `signoff/follower.toml`, adc_settling | no N+ outside a well | 0.36 um |
| bias | 113 x 33 um | 34 (20 NMOS, 11 PMOS, 3 rppd, with 4 MOS and 2 resistor dummies), not merged | 182 fF | `signoff/bias.toml`, bias_startup | 3.5 um | 0.16 um |
| lshift | 27 x 18 um | 15, not merged | 46 fF | `signoff/lshift.toml`, lshift_skew | 2.6 um | 0.16 um |
| channel (macro) | 350 x 342 um | 296 (263 MOS, 26 cmim, 7 rppd), 210 | 2421 fF | `signoff/channel.toml`, coupling and route rows | 16.7 um | 0.15 um |

Each configuration passes the kit's DRC, Magic extraction and netgen LVS in the CI run of 2c8727f and judges its row on the block alone at tt, slow and fast: the core's leakage into `sum` at 85 C (-0.0066 to -0.0259 pA) and its coupling from `sum` to `out` and p1 (2.48 fF against 3 fF), the OTA's gain floor (97.9, 104.1 and 86.7 dB against 80 dB), the follower's settling (49.0, 63.9 and 34.6 ns against 100 ns), the bias current after a supply ramp and after power-down over its operating point (1.00 at every corner, against 0.98 to 1.02) and the level shifter's skew (11.9, 12.7 and 14.3 ps against 100 ps). `make test` runs `python3 -m layout.kit_rules build/layout/CELL.gds CELL --check` on every drawn block, which measures two rules of the kit in the project's own script: LU.b (N+ outside a well within 20 um of a substrate tie) and the spacing beside wide metal. The follower holds only PMOS in wells, so LU.b has nothing to judge there.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Configuration | Patch | Must fail | Result in the CI run of 9022802 |
|---|---|---|---|---|
| C0 drawn with its plates swapped | `signoff/core.toml` | `tests/faults/c0_plates_swapped.patch` (layout script, GDS rebuilt) | lvs | caught |
| `s3_h` carried on Metal3 over the core, one track above the `sum` track, as a slip in routing could | `signoff/channel.toml` | `tests/faults/s3_beside_sum.patch` (the macro's layout script, GDS rebuilt) | row `control_coupling` | caught, 1.89 fF |
| the names of the symbol's `rst` and `s3` pins swapped | `signoff/channel.toml` | `tests/faults/symbol_rst_s3_swapped.patch` (the testbench netlisted again) | row `testbench_read` | caught, -0.047 fC |
| gain-boost compensation left out, in the schematic and the layout script of `gain_boost` | `signoff/wolframcup.toml` | `tests/faults/boost_uncompensated.patch` (the leaf's and the macro's GDS and merged netlists rebuilt) | row `boost_phase_margin` | caught, 53.1 to 53.6 deg |
| noise deck linearised in power-down | `signoff/wolframcup.toml` | `tests/faults/noise_powered_down.patch` | row `noise_operating_point` | caught |
| s3 closing in the clock where the reset opens | `signoff/wolframcup.toml` | `tests/faults/overlap_s3.patch` | row `sequencer_bench` | caught, 1436 failed checks |
| wells of the TG1 and TGa PMOS at `vdd`, in the schematic and the layout script | `signoff/wolframcup.toml` | `tests/faults/tg_wells_at_vdd.patch` (the core's and the macro's GDS rebuilt) | row `model_leakage` (2 pA) | not caught, listed miss: the model's leakage reads 0.43 to 1.15 pA |
| the same patch | `signoff/wolframcup.toml` | `tests/faults/tg_wells_at_vdd.patch` (the core's and the macro's GDS rebuilt) | row `model_leakage_budget` (0.5 pA) | caught at two of three corners, up to 1.15 pA at fast |

The well fault was meant to take the model's leakage past the specification's 2 pA, as the design review had worked out (3.4 pA at fast, 85 C, from the sizes of the first cut). On the extracted core it reaches 1.15 pA at fast, 85 C, and the schematic of the same slip reads 2.2 pA, because the kit's HV PMOS model takes a shorter gate overlap for post-layout devices. The entry against the 2 pA row stays in the configuration and in `signoff/pending` as a listed miss, and a second entry with the same patch fails the model's leakage budget of 0.5 pA. With the patch the agreement row stayed met in release 0.3 (-0.026 mV at fast, in `signoff sim signoff/wolframcup.toml model --corner fast` on a patched copy), which shows why the model's leakage needs a row of its own. [doc/failures.rst](doc/failures.rst) has the details.

## Running

The main job is the proof at the typical corner, which runs the sequencer in ngspice and prints both reads:

    make proof

The tests are the unit tests of the measurement code, the coupling figures, the macro's abstract, the CPU-time table, the model, the finger merge, the sequencer benches' wrapper, the flow's report reading, the datasheet's generators the detector page's writer and plot, the node slopes of the leakage window, the kit-rule measurement of every drawn block and of the macro, then the whole sign-off on every configuration in `signoff/`:

    make test

Either command can run first on a fresh machine: both start with `build/setup.done`, whose rule installs the Python packages of `requirements.txt` with pip and the `patch` tool of the planted faults where it is missing. `make` builds the sequencer, the layouts of the blocks and of the macro with its abstract, Magic's netlists of the OTA's leaves, the follower and the macro (`signoff extract`, so `signoff` must be on the machine) and their merged copies. It also netlists the testbench schematic with xschem. `.ci/run` installs what is missing, builds them and runs `make test`. The CI run of eb0b592, which changes only the docs, the detector page's writer and one of its tests (`git clone . ../ci-clone && cd ../ci-clone && time HOME=$(mktemp -d) bash .ci/run`, on 8 cores of an Intel Xeon at 2.0 GHz), was green with the same verdicts, and the table of characteristics and the model records written from it are the same as from the run of 2c8727f. It took 5962 s of wall time and 250.2 CPU-minutes (246.9 user and 3.3 system), over the 150 CPU-minute budget: every step took 1.4 to 2.8 times its CPU time in the run of 9022802 and every bench 1.8 to 2.8 times, from bias startup (4.5 s against 2.4 s at tt) to the proof (88.6 against 42.7 CPU-minutes). The decks are those of 9022802, so the difference lies with the machine, although the two were not timed on one machine. The table below stays that of 9022802. The CI run of 9022802, which adds the testbench and its planted fault (`git clone . ../ci-clone && cd ../ci-clone && time HOME=$(mktemp -d) bash .ci/run`, on 8 cores), was green in 2602 s of wall time and 116.3 CPU-minutes (113.8 user and 2.5 system), against the 150 CPU-minutes that keep a 2-core machine within its 120 minutes. The testbench and its fault take 10 CPU-minutes each and run one after the other on one core, which adds about 21 minutes of wall time, and the datasheet's table of characteristics and the model records, written again from this run of `signoff/wolframcup.toml`, came out the same as from the run of 2c8727f, to the last digit. The CI run of 2c8727f (`time bash .ci/run` in a clean clone with an empty HOME, on 8 cores) took 1365 s of wall time and 95.8 CPU-minutes (93.7 user and 2.1 system). A run on commit 5b2ed6a, after a clean-up that rebuilds the same macro and abstract shape for shape (`git clone . ../ci-clone && cd ../ci-clone && time HOME=$(mktemp -d) bash .ci/run`), was green in 1284 s of wall time and 91.0 CPU-minutes (89.1 user and 1.9 system), with the same values in every row of both configurations. A run on commit 7a18971, which changed only the docs, a blank line of the macro's script and the note of one planted fault, was green in 1316 s and 92.6 CPU-minutes (90.6 user and 2.0 system), with the same values in every row. The first run of the macro, on commit ffa2680, took 1309 s and 94.4 CPU-minutes and failed on the two faults that the design failures describe (first sign-off run of the macro). Release 0.5 summed 92.9 to 94.6 CPU-minutes in three runs, so the macro, its configuration and its flat netlist in every channel bench add about 2 CPU-minutes. The table below gives each bench's share in the run of 9022802: the proof takes 37% of the run, the testbench and its fault 17%, the model 7.1%, the 30 mismatch samples of the ratio 6.8% and the regate bench 6.3%, most of it one run at fast.

Runs too long for CI are started by hand and keep their logs in `build/`: `make -j2 crossings LABEL=TEXT` (which also rewrites `doc/crossings.rst`), `make -j2 mismatch`, `make -j2 compare`, `make -j3 detector LABEL=TEXT` (which writes `doc/detector.rst` and its plot `doc/detector.png`) and `make -j2 netlists`. Each log depends on the built layouts, so a layout rebuilt after a run makes the next `make` of the same target run it again. `make layout_plots` redraws the layout plots. `make seq_flow` runs the sequencer's flow alone. `make records RUN=FOLDER LABEL=TEXT` writes the model records, the datasheet's table of characteristics and its plots from the out folder of one sign-off run of `signoff/wolframcup.toml`, and names that run on each of them.

### CPU time of each step

The table below gives the CPU time of every bench at each corner, of each planted fault's runs and of every other step of one CI run, and `python3 -m doc.cputime CLONE LABEL` writes it from a clone after `.ci/run`.

<!-- cpu table, written by doc/cputime.py -->
CPU time of the CI run of 9022802, in seconds for each bench at each corner and in CPU-minutes for each step.

| Step | tt | slow | fast | samples | CPU-minutes | share |
|---|---|---|---|---|---|---|
| setup (apt-get, pip) |  |  |  |  | 0.06 | 0.1 % |
| builds (make all) |  |  |  |  | 0.48 | 0.4 % |
| pytest |  |  |  |  | 1.36 | 1.2 % |
| kit-rule measurement |  |  |  |  | 0.63 | 0.5 % |
| bias startup | 2.4 | 2.5 | 2.5 |  | 0.12 | 0.1 % |
| bias other checks |  |  |  |  | 0.28 | 0.2 % |
| channel testbench | 599.4 |  |  |  | 9.99 | 8.6 % |
| channel routes | 0.2 |  |  |  | 0.00 | 0.0 % |
| channel coupling | 0.1 |  |  |  | 0.00 | 0.0 % |
| channel fault s3_beside_sum (coupling) | 0.1 |  |  |  | 0.00 | 0.0 % |
| channel fault symbol_rst_s3_swapped (testbench) | 606.6 |  |  |  | 10.11 | 8.7 % |
| channel other checks |  |  |  |  | 0.75 | 0.6 % |
| core core_leakage | 1.1 | 1.1 | 1.4 |  | 0.06 | 0.1 % |
| core coupling | 0.1 |  |  |  | 0.00 | 0.0 % |
| core other checks |  |  |  |  | 0.32 | 0.3 % |
| follower follower | 3.0 | 3.0 | 3.0 |  | 0.15 | 0.1 % |
| follower other checks |  |  |  |  | 0.25 | 0.2 % |
| lshift lshift | 4.5 | 4.0 | 4.0 |  | 0.21 | 0.2 % |
| lshift other checks |  |  |  |  | 0.24 | 0.2 % |
| ota ota_gain | 17.9 | 25.9 | 16.6 |  | 1.01 | 0.9 % |
| ota other checks |  |  |  |  | 0.26 | 0.2 % |
| wolframcup proof | 809.1 | 934.2 | 816.2 |  | 42.66 | 36.7 % |
| wolframcup model | 145.7 (2 runs) | 195.8 (2 runs) | 152.9 (2 runs) |  | 8.24 | 7.1 % |
| wolframcup ratio | 17.3 |  |  | 456.0 (30 runs) | 7.89 | 6.8 % |
| wolframcup regate | 37.3 | 24.5 | 376.4 |  | 7.30 | 6.3 % |
| wolframcup pedestal |  |  |  | 228.7 (30 runs) | 3.81 | 3.3 % |
| wolframcup train | 68.8 | 84.8 | 67.0 |  | 3.68 | 3.2 % |
| wolframcup seq_flow | 101.5 |  |  |  | 1.69 | 1.5 % |
| wolframcup leakage | 23.6 | 26.2 | 27.1 |  | 1.28 | 1.1 % |
| wolframcup wake | 22.9 | 27.9 | 21.2 |  | 1.20 | 1.0 % |
| wolframcup supply_step | 20.1 |  | 19.4 |  | 0.66 | 0.6 % |
| wolframcup ota_gain | 13.0 | 12.9 | 12.4 |  | 0.64 | 0.5 % |
| wolframcup inl | 12.5 | 11.8 | 11.5 |  | 0.60 | 0.5 % |
| wolframcup noise | 7.1 | 10.7 | 8.0 |  | 0.43 | 0.4 % |
| wolframcup short | 15.3 |  |  |  | 0.25 | 0.2 % |
| wolframcup supply | 7.6 (2 runs) | 3.6 | 3.7 |  | 0.25 | 0.2 % |
| wolframcup lshift | 4.9 | 4.9 | 4.7 |  | 0.24 | 0.2 % |
| wolframcup loop | 3.2 | 3.9 | 3.8 |  | 0.18 | 0.2 % |
| wolframcup follower | 2.6 | 2.9 | 3.1 |  | 0.14 | 0.1 % |
| wolframcup startup | 2.6 | 2.6 | 2.6 |  | 0.13 | 0.1 % |
| wolframcup seq_bench | 2.2 |  |  |  | 0.04 | 0.0 % |
| wolframcup seq_reset | 1.2 |  |  |  | 0.02 | 0.0 % |
| wolframcup fault boost_uncompensated (loop) | 3.2 | 3.9 | 3.9 |  | 0.18 | 0.2 % |
| wolframcup fault noise_powered_down (noise) | 1.3 | 1.7 | 1.8 |  | 0.08 | 0.1 % |
| wolframcup fault overlap_s3 (seq_bench) | 2.0 |  |  |  | 0.03 | 0.0 % |
| wolframcup fault tg_wells_at_vdd (model) | 58.9 | 59.1 | 77.2 |  | 3.25 | 2.8 % |
| wolframcup fault tg_wells_at_vdd_budget (model) | 58.1 | 57.4 | 77.9 |  | 3.22 | 2.8 % |
| wolframcup other checks |  |  |  |  | 1.93 | 1.7 % |
| make test outside its recipe |  |  |  |  | 0.00 | 0.0 % |
| total |  |  |  |  | 116.32 | 100 % |

The run summed 116.3 CPU-minutes (113.8 user and 2.5 system).
<!-- end of cpu table -->

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list |
| ngspice 45 with d_cosim | every bench |
| Icarus Verilog 13 | the sequencer, in its testbench and inside ngspice through d_cosim |
| KLayout 0.30 | `klayout` runs the layout script with the kit's PCells; the Python module `klayout` reads layouts in the kit-rule measurement |
| IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` | device models, PCells, DRC and LVS rules, and the 1.2 V standard cells |
| Yosys with read_slang, OpenROAD, and OpenROAD-flow-scripts at `$FLOW_HOME` with platform ihp-sg13g2 | the sequencer's stock flow |
| xschem 3.4 | netlists the testbench schematic with the channel's symbol |
| Python 3 with numpy, scipy, matplotlib and pytest | the measurement code, the model, the plots and the tests |

## Files

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block: `core`, `ota_core` and `gain_boost` under their parent `ota`, `bias`, `lshift`, `follower`, and the analog top `channel` |
| `layout/` | one layout script a drawn block, the macro's script `channel.py` with its abstract writer `lef.py`, the shared layout module `kit.py`, the finger merge of extracted netlists `fingers.py`, the kit-rule measurement `kit_rules.py`, and the plot of a drawn block |
| `rtl/` | the sequencer, its clock gate and the wrapper that d_cosim loads |
| `flow/` | the sequencer's flow script `seq_flow.py`, its configuration, constraints, the clock gate on the kit's cell and the timing session |
| `model/` | the error model, its bench and its block decks |
| `benches/` | one ngspice deck a bench, with the shared detector fixture, the ADC load and the co-simulated sequencer, and the sequencer's two Icarus benches with their wrapper `seq_bench.py` |
| `wolframcup/` | the measurement code that turns the decks' waveforms into figures, and the coupling figures of an extracted netlist; it imports nothing outside itself |
| `signoff/` | the sign-off configurations of the channel, of the drawn macro and of each drawn block, the locked limits and the pending list |
| `xschem/` | the channel's symbol, the testbench schematic with the ADC load's symbol, and the xschem settings that add them to the kit's |
| `crossings/`, `mismatch/`, `detector/`, `netlists/` | configurations and writers of the runs outside CI: the crossings page, the mismatch runs, the page and plot of the detector sweep, and the leakage window of both netlist forms with its node slopes |
| `tests/` | unit tests, test layouts, netlists and reports in `tests/cases/`, and the planted test bugs |
| `doc/` | the datasheet with its generated table and plots, their generators (`datasheet.py`, `plots.py`, `records.py` for the model records, and `cputime.py` for the README's table of CPU time), the model records, the design review, the design failures, the crossings and the layout plots |

## Interface

| Port | Dir | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 3.3 V, 0 | analog supply |
| vddl | supply | 1.2 V | sequencer and kit buffers |
| vref | in | 1.5 V | reference |
| iin | in | 1.5 V | summing node, detector input |
| vout | out | 1.10 to 2.37 V | follower output to the ADC: 2.21 to 2.37 V at reset over the corners, 0.90 to 1.10 V lower for 1 pC (Output range) |
| clk | in | 1.2 V | sequencer clock, 10 MHz |
| rst_n | in | 1.2 V | sequencer reset, asynchronous assert |
| en | in | 1.2 V | 1 wakes the channel, 0 powers it down after the current window |
| gate | in | 1.2 V | beam gate, synchronised; its level starts a window, its fall ends it |
| range_hi | in | 1.2 V | 1 selects the high range; taken only while the reset is closed |
| sample | out | 1.2 V | 3-clock strobe after s3 closes; the ADC samples at its fall for the first read |
| hold | out | 1.2 V | 4-clock strobe after the window; the ADC samples at its fall for the last read |

A read is the output at the fall of `sample` less the output at the fall of `hold`, so the reset pedestal cancels. The beam must start after `sample` falls, which is at most 8 clocks after `gate` rises when the reset has been closed for its minimum of 16 clocks. After `hold` the reset closes automatically. After `en` rises, the reset stays closed for the wake, and with `gate` raised together with `en` it opens 1.50 us after `en` at every corner (row wake_open). The ADC load assumed in every bench is a switch of about 1 kOhm and 2 pF. A testbench that co-simulates the sequencer with d_cosim should give the bridges into the channel edges of 1 ns or longer (Window train).
