* rimsar dynamic-bias preamp
.subckt rimsar_preamp inp inn dip din clk clkb vdda vss

* input pair
Xm1 dip inp cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W L 10 um2, 2.5 mV pair offset sigma
Xm2 din inn cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W L 10 um2, 2.5 mV pair offset sigma

* tail switch and tail capacitor
Xm3a cs clk tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, limits the starting current
Xm3b tail clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties the tail in under 1 ns
Xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ 66 fF, C_TAIL / C_P near 3 for a 0.7 V drop at ss_cold

* precharge
Xm4 dip clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load
Xm5 din clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load

* load capacitance
Xcpp dip vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF, with the parasitics C_P near 22 fF for the noise bound
Xcpn din vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF, with the parasitics C_P near 22 fF for the noise bound
cw_dip dip vss 3f $ wire to the latch
cw_din din vss 3f $ wire to the latch
.ends rimsar_preamp
