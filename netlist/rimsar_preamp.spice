* rimsar dynamic-bias preamp
.subckt rimsar_preamp inp inn dip din tail clk clkb lpb lnb vdda vss

* input pair
Xm1 xp inp cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=11.16 $ W L 10 um2 for 2.5 mV offset sigma; drawn as fingers with shared drains
Xm2 xn inn cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=11.16 $ W L 10 um2 for 2.5 mV offset sigma; drawn as fingers with shared drains

* decision cut
* Once the latch has decided, lpb or lnb falls and opens both drain paths, so dip and
* din stop discharging. Without the cut they fell a further 0.2 V through the rest of
* the high phase, which cost about 12 fJ and bought no gain.
Xk1p dip lpb yp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; lvt keeps the pair saturated at ss_cold
Xk2p yp lnb xp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; lvt keeps the pair saturated at ss_cold
Xk1n din lnb yn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of the p side
Xk2n yn lpb xn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of the p side

* drain equaliser
* xp and xn recharge through the cut devices below threshold, so without this switch
* they kept the previous decision (1.21 V against 1.53 V) and moved the threshold by mV.
Xm15 xp clk xn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt: a regular PMOS at 1.0 V from a 1.5 V rail left 1.5 mV of memory on the drawn comparator at ss_cold; minimum width, since its overlap kicks xp and xn up at the clock edge

* tail switch and tail capacitor
Xm3a cs clk tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, limits the starting current; a 2 um switch slowed the kick but left decisions unsettled on the drawn comparator
Xm3b tail clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties the tail in under 1 ns
Xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF; sets the decision at ss_cold near 9 ns, and each fF costs about 1.3 fJ at tt

* precharge
Xm4 dip clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load
Xm5 din clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light clock load

* load capacitance
Xcpp dip vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.8 fF; with the wider latch gates and the routes C_P near 11 fF for 0.4 mV noise
Xcpn din vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.8 fF; with the wider latch gates and the routes C_P near 11 fF for 0.4 mV noise
.ends rimsar_preamp
