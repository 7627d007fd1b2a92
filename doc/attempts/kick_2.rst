Kick, attempt 2: the vrefp switches' n-well on vrefp
====================================================

Change
   The n-well of the DAC's vrefp switches was moved from vdda to vrefp, and the vss switches were sized again to balance the kick between tt and ff, 85 C, 1.5 V.

Cause addressed
   With the well on vdda, the vrefp switches were weaker at 1.8 V while the vss switches grew stronger, so the common-mode kick turned differential near either end of the range.

Result
   comp_kick gave 0.19 to 0.55 LSB over the four corners on the extracted comparator with the decision cut, against 0.25 LSB. After the decision cut was removed and the tail capacitor enlarged for the memory and the decision time, it gave 0.26 (ss_cold) to 0.68 LSB (tt), which is the design as built. doc/failures.rst, "Kick made differential by the reference switches' well" and "Kick of the drawn comparator", has the entries.
