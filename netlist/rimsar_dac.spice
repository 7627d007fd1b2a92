* rimsar capacitor DAC
.subckt rimsar_dac
+ topp topn busp busn vrefp vcm top_g top_gb vc_g vc_gb bs9_g bs9_gb
+ bs8_g bs8_gb bs7_g bs7_gb bs6_g bs6_gb bs5_g bs5_gb bs4_g bs4_gb bs3_g bs3_gb
+ bs2_g bs2_gb bs1_g bs1_gb up9_g up9_gb up8_g up8_gb up7_g up7_gb up6_g up6_gb
+ up5_g up5_gb up4_g up4_gb up3_g up3_gb up2_g up2_gb up1_g up1_gb dn9_g dn9_gb
+ dn8_g dn8_gb dn7_g dn7_gb dn6_g dn6_gb dn5_g dn5_gb dn4_g dn4_gb dn3_g dn3_gb
+ dn2_g dn2_gb dn1_g dn1_gb vdda vss

* P side array
Xcp9 topp bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256
Xcp8 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128
Xcp7 topp bp7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 mult=64
Xcp6 topp bp6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32
Xcp5 topp bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
Xcp4 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
Xcp3 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
Xcp2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
Xcp1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
Xcp0 topp busp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1  $ dummy unit, stays on the bus

* P side bit switches
* The vrefp switches' n-well is on vrefp. On vdda it weakened them at 1.8 V while the
* vss switches grew stronger, which turned the comparator's kick differential. Bottom
* plates stay between vss and vrefp, so their junctions to that well never conduct.
* Bit 9's bus-gate PMOS sit in the same vrefp well. On vdda the body bias left them
* weakest at about 0.6 of full scale at ss, 1.5 V, 0 C, where the sampled value lagged
* a moving input most. The other bits' bus-gate PMOS stay on vdda, because their gate
* edge at the start of their own comparison couples through the well into vrefp, which
* then holds one side's MSB, and the top plates took a 1.8 mV differential step.
Xrp9 bp9 up9_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ MSB step settles in 20 ns at ss_cold
Xgp9 bp9 dn9_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances the comparator kick between tt and ff, 85 C, 1.5 V
Xsp9n bp9 bs9_g busp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 3x the first cut, for the lag at ss_cold near Nyquist
Xsp9p bp9 bs9_gb busp vrefp sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 4x the first cut, so the lvt PMOS carries mid-scale at ss_cold
cw_bp9 bp9 vss 8f  $ wire to the bottom plate
Xrp8 bp8 up8_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ scaled with the bit
Xgp8 bp8 dn8_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled with the bit
Xsp8n bp8 bs8_g busp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ scaled with the bit
Xsp8p bp8 bs8_gb busp vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ scaled with the bit
cw_bp8 bp8 vss 4f  $ wire to the bottom plate
Xrp7 bp7 up7_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ scaled with the bit
Xgp7 bp7 dn7_g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ scaled with the bit
Xsp7n bp7 bs7_g busp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ scaled with the bit
Xsp7p bp7 bs7_gb busp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ scaled with the bit
cw_bp7 bp7 vss 2f  $ wire to the bottom plate
Xrp6 bp6 up6_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ scaled with the bit
Xgp6 bp6 dn6_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ scaled with the bit by length
Xsp6n bp6 bs6_g busp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ scaled with the bit
Xsp6p bp6 bs6_gb busp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ scaled with the bit
cw_bp6 bp6 vss 1f  $ wire to the bottom plate
Xrp5 bp5 up5_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ scaled with the bit
Xgp5 bp5 dn5_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ scaled with the bit by length
Xsp5n bp5 bs5_g busp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ scaled with the bit
Xsp5p bp5 bs5_gb busp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ scaled with the bit
cw_bp5 bp5 vss 0.5f  $ wire to the bottom plate
Xrp4 bp4 up4_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ scaled with the bit
Xgp4 bp4 dn4_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ scaled with the bit by length
Xsp4n bp4 bs4_g busp vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ scaled with the bit
Xsp4p bp4 bs4_gb busp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled with the bit
cw_bp4 bp4 vss 0.5f  $ wire to the bottom plate
Xrp3 bp3 up3_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xgp3 bp3 dn3_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ length capped at 2 um
Xsp3n bp3 bs3_g busp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xsp3p bp3 bs3_gb busp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled with the bit
cw_bp3 bp3 vss 0.5f  $ wire to the bottom plate
Xrp2 bp2 up2_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xgp2 bp2 dn2_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ length capped at 2 um
Xsp2n bp2 bs2_g busp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xsp2p bp2 bs2_gb busp vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ scaled with the bit
cw_bp2 bp2 vss 0.5f  $ wire to the bottom plate
Xrp1 bp1 up1_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xgp1 bp1 dn1_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ length capped at 2 um
Xsp1n bp1 bs1_g busp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xsp1p bp1 bs1_gb busp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
cw_bp1 bp1 vss 0.5f  $ wire to the bottom plate

* P side bus and top plate
Xvcpn busp vc_g vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 130 ohm at vcm, ss_cold
Xvcpp busp vc_gb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 130 ohm at vcm, ss_cold
Xtpn topp top_g vrefp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ pulls a plate below vrefp back up
Xtpp topp top_gb vrefp vdda sky130_fd_pr__pfet_01v8 w=100 l=0.2 ad=29 as=29 pd=200.6 ps=200.6  $ regular Vt, so a plate at 1.5 V holds at ff, 85 C; 2 kohm at 1.0 V, ss_cold
cw_busp busp vss 150f  $ wire along the bus
cw_topp topp vss 50f  $ wire to the comparator

* N side array
Xcn9 topn bn9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256
Xcn8 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128
Xcn7 topn bn7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 mult=64
Xcn6 topn bn6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32
Xcn5 topn bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
Xcn4 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
Xcn3 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
Xcn2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
Xcn1 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
Xcn0 topn busn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1  $ dummy unit, stays on the bus

* N side bit switches
* n-wells of the vrefp switches and bit 9's bus gates on vrefp, as on the P side
Xrn9 bn9 dn9_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ MSB step settles in 20 ns at ss_cold
Xgn9 bn9 up9_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ balances the comparator kick between tt and ff, 85 C, 1.5 V
Xsn9n bn9 bs9_g busn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 3x the first cut, for the lag at ss_cold near Nyquist
Xsn9p bn9 bs9_gb busn vrefp sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 4x the first cut, so the lvt PMOS carries mid-scale at ss_cold
cw_bn9 bn9 vss 8f  $ wire to the bottom plate
Xrn8 bn8 dn8_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ scaled with the bit
Xgn8 bn8 up8_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled with the bit
Xsn8n bn8 bs8_g busn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ scaled with the bit
Xsn8p bn8 bs8_gb busn vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ scaled with the bit
cw_bn8 bn8 vss 4f  $ wire to the bottom plate
Xrn7 bn7 dn7_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ scaled with the bit
Xgn7 bn7 up7_g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ scaled with the bit
Xsn7n bn7 bs7_g busn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ scaled with the bit
Xsn7p bn7 bs7_gb busn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ scaled with the bit
cw_bn7 bn7 vss 2f  $ wire to the bottom plate
Xrn6 bn6 dn6_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ scaled with the bit
Xgn6 bn6 up6_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ scaled with the bit by length
Xsn6n bn6 bs6_g busn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ scaled with the bit
Xsn6p bn6 bs6_gb busn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ scaled with the bit
cw_bn6 bn6 vss 1f  $ wire to the bottom plate
Xrn5 bn5 dn5_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ scaled with the bit
Xgn5 bn5 up5_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ scaled with the bit by length
Xsn5n bn5 bs5_g busn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ scaled with the bit
Xsn5p bn5 bs5_gb busn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ scaled with the bit
cw_bn5 bn5 vss 0.5f  $ wire to the bottom plate
Xrn4 bn4 dn4_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ scaled with the bit
Xgn4 bn4 up4_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ scaled with the bit by length
Xsn4n bn4 bs4_g busn vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ scaled with the bit
Xsn4p bn4 bs4_gb busn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled with the bit
cw_bn4 bn4 vss 0.5f  $ wire to the bottom plate
Xrn3 bn3 dn3_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xgn3 bn3 up3_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ length capped at 2 um
Xsn3n bn3 bs3_g busn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xsn3p bn3 bs3_gb busn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled with the bit
cw_bn3 bn3 vss 0.5f  $ wire to the bottom plate
Xrn2 bn2 dn2_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xgn2 bn2 up2_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ length capped at 2 um
Xsn2n bn2 bs2_g busn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xsn2p bn2 bs2_gb busn vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ scaled with the bit
cw_bn2 bn2 vss 0.5f  $ wire to the bottom plate
Xrn1 bn1 dn1_gb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xgn1 bn1 up1_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ length capped at 2 um
Xsn1n bn1 bs1_g busn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
Xsn1p bn1 bs1_gb busn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
cw_bn1 bn1 vss 0.5f  $ wire to the bottom plate

* N side bus and top plate
Xvcnn busn vc_g vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 130 ohm at vcm, ss_cold
Xvcnp busn vc_gb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 130 ohm at vcm, ss_cold
Xtnn topn top_g vrefp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ pulls a plate below vrefp back up
Xtnp topn top_gb vrefp vdda sky130_fd_pr__pfet_01v8 w=100 l=0.2 ad=29 as=29 pd=200.6 ps=200.6  $ regular Vt, so a plate at 1.5 V holds at ff, 85 C; 2 kohm at 1.0 V, ss_cold
cw_busn busn vss 150f  $ wire along the bus
cw_topn topn vss 50f  $ wire to the comparator

.ends rimsar_dac
