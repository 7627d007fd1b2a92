Kick, attempt 1: vss switches sized to the vrefp switches
=========================================================

Change
   The DAC's vss switches (nfet_01v8) were resized to the resistance of the vrefp switches (pfet_01v8_lvt, about 370 ohm for the MSB), in place of about 70 ohm.

Cause addressed
   At a code near either end of the range one array sits mostly on vrefp and the other mostly on vss. The comparator's common-mode kick, drawn through paths of unequal resistance, turned into a differential error of over 1 LSB in the first nanosecond, and the last decision came out wrong for a residue of 0.54 LSB at codes near 24 and 999.

Result
   The code errors at the ends of the range are gone (adc_corners at every corner). comp_kick still gave more than 0.25 LSB, so the row stayed open. doc/failures.rst, "Code error at the ends of the range", has the entry.
