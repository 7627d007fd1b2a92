* rimsar analog core
.subckt rimsar_analog vinp vinn vrefp vcm clk smp top vc cmp_en bs9 bs8 bs7 bs6 bs5 bs4
+ bs3 bs2 bs1 up9 up8 up7 up6 up5 up4 up3 up2 up1 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 q
+ qb vdda vss

* input sampler
xsmp vinp vinn busp busn smp_g smp_gb vrefp vss rimsar_sampler

* capacitor DAC
xdac topp topn busp busn vrefp vcm top_g top_gb vc_g vc_gb bs9_g bs9_gb bs8_g bs8_gb
+ bs7_g bs7_gb bs6_g bs6_gb bs5_g bs5_gb bs4_g bs4_gb bs3_g bs3_gb bs2_g bs2_gb bs1_g
+ bs1_gb up9_g up9_gb up8_g up8_gb up7_g up7_gb up6_g up6_gb up5_g up5_gb up4_g up4_gb
+ up3_g up3_gb up2_g up2_gb up1_g up1_gb dn9_g dn9_gb dn8_g dn8_gb dn7_g dn7_gb dn6_g
+ dn6_gb dn5_g dn5_gb dn4_g dn4_gb dn3_g dn3_gb dn2_g dn2_gb dn1_g dn1_gb vdda vss
+ rimsar_dac

* switch drivers
xdrv smp top vc bs9 bs8 bs7 bs6 bs5 bs4 bs3 bs2 bs1 up9 up8 up7 up6 up5 up4 up3
+ up2 up1 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 smp_g smp_gb top_g top_gb vc_g vc_gb
+ bs9_g bs9_gb bs8_g bs8_gb bs7_g bs7_gb bs6_g bs6_gb bs5_g bs5_gb bs4_g bs4_gb bs3_g
+ bs3_gb bs2_g bs2_gb bs1_g bs1_gb up9_g up9_gb up8_g up8_gb up7_g up7_gb up6_g up6_gb
+ up5_g up5_gb up4_g up4_gb up3_g up3_gb up2_g up2_gb up1_g up1_gb dn9_g dn9_gb dn8_g
+ dn8_gb dn7_g dn7_gb dn6_g dn6_gb dn5_g dn5_gb dn4_g dn4_gb dn3_g dn3_gb dn2_g dn2_gb
+ dn1_g dn1_gb vdda vss rimsar_drivers

* comparator
* Bottom-plate sampling inverts the input, so topn drives the positive input.
xcmp topn topp clk cmp_en q qb vdda vdda vdda vss rimsar_comparator
.ends rimsar_analog
