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

Every figure below is from the schematic (transistor netlists with junction areas and estimated wire loads), from the run of `signoff run signoff/rimsar.toml` that `make test` makes, at the bench and corners named in the row. Its table is left in build/signoff/rimsar/spec/table.md. Nothing is drawn or extracted yet, so no row is met on an extracted layout, and the rows that the specification sets on the extracted comparator are met on the schematic only.

| Row | Limit | Result | Corners | Bench |
|---|---|---|---|---|
| levels_error: 16 DC levels, code error with offset removed | at most 1 LSB | 0.00002 LSB (all 16 codes ideal) | tt | adc_levels |
| corner_levels_error: 29 levels, code error with offset removed | at most 1 LSB | 0.25 LSB at each corner (every code ideal; the half-LSB levels sit 0.25 LSB from a code centre) | tt, ss_cold, ff_hot | adc_corners |
| missing_codes: codes missing in the half-LSB sweeps | 0 | 0 at each corner | tt, ss_cold, ff_hot | adc_corners |
| power at 1 MS/s, logic as kit transistors | at most 100 uW | 31.0 uW (vdda 5.5, vddd 23.8, vrefp 1.75, vcm 0.03) | tt | adc_power |
| power_codes: code error of the power run, offset removed | at most 1 LSB | 1 LSB (one of 4 codes is 1 high) | tt | adc_power |
| decision_time, 0.5 mV past each sample's offset | at most 15 ns | 12.35 ns worst of 40 samples | ss_cold | comp_mismatch |
| offset_sigma | at most 8 mV (stretch 4 mV) | 2.85 mV, 40 samples (-5.75 to 6.80 mV) | ss_cold | comp_mismatch |
| input_noise, estimate from .noise at frozen operating points | at most 0.5 mV rms | 0.454 mV rms | tt | comp_noise |
| energy per comparison, 1 mV input | at most 150 fJ (stretch 80 fJ) | 148.2 fJ (preamp 69.6, latch and SR 46.1, clock gate 32.5); stretch not met | tt | comp_energy |
| input_error: voltage across the capacitors when the top switch opens | at most 0.25 LSB | 0.0002 LSB worst | tt, ss_cold, ff_hot | input_path |
| dac_error: top plate 20 ns after the MSB and MSB-1 moves | at most 0.25 LSB | 0.0031 LSB worst | tt, ss_cold, ff_hot | dac_step |

Rows not yet met, and parts not yet built, are listed in signoff/pending, which CI prints.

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

You need the tools of this machine: ngspice 45 with d_cosim, Icarus Verilog with libvvp, Yosys with read_slang, the sky130A PDK under PDK_ROOT, Python 3 with pip, and `signoff`, the sign-off command that judges the project's benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

```
make          # set up, build the logic, convert the 16 levels at tt and print the codes
make test     # set up, build, run the pytest tests, then signoff run signoff/rimsar.toml
```

`make` takes about 4 minutes and `make test` about 21 minutes on 8 cores, of which adc_power takes 15. While working on one bench, run it alone at one corner, for example `signoff sim signoff/rimsar.toml adc_levels --corner tt`.

## Files

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a file: rimsar_sampler, rimsar_dac, rimsar_preamp, rimsar_latch, rimsar_drivers, and the parents rimsar_comparator and rimsar_analog |
| rtl/ | rimsar_sar (SAR register and sequencer) and its d_cosim wrapper |
| bench/ | ngspice decks, one a bench |
| scripts/ | Measurements, synthesis, the gate-netlist writer and the generators of the drivers and converter decks |
| signoff/ | rimsar.toml, the copy of the specification's limits, and pending |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | Design review and design failures |

rimsar_drivers and the three converter decks are generated by scripts/gen_drivers.py and scripts/gen_adc_decks.py. The synthesised logic and its SPICE netlist are built under build/ and never committed.
