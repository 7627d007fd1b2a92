# rimsar

rimsar is a 10-bit, 1 MS/s differential SAR ADC hard block on SKY130 (sky130A, sky130_fd_pr and sky130_fd_sc_hd). It digitises supply-droop and thermal-sense voltages for a processor's power manager. The input is sampled on the bottom plates of a binary-weighted cap_mim_m3_1 array, the bottom plates switch around the 0.5 V mid-reference so the top plates keep their common mode, and each bit is resolved by a dynamic-bias latch-type comparator. A synchronous SAR register on sky130_fd_sc_hd runs the conversion from a 16 MHz clock, 16 cycles a conversion.

```
 vinp,vinn ─► sampler ─► busp,busn ─► DAC ─► topp,topn ─► preamp ─► dip,din ─► latch + SR ──┐
                 ▲                     ▲    vrefp, vcm          ▲                             │ q, qb
                 └──── gate signals ───┴─── drivers (vdda) ─────┘ cmp_clk, cmp_clkb           │
                                              ▲ controls, clk                                 │
                                    clk ──► SAR logic (vddd) ◄────────────────────────────────┘
                                    rst_n ─┘      └──► data[9:0], valid
```

## Results

The comparator is drawn (layout/) and every comparator and converter bench simulates its extracted netlist, which is capacitance only. The sampler, DAC, drivers and logic are transistor netlists with junction areas and estimated wire loads. The Source column says which a figure comes from. Every figure comes from the run of `.ci/run` on a clean clone of commit 3dce0ac, made on 2026-12-25: its `make test` runs `signoff run -j 8 signoff/rimsar.toml` for the converter rows, with its table left in build/signoff/rimsar/spec/table.md, and `signoff run -j 1` of signoff/rimsar_preamp.toml, rimsar_latch.toml and rimsar_comparator.toml beside it for the cell rows. Later commits change only documents.

| Row | Limit | Result | Source | Corners | Bench |
|---|---|---|---|---|---|
| levels_error: 16 DC levels, code error with offset removed | at most 1 LSB | 0.00002 LSB | extracted comparator | tt | adc_levels |
| corner_levels_error: code error with offset removed | at most 1 LSB | 0.25 LSB at each corner (the half-LSB levels sit 0.25 LSB from a code centre) | extracted comparator | tt, ss_cold, ff_hot, ff_hot_1v5 | adc_corners |
| missing_codes: codes missing in the half-LSB sweeps | 0 | 0 at each corner | extracted comparator | all four | adc_corners |
| power at 1 MS/s, logic as kit transistors | at most 100 uW | 32.5 uW | extracted comparator | tt | adc_power |
| power_codes: code error of the power run | at most 1 LSB | 1 LSB | extracted comparator | tt | adc_power |
| decision_time, 0.5 mV past each sample's offset | at most 15 ns | 9.2 to 11.3 ns over 40 samples | extracted | ss_cold | comp_mismatch |
| offset_sigma | at most 8 mV (stretch 4 mV) | 3.11 mV, 40 samples | extracted | ss_cold | comp_mismatch |
| input_noise, estimate from .noise at frozen operating points | at most 0.5 mV rms | 0.458 mV rms (C_P 17.0 fF, gain 11.1) | extracted | tt | comp_noise |
| energy per comparison, 1 mV input | at most 150 fJ (stretch 80 fJ) | **missed**: 267.9 fJ (comparator 201.6, clock gate 66.2) | extracted | tt | comp_energy |
| kick: differential top-plate disturbance | at most 0.25 LSB | **missed**: 0.26 (ss_cold) to 0.68 LSB (tt) | extracted comparator | all four | comp_kick |
| memory_shift: threshold after idle cycles against after a comparison | at most 0.1 mV | 0.002 to 0.031 mV | extracted | all four | comp_memory |
| systematic_offset | at most 0.5 mV | 0.002 to 0.081 mV | extracted | all four | comp_memory |
| input_error: voltage across the capacitors when the top switch opens | at most 0.25 LSB | 0.012 LSB worst | schematic | all four | input_path |
| dac_error: top plate 20 ns after the MSB and MSB-1 moves | at most 0.25 LSB | 0.0025 LSB worst | schematic | all four | dac_step |
| preamp_drop_margin: drop at ss_cold beyond the latch inputs' threshold | at least 0.2 V | 0.461 V | extracted preamp | ss_cold | preamp_drop |
| latch_decision_time | at most 8 ns | 7.64 ns | extracted latch | ss_cold | latch_decision |
| comparator_delay_time | at most 15 ns | 6.71 ns | extracted comparator | ss_cold | comparator_delay |

The missed rows, the crossings that missed a row (doc/crossings.md), and the parts not yet built are listed in signoff/pending, which CI prints. doc/failures.rst records the attempts made on each missed row.

## Layout

| Cell | Size | Contents |
|---|---|---|
| rimsar_preamp | 13.0 x 18.2 um | Input pair as a two-row common centroid (A A B B over B B A A, four fingers each, dummies at the row ends), tail and load capacitors on MIM above it |
| rimsar_latch | 18.0 x 16.1 um | One PMOS and one NMOS row with m2 channels between and beside them; lp and ln take mirrored tracks and risers of equal length |
| rimsar_comparator | 18.6 x 34.9 um | The preamp above the latch, with dip, din, clkb and the supplies between them; dip, din, tail, lp, ln, lpb and lnb are labelled in the top cell |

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
| 0 | Every bit returns to the bus, smp and top close, and the bus tracks the input |
| 4 | top opens, which is the sampling instant; smp opens at the next falling edge |
| 5 | The bus switch to vcm closes; cmp_en rises at the falling edge |
| 6 to 15 | The comparator decides one bit in each high phase, the register captures q at the falling edge, and the bit's capacitors leave the bus for vrefp or vss |
| 16 (next 0) | data and valid update |

## Using it

You need the tools of this machine: ngspice 45 with d_cosim, Icarus Verilog with libvvp, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, KLayout, the sky130A PDK under PDK_ROOT, Python 3 with pip, and `signoff`, the sign-off command that judges the project's benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

```
make          # set up, build the logic, convert the 16 levels at tt and print the codes
make test     # set up, build, run the pytest tests, then signoff run signoff/rimsar.toml
make flow     # route the SAR logic with the stock OpenROAD flow and print its violations and slack
```

`make` takes about 4 minutes and `make test` about 26 minutes on 8 cores: the benches take about 18, of which adc_power takes 15, and the two planted faults about 8. `make test` also signs off the three drawn cells, each with its own configuration (signoff/rimsar_preamp.toml, rimsar_latch.toml and rimsar_comparator.toml), beside the converter. While working on one bench, run it alone at one corner, for example `signoff sim signoff/rimsar.toml adc_levels --corner tt`. `make crossings` runs each block's shortest bench at the crossings of the operating ranges, outside CI, and writes doc/crossings.md.

## Files

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a file: rimsar_sampler, rimsar_dac, rimsar_preamp, rimsar_latch, rimsar_drivers, and the parents rimsar_comparator and rimsar_analog |
| layout/ | Magic Tcl scripts that draw rimsar_preamp, rimsar_latch and rimsar_comparator, and their shared helpers |
| rtl/ | rimsar_sar (SAR register and sequencer) and its d_cosim wrapper |
| bench/ | ngspice decks, one a bench |
| flow/ | The stock flow's configuration and constraints for rimsar_sar, and flow/run.sh, which runs it and prints its figures |
| scripts/ | Measurements, the flow's report reader and netlist writer, and the generators of the drivers and converter decks |
| signoff/ | rimsar.toml, one configuration for each drawn cell, the copies of the specification's limits and corners, and pending |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | Design review, design failures, the crossing runs, and plots |

rimsar_drivers and the three converter decks are generated by scripts/gen_drivers.py and scripts/gen_adc_decks.py. The routed logic and its SPICE netlist are built under build/flow and never committed.
