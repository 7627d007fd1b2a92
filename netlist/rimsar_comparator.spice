* rimsar comparator
.subckt rimsar_comparator inp inn clk clkb q qb vdda vss
xpre inp inn dip din tail clk clkb vdda vss rimsar_preamp
xlat dip din clkb q qb lp ln lpb lnb vdda vss rimsar_latch

.ends rimsar_comparator
