# Model records

The converter model in model/ converts a record of inputs with the error sources of the converter, each written as its own equation: the comparator's offset, the pre-amplifier's time-varying noise, the capacitor weights with their mismatch, kT/C sampling noise, input-path settling, and quantization by the SAR search, which draws the comparator's noise for every decision. Its parameters come from the block runs that the adc_model bench makes at one corner, so every figure below is a model figure whose parameters come from simulations at that corner.

## Parameters

adc_model runs these blocks before the model, each through the corner's models and cells.

| Block run | What it gives the model | Netlists |
|---|---|---|
| DAC (AC at 1 MHz, bottom plates at vcm and top plates at vrefp) | Each bit's capacitance to its top plate on both sides, each top plate's total, and the kit's cap_mim_m3_1 parameters sw_mm_cmim and sw_cap_mim_ca | Schematic DAC, sampler and drivers, extracted comparator as load |
| Comparator (1 mV on the DAC's capacitance, clocked through the drivers' clock gate) | Output common-mode drop when the latch fires, the pre-amplifier's gain at that instant, and C_P from the held outputs' admittance at 8 points of the window | Extracted comparator, schematic drivers |
| Input path (three copies tracking from the plates that a full-scale code leaves) | The time constant of the error across the capacitors, fitted between 10% and 0.1% of its start, for the settling from the previous sample; the model takes the largest | Schematic sampler, DAC and drivers, extracted comparator as load |
| Input path (AC at 41 bottom-plate levels with the top plates held at vrefp, and a DC sweep of each top switch) | Each side's input resistance against the level and the top plate's deviation from vrefp against the current, for the tracking of a moving input | Schematic sampler, DAC and drivers, extracted comparator as load |
| Input path on the 64-sample sine near Nyquist (one copy a sample, bits at the ideal code of the sample before) | The voltage across the capacitors when top opens, against which the model's sampled value is held (model_sampled) | Schematic sampler, DAC and drivers, extracted comparator as load |

The pre-amplifier's noise follows equation 14 in Section IV of "A 1.2V Dynamic Bias Latch-type Comparator in 65nm CMOS with 0.4mV input noise": the output variance is 2q times the common-mode drop over C_P. The appendix derives it from the pair's noise current 4qI_CM, which is the sum of both devices' shot noise, so the variance is that of the differential output (Di+ minus Di-), and each output alone carries half of it. The model therefore refers the square root of equation 14 to the comparator inputs by the measured differential gain, and to the converter's input by the top plates' attenuation. Equation 14 counts only the input pair, so it gives less noise than comp_noise's estimate from .noise at frozen operating points (0.252 mV against 0.458 mV at tt, both at the comparator inputs). The model now multiplies equation 14's term by 1.735, the ratio of comp_noise's estimate to equation 14's at ss_cold.

The capacitor mismatch is drawn inside the model for a fixed seed, one draw a bank, with the relative sigma of one unit taken from the kit's sw_mm_cmim (0.0047, in libs.tech/combined/continuous/models_global.spice of sky130A) over the root of the unit's area. The comparator's offset spread is typed in as 3.11 mV, the offset_sigma of comp_mismatch (extracted comparator, ss_cold, 40 samples). The offset moves only the DC bin, which the SNDR leaves out.

## Running the records

The records take too long for CI and are Make targets. Each runs adc_model at its corner with `signoff sim signoff/rimsar.toml adc_model --corner CORNER --out build/model_runs/CORNER`, copies the record to build/model_runs/CORNER.json, and then reads it with scripts/model_records.py.

| Command | Record |
|---|---|
| `make model-density` | Code-density DNL and INL at ss_cold: a ramp to 1.02 of full scale, 4194304 samples (4096 a code), every error source, seeds 1 to 5 |
| `make model-spectrum` | Spectrum at ss_cold: a -0.5 dBFS sine of 104729 cycles in 1048576 samples, seed 1 |
| `make model-corners` | SNDR at tt, ss_cold, ff_hot and ff_hot_1v5 over seeds 1 to 10, once with equation 14's noise and once with 0.458 mV in its place |
| `make model-records` | All three |
| `make model-plots` | doc/plots/model_spectrum.png and doc/plots/model_dnl_inl.png from the ss_cold record, and doc/plots/sndr_frequency.png from the tt and ss_cold records with the transistor sines of `make sine-records` |

Note that `signoff sim` exits with 1 at every corner but tt, because the model_agreement row belongs to tt and finds no figure elsewhere. The targets therefore judge a run by its record, which the bench writes only when every block run and the model have finished.

The records below were made with `make model-records` and `make model-plots` on commit b15bb39, on 2026-12-25, after `make setup rtl layout`. They have not been run again since the input switches were resized and the model gained its tracking of a moving input and the comparator's noise excess factor of 1.735, which lower the SNDR at ss_cold from 60.72 to 59.43 dB (doc/datasheet.md). The adc_model runs took 3.9 CPU minutes at tt, of which the 16 levels on the transistors took about 3.6, and 0.3 to 0.4 CPU minutes at each other corner.

## SNDR at every corner

Model, -0.5 dBFS sine, 16384 samples, 1637 cycles, DC bin left out, seeds 1 to 10. DNL and INL are those of seed 1's capacitor weights.

| Corner | SNDR mean | SNDR min to max | DNL | INL | Comparator noise, input-referred | Drop | Gain | C_P | Tracking time constant |
|---|---|---|---|---|---|---|---|---|---|
| tt | 60.60 dB | 60.54 to 60.66 dB | 0.021 LSB | 0.034 LSB | 0.259 mV | 0.414 V | 11.09 | 17.02 fF | 2.44 ns |
| ss_cold | 60.74 dB | 60.70 to 60.78 dB | 0.020 LSB | 0.033 LSB | 0.235 mV | 0.525 V | 13.35 | 18.02 fF | 19.34 ns |
| ff_hot | 60.52 dB | 60.46 to 60.59 dB | 0.022 LSB | 0.036 LSB | 0.269 mV | 0.255 V | 8.58 | 16.43 fF | 1.43 ns |
| ff_hot_1v5 | 60.54 dB | 60.48 to 60.60 dB | 0.022 LSB | 0.036 LSB | 0.266 mV | 0.249 V | 8.57 | 16.47 fF | 2.79 ns |

With comp_noise's 0.458 mV at the comparator inputs in place of equation 14's noise, the mean SNDR is 59.12 dB at tt, 59.14 dB at ss_cold, 59.09 dB at ff_hot and 59.09 dB at ff_hot_1v5, each within 0.07 dB over the ten seeds. Every corner meets the specification's 56 dB either way, although the specification sets that row at ss_cold alone.

At ss_cold the noise of the sine is shared as follows, each source alone on top of quantization (adc_model's own run, seed 1).

| Source | Noise power | Share |
|---|---|---|
| Quantization | 0.0834 LSB² | 84.4% |
| Comparator noise | 0.0148 LSB² | 14.9% |
| kT/C sampling noise | 0.0003 LSB² | 0.3% |
| Capacitor mismatch | 0.0003 LSB² | 0.3% |
| Input-path settling | 0.00001 LSB² | 0.01% |
| Capacitor weights of the DAC run, mismatch aside | below 0.00001 LSB² | 0.0% |
| Comparator offset | DC only | 0.0% |

## Code-density DNL and INL at ss_cold

Model, every error source. The static figures come from the capacitor weights alone, end-point line.

| Seed | Code-density DNL | Code-density INL | Static DNL | Static INL |
|---|---|---|---|---|
| 1 | 0.0273 LSB (code 416) | 0.0447 LSB | 0.0200 LSB | 0.0330 LSB |
| 2 | 0.0233 LSB (code 940) | 0.0282 LSB | 0.0138 LSB | 0.0207 LSB |
| 3 | 0.0310 LSB (code 640) | 0.0484 LSB | 0.0226 LSB | 0.0412 LSB |
| 4 | 0.0285 LSB (code 624) | 0.0427 LSB | 0.0145 LSB | 0.0331 LSB |
| 5 | 0.0422 LSB (code 768) | 0.0719 LSB | 0.0443 LSB | 0.0658 LSB |

The comparator's noise, drawn anew for every decision, scatters the code-density DNL around the static one, which accounts for its excess. For seed 1 the scatter is 0.006 LSB rms, and without the noise sources the two agree within 0.0002 LSB rms (a check made once with the same functions, outside the Make targets).

## Long spectrum at ss_cold

Model, -0.5 dBFS sine, 1048576 samples, 104729 cycles, seed 1.

| Figure | Value |
|---|---|
| SNDR | 60.74 dB |
| ENOB | 9.80 bits |
| SFDR | 87.7 dB |
| THD, harmonics 2 to 10 | -93.8 dB |
| Median bin | -121.5 dBFS |
| Largest of harmonics 2 to 6 | -106.9 dBc (harmonic 6) |

![Model spectrum at ss_cold](plots/model_spectrum.png)

![Model DNL and INL at ss_cold](plots/model_dnl_inl.png)

## Planted fault

tests/faults/msb_short.patch draws the MSB bank of each side one unit short (255 units). It was applied in a scratch worktree of commit b15bb39, and `signoff sim signoff/rimsar.toml adc_model --corner ss_cold` was run there. The DAC run gave 255.000 units for bit 9, and the model gave a DNL and an INL of 0.995 LSB (codes 511 and 512 missing), against the rows' 0.5 LSB, so model_dnl and model_inl fail. The SNDR fell to 56.07 dB (55.998 to 56.129 dB over seeds 1 to 5), and the capacitor weights took 65.5% of the noise. The signoff [[fault]] run of this patch was not made here.

## Failures

No record failed, and no corner missed a row of the model. The only non-zero exits were those of `signoff sim` away from tt, described above. At tt the transistors and the model gave the same code on all 16 levels of adc_levels (agreeing_levels 16).
