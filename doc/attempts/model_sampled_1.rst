Model sampled values, attempt 1: a first-order tracking equation fitted to ramps
================================================================================

Change
   The model's sampled value followed dV/dt = (v_in - V) / tau(v_in, u), where u is the input's slope over the peak slope of the project's sine. At each of nine levels tau was fitted so that the equation gave the lag (e_down - e_up) / 2s that a rising and a falling ramp through the input path had on the transistors at the corner. A static error scaled by u squared and the settling from the previous code's DAC level were added. Variants with level tables, a denser grid of levels, a slope-dependent tau, a parallel slow pole, and separate terms for the top switch and the input switches were fitted to the same ramps.

Cause addressed
   At ss_cold the input path lags a Nyquist input by about 15 ns, some 22 LSB at the zero crossing, and the lag changes with the level and the slope, so one fixed time constant left the sampled values far off.

Result
   Before the input switches were resized, sampled_error_lsb was 0.41 LSB at ss_cold and 0.0094 LSB at tt, and the variants gave 0.43 to 0.97 LSB. On the present netlist the same model gives 0.3116 LSB at ss_cold, worst at sample 54, and 0.0094 LSB at tt, worst at sample 13 (``signoff sim signoff/rimsar.toml adc_model --corner ss_cold``, and ``--corner tt``). The row stayed open.

Analysis
   The top switch is not linear at ss_cold. At the same 8.5 uA its drop was +16 mV on a rising ramp and -24 mV on a falling one, and the lag fitted at mid-scale grew from 14.71 ns at a quarter of the peak slope to 15.58 ns at the full slope. A lag fitted on straight ramps from one plate state does not carry over to the sine, whose current and level change together through the window.
