* rimsar preamp output drop against the latch input threshold
vdda vdda 0 {vdd}

* top plates at the reset level, each on its DAC side
vcm_src cm_s 0 1.0
rinp cm_s inp_b 100
Xdac_p inp inp_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512
rinn cm_s inn_b 100
Xdac_n inn inn_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512
rinp_dc inp_b inp 1g
rinn_dc inn_b inn 1g

* comparator clocks on the analog rail
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
rclk clk_s clk 50
vclkb clkb_s 0 pulse({vdd} 0 10n 0.2n 0.2n 31.05n 62.5n)
rclkb clkb_s clkb 50

xpre inp inn dip din tail clk clkb vdda 0 rimsar_preamp

* the latch's input devices as the load
Xload_p vdda dip vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_n vdda din vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold reference: a latch input device, source and body at vdda, drain at vdda/2
vref_g ref_g 0 {vdd - 0.45}
vref_d ref_d 0 {vdd / 2}
Xref ref_d ref_g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(dip) v(din) v(vdda) @m.xref.msky130_fd_pr__pfet_01v8_lvt[vth]
tran 0.05n 166n

* drop just before the third falling edge, without a decision cut
* The first comparison starts from the operating point, not from a reset, so the
* third one is measured.
meas tran dip_end find v(dip) at=165.5n
meas tran din_end find v(din) at=165.5n
meas tran supply find v(vdda) at=165.5n
meas tran vth_raw find @m.xref.msky130_fd_pr__pfet_01v8_lvt[vth] at=165.5n
let drop_v = supply - (dip_end + din_end) / 2
let vth_v = abs(vth_raw)
let margin_v = drop_v - vth_v
echo "drop_v = $&drop_v"
echo "vth_v = $&vth_v"
echo "margin_v = $&margin_v"
.endc
.end
