# rimsar datasheet

rimsar is a 10-bit, 1 MS/s differential SAR ADC hard block on SKY130 for supply-droop and thermal-sense telemetry. The input is sampled on the bottom plates of a binary-weighted cap_mim_m3_1 array of 4.74 pF a side (at tt). The bottom plates then switch around the 0.5 V mid-reference, so the top plates keep their 1.0 V common mode while a dynamic-bias latch-type comparator resolves one bit a clock cycle. A SAR register on sky130_fd_sc_hd, routed with the stock OpenROAD flow, runs the conversion from a 16 MHz clock, 16 cycles a conversion.

Every figure on this page names the run that made it and says whether it comes from the model, the schematic or the extracted layout. The comparator is drawn and extracted (capacitance only). The sampler, the capacitor array and the drivers are schematics with junction areas and estimated wire loads, and the logic is the routed netlist with its extracted wire capacitance. Unless a row says otherwise, a figure comes from the run of `.ci/run` on a clean clone of commit 2d27079 that the README names, whose `signoff run` leaves its table in build/signoff/rimsar/spec/table.md.

## Error budget

The budget comes from the converter model (model/), whose parameters adc_model takes from block runs at the same corner: an AC run of the DAC for the capacitor weights and the top-plate capacitance, a transient of the extracted comparator on the DAC's capacitance for the pre-amplifier's common-mode drop, gain and load capacitance, a transient of the sampler and DAC for the settling from the previous sample, and two runs of the input path for its tracking: the lag of each side's bottom plates behind the source at 41 levels, and a DC sweep of each top switch's current. Every noise figure is input-referred and differential. The SNDR is that of a -0.5 dBFS coherent sine of 1637 cycles in 16384 samples (0.1 of the rate), with seed 1 and the DC bin left out.

| Source | Model term | ss_cold | tt |
|---|---|---|---|
| Quantization | LSB / sqrt(12) | 0.564 mV rms (63.2%) | 0.564 mV rms (60.6%) |
| Pre-amplifier noise | sqrt(2q dV_CM / C_P) / A_V times the excess factor 1.735, over the top plates' attenuation | 0.413 mV rms (34.1%) | 0.448 mV rms (38.8%) |
| Input-path tracking | each side: C dV/dt = I, with v_src - V_ref - V = I R_in(v_b) + V_t(I) | 0.104 mV rms (2.2%) | below 0.02 mV rms |
| kT/C sampling noise | sqrt(kT / C_top,p + kT / C_top,n) | 0.037 mV rms (0.25%) | 0.043 mV rms (0.33%) |
| Capacitor mismatch | kit's sw_mm_cmim, one draw a bank | 0.035 mV rms (0.24%) | 0.036 mV rms (0.24%) |
| Input-path settling | exp(-T_track / tau) of the step from the previous sample | 0.006 mV rms (0.01%) | below 0.001 mV rms |
| Comparator offset | one draw of sigma 3.11 mV, typed in from the earlier drawing's comp_mismatch (2.86 mV on this one) | DC only, left out | DC only, left out |
| **SNDR** | | **59.43 dB** (limit 56 dB) | **59.32 dB** |

The shares are those of each source alone on top of quantization. The block-run parameters behind the budget are these.

| Parameter | ss_cold | tt | Block run |
|---|---|---|---|
| Common-mode drop of the preamp outputs when the latch fires, dV_CM | 0.467 V | 0.337 V | comparator, extracted |
| Preamp load capacitance, C_P | 23.0 fF | 21.5 fF | comparator, extracted |
| Preamp gain at the firing, A_V | 11.0 | 8.9 | comparator, extracted |
| Top-plate capacitance a side, C_top | 5.90 pF | 4.87 pF | DAC, schematic |
| Unit capacitor mismatch | 0.209% | 0.219% | kit parameter read by the DAC run |
| Settling time constant, tau (218.75 ns of tracking) | 19.8 ns | 1.76 ns | sampler and DAC, schematic |
| Input side's resistance R_in, 0 to 1.0 V | 146 to 482 ohm, highest near 0.75 V | | sampler and DAC, schematic |
| Top plate's deviation from vrefp at +8 and -8 uA | +15.6 and -22.3 mV | | top switches, schematic |

Equation 14 of "A 1.2V Dynamic Bias Latch-type Comparator in 65nm CMOS with 0.4mV input noise" (Section IV) counts only the input pair, and gives 0.232 mV at ss_cold where the estimate from .noise at frozen operating points (comp_noise) on the extracted comparator gives 0.4025 mV. The model multiplies equation 14's term by their ratio, 1.735, so that the SNDR row counts the noise that the bench finds. At tt the same ratio is 1.874 (0.470 against 0.251 mV), so at tt the model counts about 7% less noise than comp_noise. Of comp_noise's estimate, the input pair carries 99.999% of the output noise power, the tail switch and reset 6e-6, the precharge devices 2e-6 and the latch's loading 7e-6. A second frozen copy, with the latch out of reset and lp and ln held from the clock edge to the decision, puts the latch's own noise at 0.051 mV at the comparator inputs, which gives 0.473 mV with the pre-amplifier's at tt.

The model's figures at ss_cold and the model's rows come from that CI run, and those at tt and the plots from the adc_model runs of `make model-plots` on the same netlists. The comp_noise figure at ss_cold comes from `signoff sim signoff/rimsar.toml comp_noise --corner ss_cold`.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| vinp, vinn | input | vdda | Differential input, each 0 to 1.0 V around 0.5 V; full scale is 2 Vpp differential. Neither input may rise above vrefp, because the sampler's PMOS sit in a well on vrefp |
| vrefp | input | vdda | 1.0 V reference, also the top-plate reset level |
| vcm | input | vdda | 0.5 V mid-reference |
| clk | input | vddd | 16 MHz conversion clock, 50% duty |
| rst_n | input | vddd | Asynchronous reset, active low |
| data[9:0] | output | vddd | Result in offset binary; code k is centred at (k - 511.5) LSB, so zero input is the 511/512 transition |
| valid | output | vddd | High for one clock cycle after every conversion, when data updates |
| vdda | supply | | Analog rail, 1.5 to 1.8 V |
| vddd | supply | | Logic rail, 1.62 to 1.98 V |
| vss | supply | | Common ground |

One LSB is 1.953 mV differential. The converter is characterised from 0 to 85 C.

The block was simulated with these source impedances, and you should run the converter benches again before you drive it from other sources: 100 ohm on each input, 50 ohm on each reference, and 50 ohm with 0.2 ns edges on the clock. The references have no decoupling inside the block.

## Timing

A conversion takes 16 cycles of clk. The input is tracked from the falling edge of the first cycle and sampled at the fourth rising edge, when the top plates open.

| clk rising edge | Event |
|---|---|
| 0 | Every bit returns to the bus and top closes; smp closes at the falling edge, and the bus then tracks the input |
| 4 | top opens, which is the sampling instant; smp opens at the next falling edge |
| 5 | The bus switch to vcm closes; cmp_en rises at the falling edge |
| 6 to 15 | The comparator decides one bit in each high phase, the register captures the decision at the falling edge, and the bit's capacitors leave the bus for vrefp or vss |
| 16 (next 0) | data and valid update |

The input is tracked for 218.75 ns, and the result follows the sampling instant by 12 cycles (750 ns). After rst_n is released, data reads 0 and valid stays low until the first conversion ends.

The comparator must decide within the clock's high phase (31.25 ns). The routed logic captures its decision at the falling edge and meets the timing with a 5% derate at both Liberty corners.

| Timing figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Comparator clock to decision, 0.5 mV past each sample's offset | 9.98 to 12.75 ns over 40 samples | at most 15 ns | extracted, ss_cold | comp_mismatch |
| Comparator clock to q, 2 mV input, through the comparator's clock gate | 7.85 ns | at most 15 ns | extracted, ss_cold | comparator_delay (signoff/rimsar_comparator.toml) |
| Setup slack, ss_100C_1v60 | 2.346 ns | at least 0 | routed logic | logic_flow |
| Hold slack, ss_100C_1v60 | 0.451 ns | at least 0 | routed logic | logic_flow |
| Setup slack, ff_n40C_1v95 | 3.977 ns | at least 0 | routed logic | logic_flow |
| Hold slack, ff_n40C_1v95 | 0.142 ns | at least 0 | routed logic | logic_flow |

![Comparator decision time against input](plots/decision_time.png)

The plot comes from `make plots` (scripts/plot_decision.py), which runs comparator_delay of signoff/rimsar_comparator.toml on the extracted comparator at ss_cold and tt across the input on commit 929bd29.

## Characteristics

| Parameter | Conditions | Value | Limit | Source | Corner | Run |
|---|---|---|---|---|---|---|
| Resolution | | 10 bits | | | | |
| Conversion rate | 16 MHz clock | 1 MS/s | | | | |
| Input range | differential | 2 Vpp | | | | |
| SNDR, -0.5 dBFS sine | 0.1 fs, DC bin left out, seed 1 | 59.43 dB | at least 56 dB | model | ss_cold | adc_model |
| SNDR, -0.5 dBFS sine | 0.1 fs, DC bin left out, seed 1 | 59.32 dB | | model | tt | adc_model |
| SNDR, -0.5 dBFS sine | 0.01 to 0.5 fs | 59.6 to 57.8 dB | at least 56 dB | model | ss_cold | adc_model |
| SNDR, -0.5 dBFS sine | mean of seeds 1 to 10, earlier model without the tracking term or the excess factor | 60.52 to 60.74 dB | | model | all four | make model-corners on b15bb39 |
| SNDR, -0.5 dBFS sine on transistors | 0.484 fs, 64 samples, no device noise | 60.1 dB | at least 58 dB | extracted comparator | ss_cold | adc_sine |
| SFDR, -0.5 dBFS sine on transistors | 0.484 fs, 64 samples | 64.6 dB (HD5) | | extracted comparator | ss_cold | adc_sine |
| SFDR, -0.5 dBFS sine on transistors | 0.109 and 0.484 fs, 64 samples | 70.2 and 68.6 dB | | extracted comparator | tt | make sine-records |
| Top plates' lowest common mode in the MSB decision | 0.484 fs sine | -30.3 mV | at least -50 mV | extracted comparator | ss_cold | adc_sine |
| Comparator clock to q with both top plates 50 mV below vrefp | 2 mV input | 9.31 ns | at most 15 ns | extracted | ss_cold | comparator_delay_msb (signoff/rimsar_comparator.toml) |
| Model against the input path on transistors | sampled value of each of 64 samples, 0.484 fs | 0.046 LSB worst | at most 0.1 LSB | model and schematic | ss_cold | adc_model |
| DNL, capacitor weights | mismatch drawn for seed 1 | 0.020 LSB | at most 0.5 LSB | model | ss_cold | adc_model |
| INL, capacitor weights, end-point line | mismatch drawn for seed 1 | 0.033 LSB | at most 0.5 LSB | model | ss_cold | adc_model |
| DNL and INL, code density | seeds 1 to 5 | 0.023 to 0.042 LSB and 0.028 to 0.072 LSB | | model | ss_cold | make model-density on b15bb39 |
| Code error of 16 DC levels, offset removed | | 0.00002 LSB | at most 1 LSB | extracted comparator | tt | adc_levels |
| Code error of DC levels near both ends and at half-LSB steps, offset removed | | 0.25 LSB | at most 1 LSB | extracted comparator | all four | adc_corners |
| Missing codes in the half-LSB sweeps | codes 508 to 515 | 0 | 0 | extracted comparator | all four | adc_corners |
| Model against transistors | 16 DC levels | 16 of 16 agree within 1 LSB | at least 15 | model and extracted comparator | tt | adc_model |
| Power, both rails and the references | 1 MS/s | 53.56 uW (vdda 9.52, vddd 41.98, vrefp 2.02, vcm 0.05) | at most 100 uW | extracted comparator, routed logic as transistors | tt | adc_power |
| Code error of the power run, offset removed | codes 100, 400 and 700 | 0 LSB | at most 1 LSB | extracted comparator, routed logic as transistors | tt | adc_power |
| Comparator offset sigma | 40 samples | 2.86 mV | at most 8 mV (stretch 4 mV) | extracted | ss_cold | comp_mismatch |
| Comparator input noise | .noise at frozen operating points, latch in reset | 0.470 mV rms (C_P 21.5 fF, gain 8.9) | at most 0.5 mV | extracted | tt | comp_noise |
| Latch noise at the comparator inputs | second frozen copy, latch out of reset | 0.051 mV rms | | extracted | tt | comp_noise |
| Comparator energy per comparison | 1 mV input | 249.4 fJ (preamp 70.4, latch 94.6, clock gate 84.4) | **missed**: at most 150 fJ (stretch 80 fJ) | extracted | tt | comp_energy |
| Comparator energy, alternating decisions | 1 mV, sign changed every cycle | 284.5 fJ (latch 129.7) | | extracted | tt | comp_energy |
| Comparator kick on the top plates | codes 24 and 1000 | 0.22 (ss_cold) to 0.55 LSB (tt) | **missed**: at most 0.25 LSB | extracted comparator | all four | comp_kick |
| Comparator memory | after a 0.5 V comparison of either polarity | 0.011 to 0.026 mV | at most 0.1 mV | extracted | all four | comp_memory |
| Comparator systematic offset | no mismatch | 0.009 to 0.248 mV | at most 0.5 mV | extracted | all four | comp_memory |
| Preamp drop beyond the latch inputs' threshold | | 0.406 V | at least 0.2 V | extracted preamp | ss_cold | preamp_drop (signoff/rimsar_preamp.toml) |
| Latch decision time | dip and din falling 0.62 V in 5 ns, 5 mV apart | 6.03 ns | at most 8 ns | extracted latch | ss_cold | latch_decision (signoff/rimsar_latch.toml) |
| Error across the capacitors when the top switch opens | inputs 0 to 1.0 V | 0.0011 LSB worst | at most 0.25 LSB | schematic | all four | input_path |
| Top-plate error 20 ns after the MSB and MSB-1 moves | | 0.0030 LSB worst | at most 0.25 LSB | schematic | all four | dac_step |
| Logic testbench | 309 conversions | 0 failures | 0 | RTL in Icarus | | logic_bench |
| Unknown outputs after reset | RTL and routed netlist | 0 | 0 | Icarus | | logic_reset |
| Routing and antenna violations | stock flow, sky130_fd_sc_hd | 0 and 0 | 0 | routed logic | | logic_flow |

## Dynamic performance

The whole converter converts a coherent -0.5 dBFS sine on transistors in the adc_sine bench, with the co-simulated logic, the extracted comparator and the schematic sampler, DAC and drivers, and with no device noise. A record has 64 samples, converted in four decks of 16 that run side by side, each after one conversion to warm up. With 64 samples the quantization alone moves the SNDR by 0.5 to 0.8 dB from one record to another, so compare these figures with the model's only within that spread.

| Corner | Input frequency | SNDR | ENOB | SFDR | Largest harmonics | Top plates' lowest common mode in the MSB decision |
|---|---|---|---|---|---|---|
| ss_cold | 0.109 fs (109 kHz) | 61.6 dB | 9.94 | 65.4 dB | HD5 -65.4 dBc, HD9 -74.8 dBc, HD7 -75.2 dBc | -26.7 mV |
| ss_cold | 0.484 fs (484 kHz) | 60.1 dB | 9.70 | 64.6 dB | HD5 -64.6 dBc, HD9 -69.6 dBc, HD3 -71.6 dBc | -30.3 mV |
| tt | 0.109 fs | 61.6 dB | 9.94 | 70.2 dB | HD5 -70.2 dBc, HD9 -71.6 dBc, HD3 -72.9 dBc | -41.4 mV |
| tt | 0.484 fs | 61.0 dB | 9.85 | 68.6 dB | HD9 -68.6 dBc, HD7 -70.4 dBc, HD5 -82.0 dBc | -41.4 mV |
| ff_hot | 0.484 fs | 62.5 dB | 10.10 | 69.9 dB | HD3 -69.9 dBc, HD7 -72.0 dBc, HD9 -77.4 dBc | -33.1 mV |

The tt and ss_cold rows come from `make sine-records` (scripts/sine_records.py prints the table) and the ff_hot row from `ADC_SINE_CYCLES=31 signoff sim signoff/rimsar.toml adc_sine --corner ff_hot`, all on the same netlists as the CI run. CI runs the ss_cold case near Nyquist, whose rows hold the SNDR to at least 58 dB (sine_sndr) and the common mode to at least -50 mV (msb_common_mode). The comparator is timed at that common mode: comparator_delay_msb gives 9.31 ns at ss_cold with both top plates 50 mV below vrefp, against 7.85 ns at vrefp (signoff/rimsar_comparator.toml).

![SNDR against input frequency](plots/sndr_frequency.png)

The curves come from the model (adc_model at tt and ss_cold, `make model-plots`), whose input path follows each side's measured path resistance and top-switch current, and the squares from the transistor sines above. At ss_cold the model gives 59.6 dB at 0.01 fs and 57.8 dB at 0.5 fs, so the specification's 56 dB SNDR holds over the whole band from DC to 500 kHz at the slowest corner. At tt the model's SNDR is flat within 0.1 dB. The model's sampled values follow the input path's on transistors within 0.046 LSB on every sample of the 64-sample sine at ss_cold (model_sampled).

### Input switches

The sampled value lags a moving input by about 15 ns at ss_cold, mostly in the top switch, and the lag changes with the level in the transmission gates of the sampler and of each bit's gates to the bus. The sizes were chosen from copies of the schematic, each converting the same 64-sample sine at ss_cold and 0.484 fs with adc_sine. The widths are multiples of the first cut (sampler 36 and 72 um, bit 9's bus gates 8 and 16 um, the other bits scaled with their weight).

| Sampler NMOS, PMOS | Bus gates NMOS, PMOS | n-wells on vrefp | Drivers of smp, bs9 and bs8 | SNDR | Largest harmonic | Lowest common mode |
|---|---|---|---|---|---|---|
| 1x, 1x | 1x, 1x | none | 4 and 8 um | 50.3 dB | HD5 -52.6 dBc | -20.5 mV |
| 1x, 1x | 1x, 1x | sampler, every bus gate | 4 and 8 um | 54.0 dB | HD5 -56.2 dBc | -18.9 mV |
| 1x, 2x | 1x, 2x | sampler, every bus gate | 4 and 8 um | 56.7 dB | HD5 -60.3 dBc | -17.2 mV |
| 1x, 4x | 1x, 4x | sampler, every bus gate | 4 and 8 um | 57.0 dB | HD3 -58.4 dBc | -15.5 mV |
| 2x, 2x | 2x, 2x | sampler, every bus gate | 4 and 8 um | 57.8 dB | HD5 -60.2 dBc | -25.2 mV |
| 1.5x, 2.5x | 2x, 3x | sampler, every bus gate | 6 and 12 um | 59.3 dB | HD3 -65.0 dBc | -24.2 mV |
| 3x, 3x | 3x, 3x | sampler, every bus gate | 8 and 16 um | 59.3 dB | HD5 -63.4 dBc | -30.0 mV |
| 2x, 3x | 2.5x, 3.5x | sampler, every bus gate | 8 and 16 um | 59.7 dB | HD5 -65.2 dBc | -26.7 mV |
| 2x, 3x | 3x, 4x | sampler, every bus gate | 8 and 16 um | 61.0 dB | HD5 -66.7 dBc | -29.7 mV |
| 2x, 3x | 3x, 4x | sampler, bit 9's bus gates | 8 and 16 um | 60.1 dB | HD5 -64.6 dBc | -30.3 mV |
| 2x, 3x | 3x, 4x | sampler only | 8 and 16 um | 58.9 dB | HD5 -62.4 dBc | -31.1 mV |

Widening the PMOS halves alone moved the distortion from HD5 to HD3, and the NMOS halves had to follow. The copy with every bus gate's well on vrefp missed corner_levels_error by converting 1 LSB outward at the 256 and 768 transitions (doc/failures.rst, Bus-gate wells on vrefp that kicked the reference), so the design keeps only bit 9's bus gates and the sampler in the vrefp well. The copies ran in a scratch folder and are not committed; the last but one row is the design, and CI's adc_sine run reproduces it.

## Noise over temperature

The comparator's input-referred noise is an estimate from .noise at frozen operating points through the integration window (comp_noise), because ngspice has no periodic noise analysis. Its row is set at tt. The other points come from the crossing runs of commit 73209c6 (doc/crossings.md), on the same extracted comparator.

| Process | vdda (V) | Temperature (C) | Noise (mV rms) | Run |
|---|---|---|---|---|
| ss, passives high | 1.5 | 0 | 0.403 | crossing ss_cold |
| ss, passives low | 1.5 | 0 | 0.418 | crossing ss_passives_low |
| tt | 1.8 | 0 | 0.426 | crossing tt_cold |
| ff, passives low | 1.8 | 0 | 0.471 | crossing ff_cold |
| tt | 1.8 | 27 | 0.470 | comp_noise in CI |
| ss, passives high | 1.5 | 85 | 0.544 | crossing ss_hot |
| tt | 1.8 | 85 | 0.568 | crossing tt_hot |
| ff, passives high | 1.8 | 85 | 0.585 | crossing ff_passives_high |
| ff, passives low | 1.5 | 85 | 0.666 | crossing ff_hot_1v5 |

The noise rises by about 30% from 0 to 85 C at each process, and exceeds 0.5 mV above room temperature. Added by hand to the budget's other terms in place of equation 14's, the worst of them (0.666 mV) gives an SNDR of about 57.5 dB, which still meets the 56 dB limit. No model run was made with it.

## Model plots

![Model spectrum at ss_cold](plots/model_spectrum.png)

![Model DNL and INL at ss_cold](plots/model_dnl_inl.png)

Both plots come from `make model-plots` (scripts/plot_model.py) on the record of adc_model at ss_cold, on the same netlists as the CI run. The code-density DNL and INL and the long spectrum in doc/model_records.md come from commit b15bb39, with the earlier comparator drawing and the model before its tracking term and excess factor, and have not been run again.

## Layout

![Comparator layout](plots/comparator_layout.png)

| Cell | Size | Checks |
|---|---|---|
| rimsar_preamp | 13.0 x 19.0 um | DRC and LVS clean, preamp_drop_margin |
| rimsar_latch | 14.4 x 7.5 um | DRC and LVS clean, latch_decision_time |
| rimsar_comparator | 15.0 x 36.5 um | DRC and LVS clean, comparator_delay_time |

The comparator contains its clock gate, a NAND of clk and cmp_en and an inverter after it, drawn between the latch and the preamp. Its ports are inp, inn, clk, cmp_en, q, qb, vss and three supplies, vdda_pre for the preamp, vdda_lat for the latch and SR stage and vdda_clk for the clock gate, which rimsar_analog joins to vdda. A bench can then split the comparator's charge by group.

The sampler, the capacitor array and the drivers are not drawn yet. The logic is placed and routed by the stock flow (build/flow), with no routing or antenna violation.

## Energy by group

comp_energy feeds each of the comparator's supply pins from a source of its own and integrates the charge over four comparisons at tt with a constant 1 mV input, as the row sets it, and over four comparisons whose input changes sign every cycle, so that the SR latch toggles.

| Group | 1 mV, constant | 1 mV, alternating | Devices alone (no wiring) |
|---|---|---|---|
| Preamp (precharge of dip and din) | 70.4 fJ | 70.4 fJ | 64.0 fJ |
| Latch and SR stage | 94.6 fJ | 129.7 fJ | 65.6 fJ |
| Clock gate | 84.4 fJ | 84.4 fJ | 21.2 fJ |
| Total | 249.4 fJ | 284.5 fJ | 150.9 fJ |

The first two columns come from comp_energy in the CI run. The last comes from a copy of the same extracted netlist with every wiring capacitor removed (doc/attempts/energy_floor.rst), which misses the noise row. At 1 MS/s the comparator takes ten comparisons a conversion, about 2.5 uW, which the power row carries.

## Known limitations

The comparator misses two of its rows, and both stand in signoff/pending with their attempt records.

- Energy per comparison is 249.4 fJ against 150 fJ. Its devices alone take 150.9 fJ, and the floor analysis in doc/attempts/energy_floor.rst puts this circuit at about 161 fJ with the noise row at its limit and minimal routes. About 63% of the preamp's charge is spent after the latch has decided, and the clock gate's drawn routes take 63 fJ above its devices.
- The kick on the top plates is 0.22 to 0.55 LSB against 0.25 LSB, at codes near either end of the range. With the first cut's input switches, the level a quarter LSB below the 24/25 transition at ff_hot_1v5 converted to 25 (0.75 LSB of code error). With the present ones it converts to 24, and every end-of-range level converts within 0.25 LSB. Which change moved it has not been read from the waveforms. The row stands out of reach after three attempts (doc/attempts/).

The crossings (doc/crossings.md) add three cases outside the locked corners. The comparator noise exceeds 0.5 mV above room temperature (Noise over temperature). At ff, 85 C, 1.8 V with passives high the memory is 0.168 mV against 0.1 mV, and at ss, 0 C, 1.5 V with passives low a 0.5 mV input takes 17.7 ns to decide, within the 31.25 ns high phase but over the 15 ns that the row sets at ss_cold. The sampler, the capacitor array and the drivers are schematics, so their routes are estimates. The transistor sines have 64 samples and no device noise, so they bound the distortion and the lag but not the noise, which the model adds. The kit's SPICE netlists of the standard cells give their transistors no junction areas, so the logic's share of the power leaves out diffusion capacitance. The logic reads only q, so qb drives no gate and sees only its wire. At ff_hot_1v5 the SR outputs reach 1.5 V while the logic runs at 1.98 V, and the co-simulated benches cannot show the static current that this draws in the logic's input buffer.
