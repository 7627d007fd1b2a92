# rimsar

rimsar is a 10-bit, 1 MS/s differential SAR ADC hard block on SKY130 (sky130A, sky130_fd_pr and sky130_fd_sc_hd). It digitises supply-droop and thermal-sense voltages for a processor's power manager. The input is sampled on the bottom plates of a binary-weighted cap_mim_m3_1 array, the bottom plates switch around the 0.5 V mid-reference so the top plates keep their common mode, and each bit is resolved by a dynamic-bias latch-type comparator. A synchronous SAR register on sky130_fd_sc_hd runs the conversion from a 16 MHz clock, 16 cycles a conversion.

```
 vinp,vinn ─► sampler ─► busp,busn ─► DAC ─► topp,topn ─► comparator ──────────────────────┐
                 ▲                     ▲    vrefp, vcm     (clock gate, preamp, latch + SR) │ q, qb
                 └──── gate signals ───┴─── drivers (vdda)        ▲ clk, cmp_en             │
                                              ▲ controls          │                         │
                                    clk ──► SAR logic (vddd) ◄────┴─────────────────────────┘
                                    rst_n ─┘      └──► data[9:0], valid
```

## Results

The comparator is drawn (layout/) and every comparator and converter bench simulates its extracted netlist, which is capacitance only. The sampler, DAC and drivers are transistor netlists with junction areas and estimated wire loads, and the logic is routed by the stock OpenROAD flow. The model's rows come from the Python model in model/, whose parameters the adc_model bench takes from block runs at the row's corner. The Source column says where each figure comes from. Every figure comes from the run of `.ci/run` on a clean clone of commit 2d27079, made on 2026-12-26 with an empty HOME, which passed with SIGNOFF OPEN (every failure on signoff/pending) and SIGNOFF PASS for the three drawn cells: its `make test` runs `signoff run -j 8 signoff/rimsar.toml` for the converter rows, with its table left in build/signoff/rimsar/spec/table.md, and `signoff run -j 1` of signoff/rimsar_preamp.toml, rimsar_latch.toml and rimsar_comparator.toml beside it for the cell rows. That clone had no copy of the locked limits beside it, so its lock check said N/A; `signoff lock` in the working tree says LOCK PASS. doc/datasheet.md gives the error budget, the characteristics and the dynamic performance.

| Row | Limit | Result | Source | Corners | Bench |
|---|---|---|---|---|---|
| levels_error: 16 DC levels, code error with offset removed | at most 1 LSB | 0.00002 LSB | extracted comparator | tt | adc_levels |
| corner_levels_error: code error with offset removed | at most 1 LSB | 0.25 LSB at each corner | extracted comparator | tt, ss_cold, ff_hot, ff_hot_1v5 | adc_corners |
| missing_codes: codes missing in the half-LSB sweeps | 0 | 0 at each corner | extracted comparator | all four | adc_corners |
| power at 1 MS/s, routed logic as kit transistors | at most 100 uW | 53.56 uW (vdda 9.52, vddd 41.98, vrefp 2.02, vcm 0.05) | extracted comparator | tt | adc_power |
| power_codes: code error of the power run | at most 1 LSB | 0 LSB | extracted comparator | tt | adc_power |
| decision_time, 0.5 mV past each sample's offset | at most 15 ns | 9.98 to 12.75 ns over 40 samples | extracted | ss_cold | comp_mismatch |
| offset_sigma | at most 8 mV (stretch 4 mV) | 2.86 mV, 40 samples | extracted | ss_cold | comp_mismatch |
| input_noise, estimate from .noise at frozen operating points | at most 0.5 mV rms | 0.470 mV rms (C_P 21.5 fF, gain 8.9; the input pair 99.999% of it) | extracted | tt | comp_noise |
| energy per comparison, 1 mV input | at most 150 fJ (stretch 80 fJ) | **missed**: 249.4 fJ (preamp 70.4, latch 94.6, clock gate 84.4); 284.5 fJ with alternating decisions | extracted | tt | comp_energy |
| kick: differential top-plate disturbance | at most 0.25 LSB | **missed**: 0.22 (ss_cold) to 0.55 LSB (tt) | extracted comparator | all four | comp_kick |
| memory_shift: threshold after idle cycles against after a comparison | at most 0.1 mV | 0.011 to 0.026 mV | extracted | all four | comp_memory |
| systematic_offset | at most 0.5 mV | 0.009 to 0.248 mV | extracted | all four | comp_memory |
| input_error: voltage across the capacitors when the top switch opens | at most 0.25 LSB | 0.0011 LSB worst | schematic | all four | input_path |
| dac_error: top plate 20 ns after the MSB and MSB-1 moves | at most 0.25 LSB | 0.0030 LSB worst | schematic | all four | dac_step |
| sndr: -0.5 dBFS sine at 0.1 fs, DC bin left out | at least 56 dB | 59.43 dB | model | ss_cold | adc_model |
| model_sampled: model against the input path's sampled value, 64-sample sine at 0.484 fs | at most 0.1 LSB | 0.046 LSB worst | model and schematic | ss_cold | adc_model |
| sine_sndr: -0.5 dBFS sine at 0.484 fs, 64 conversions, no device noise | at least 58 dB | 60.14 dB (SFDR 64.6 dB, HD5) | transistors, extracted comparator | ss_cold | adc_sine |
| msb_common_mode: top plates' lowest common mode from vrefp in the MSB decision | at least -50 mV | -30.3 mV | transistors, extracted comparator | ss_cold | adc_sine |
| model_dnl and model_inl: capacitor weights from the DAC run | at most 0.5 LSB | 0.020 and 0.033 LSB | model | ss_cold | adc_model |
| model_agreement: 16 levels within 1 LSB of the transistors | at least 15 | 16 | model and extracted comparator | tt | adc_model |
| logic_bench: failures of the self-checking testbench | 0 | 0 of 309 conversions | RTL in Icarus | once | logic_bench |
| logic_reset: unknown outputs after reset | 0 | 0, RTL and routed netlist | Icarus | once | logic_reset |
| flow_drc and flow_antenna: routing and antenna violations | 0 | 0 and 0 | routed logic | once | logic_flow |
| setup and hold slack, slow Liberty (ss_100C_1v60), 5% derate | at least 0 | 2.346 and 0.451 ns | routed logic | once | logic_flow |
| setup and hold slack, fast Liberty (ff_n40C_1v95), 5% derate | at least 0 | 3.977 and 0.142 ns | routed logic | once | logic_flow |
| preamp_drop_margin: drop at ss_cold beyond the latch inputs' threshold | at least 0.2 V | 0.406 V | extracted preamp | ss_cold | preamp_drop |
| latch_decision_time | at most 8 ns | 6.03 ns | extracted latch | ss_cold | latch_decision |
| comparator_delay_time: clk port through the clock gate to q | at most 15 ns | 7.85 ns | extracted comparator | ss_cold | comparator_delay |
| comparator_delay_msb: the same with both top plates 50 mV below vrefp | at most 15 ns | 9.31 ns | extracted comparator | ss_cold | comparator_delay |

The four planted faults are each caught by their row: bit 1 left on the bus (tests/faults/bit1_on_bus.patch) by missing_codes, a one-sided jog on dip in the comparator's layout (dip_jog.patch) by systematic_offset, the MSB bank one unit short (msb_short.patch) by model_dnl, and the comparator clock enabled for nine cycles (cmp_en_nine.patch) by logic_bench.

The two missed rows, the crossings that missed a row (doc/crossings.md) and the symmetry test's listed miss are in signoff/pending, which CI prints. The energy row names four attempt records and a floor analysis (doc/attempts/energy_*.rst): the devices of this circuit alone take 150.9 fJ, and with the noise row at its limit and minimal routes it needs about 161 fJ, so the row is out of reach of layout and sizing. It is a locked row of the specification, which cannot name the records, so it stops a release. The kick row names its three attempt records and may stand at a release.

## Layout

| Cell | Size | Contents |
|---|---|---|
| rimsar_preamp | 13.0 x 19.0 um | Input pair as a two-row common centroid (A A B B over B B A A, four fingers each, dummies at the row ends, the lower row's crossed drain tracks changing level halfway), tail and load capacitors on MIM above it |
| rimsar_latch | 14.4 x 7.5 um | Mirrored columns, each PMOS over its NMOS with the gates joined in poly, lp's devices on the left and ln's on the right; the reset row at the top and the SR outputs at the bottom |
| rimsar_comparator | 15.0 x 36.5 um | The latch, the clock gate (an NMOS and a PMOS row with mirrored tracks and risers) and the preamp above them; dip, din, the tail, lp, ln, lpb, lnb, cmp_clk and cmp_clkb are labelled in the top cell, and the preamp, latch and clock gate have supply pins of their own (vdda_pre, vdda_lat, vdda_clk) |

![Comparator layout](doc/plots/comparator_layout.png)

`make layout` draws the three cells from layout/*.tcl with Magic and the kit's device generators into build/layout; `make plots` redraws doc/plots/comparator_layout.png with scripts/plot_layout.py. No GDS, Magic file or extracted netlist is committed.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | Differential input, each 0 to 1.0 V around 0.5 V; full scale 2 Vpp differential |
| vrefp | input | 1.0 V reference and top-plate reset level |
| vcm | input | 0.5 V mid-reference |
| clk | input | 16 MHz conversion clock, 50% duty |
| rst_n | input | Asynchronous reset, active low |
| data[9:0] | output | Result, offset binary; code k is centred at (k - 511.5) LSB |
| valid | output | High for one clock cycle after every conversion, when data updates |
| vdda, vddd, vss | supply | Analog rail 1.5 to 1.8 V, logic rail 1.62 to 1.98 V, common ground |

One LSB is 1.953 mV differential. Temperature runs from 0 to 85 C.

## Conversion

| clk rising edge | Event |
|---|---|
| 0 | Every bit returns to the bus and top closes; smp closes at the falling edge, and the bus then tracks the input |
| 4 | top opens, which is the sampling instant; smp opens at the next falling edge |
| 5 | The bus switch to vcm closes; cmp_en rises at the falling edge |
| 6 to 15 | The comparator decides one bit in each high phase, the register captures q at the falling edge, and the bit's capacitors leave the bus for vrefp or vss |
| 16 (next 0) | data and valid update |

## Using it

You need the tools of this machine: ngspice 45 with d_cosim, Icarus Verilog with libvvp, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, KLayout, the sky130A PDK under PDK_ROOT, Python 3 with pip, and `signoff`, the sign-off command that judges the project's benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

```
make          # set up, build the logic, convert the 16 levels at tt and print the codes
make test     # set up, build, run the pytest tests, then signoff run signoff/rimsar.toml
```

The pytest tests include tests/test_drawn_symmetry.py, which extracts the drawn comparator, so `make pytest` alone needs `make layout` first; `make test` builds it. `make` takes about 4 minutes. `.ci/run`, which calls `make test`, took 18.4 minutes on 8 cores in that run: signoff gives 8.1 minutes to the benches, among them adc_sine's four decks at ss_cold side by side, and 9.1 to the four planted faults, in which the bit-1 fault reruns adc_corners and the dip jog reruns comp_memory at every corner. `make test` also signs off the three drawn cells, each with its own configuration (signoff/rimsar_preamp.toml, rimsar_latch.toml and rimsar_comparator.toml), beside the converter. While working on one bench, run it alone at one corner, for example `signoff sim signoff/rimsar.toml adc_levels --corner tt`.

adc_power runs in two steps. First the converter runs with the logic co-simulated in Icarus, at reltol 1e-4, and records the SR outputs, the codes and the charge drawn from vdda, vrefp and vcm. Then the routed logic runs alone as kit transistors on the recorded SR outputs, at ngspice's default tolerance with KLU, device bypass and a 5 ns largest step, loaded by copies of the first stages that its outputs reach in the converter, and gives the vddd charge. The run fails unless both steps give the same codes. It takes about 5 CPU minutes at tt. A logic run at reltol 1e-4 with 0.5 ns steps gave a vddd share 0.2% lower.

These targets run what is too long for CI or is needed only now and then.

| Target | What it does |
|---|---|
| `make flow` | Routes the SAR logic with the stock OpenROAD flow, prints its violations and slack, and writes the netlist that adc_power runs |
| `make logic` | Runs the logic testbench and the reset test |
| `make model-records` | Runs the model's code-density DNL and INL, its long spectrum and its SNDR at every corner, and prints what doc/model_records.md records |
| `make sine-records` | Converts the 64-sample sine on transistors at tt and ss_cold, at 0.109 and 0.484 of the rate (four cores a run), and prints the table that the datasheet's dynamic performance gives |
| `make model-plots`, `make plots` | Redraw the model's plots (with SNDR against frequency at tt and ss_cold and the transistor sines as points), the comparator layout and its decision time against input in doc/plots |
| `make crossings` | Runs each block's shortest bench at the crossings of the operating ranges and writes doc/crossings.md |

## Files

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a file: rimsar_sampler, rimsar_dac, rimsar_preamp, rimsar_latch, rimsar_drivers, rimsar_comparator (the clock gate, with the preamp and latch as children) and the parent rimsar_analog |
| layout/ | Magic Tcl scripts that draw rimsar_preamp, rimsar_latch and rimsar_comparator, and their shared helpers |
| rtl/ | rimsar_sar (SAR register and sequencer) and its d_cosim wrapper |
| bench/ | ngspice decks, one a bench |
| flow/ | The stock flow's configuration and constraints for rimsar_sar, and flow/run.sh, which runs it and prints its figures |
| scripts/ | Measurements, the flow's report reader and netlist writer, and the generators of the drivers and converter decks |
| signoff/ | rimsar.toml, one configuration for each drawn cell, the copies of the specification's limits and corners, and pending |
| tests/ | pytest tests, their cases, and the planted faults |
| model/ | The converter model: its error sources, each as its equation, and the SNDR, DNL and INL measures |
| doc/ | Datasheet, design review, design failures with the energy, kick and model attempt records and the energy floor analysis (doc/attempts/), the crossing runs, the model's long records, and plots |

rimsar_drivers and the two converter decks (adc_levels, adc_corners) are generated by scripts/gen_drivers.py and scripts/gen_adc_decks.py. adc_power is a command bench, scripts/adc_power.py, which writes its two decks into its run folder, and so is adc_sine, scripts/adc_sine.py, which writes four decks of 17 conversions (one to warm up) and runs them side by side. The routed logic and its SPICE netlist are built under build/flow and never committed.
