Model sampled values, attempt 2: each side of the input path from its measured parts
====================================================================================

Change
   The model follows each side of the input path on its own: C dV/dt = I, where V is the voltage across the capacitors and I solves v_src - V_ref - V = I R_in(v_b) + V_t(I), with v_b = V_ref + V_t + V the bottom plates' level. adc_model takes R_in(x) = tau_in(x) / C from the lag of the bottom plates' mean behind the source, by AC at 41 bottom-plate levels from 0 to 1.0 V with the top plates held at vrefp; V_t(I) from a DC sweep of each top switch over 0.5 V either side of vrefp; and C from the DAC run. Each side starts from the bottom-plate level that the previous code leaves when smp closes, and the sampled value is V_p - V_n. The ramp copies and the fitted tracking table were removed.

Cause addressed
   At ss_cold the top switch carries the input current far from linearly and not symmetrically about vrefp: at 8 uA the top plate sits 15.6 mV above vrefp or 22.3 mV below it, and below vrefp the current levels off near 14 uA from about 60 mV. The two sides carry opposite currents, so each has its own drop at every instant, which a lag fitted to the differential input cannot follow. The input side's own lag peaks sharply near 0.75 V, at 2.57 ns against 0.84 ns at 0 V.

Result
   sampled_error_lsb is 0.0440 LSB at ss_cold, worst at sample 25, which meets the 0.1 LSB row, and 0.0012 LSB at tt, worst at sample 45 (``signoff sim signoff/rimsar.toml adc_model --corner ss_cold``, and ``--corner tt``). With the input side at 21 levels 50 mV apart the same model gave 0.0581 LSB at ss_cold, because linear interpolation cut the peak near 0.75 V. The 50 ohm of vrefp shared by the two sides, added as V_ref = 1.0 V - 50 ohm (I_p + I_n) and tried in a script on that run's transistor values, moved the figure to 0.0599 LSB and was left out.
