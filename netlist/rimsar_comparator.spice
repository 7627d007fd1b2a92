* rimsar comparator
.subckt rimsar_comparator inp inn clk clkb q qb vdda vss
xpre inp inn dip din clk clkb vdda vss rimsar_preamp
xlat dip din clkb q qb vdda vss rimsar_latch
.ends rimsar_comparator
