* rimsar comparator energy per comparison

* supplies, one source per share
vpre vdda_pre 0 {vdd}
vlat vdda_lat 0 {vdd}
vcg vdda_cg 0 {vdd}
vddd vddd 0 {vddd}

* reference and top-plate switches
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 50
vtop top_s 0 pwl(0 {vdd} 8n {vdd} 8.2n 0)
rtop top_s top_g 50
vtopb topb_s 0 pwl(0 0 8n 0 8.2n {vdd})
rtopb topb_s top_gb 50
Xtop_np inp top_g vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtop_pp inp top_gb vrefp vdda_pre sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtop_nn inn top_g vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtop_pn inn top_gb vrefp vdda_pre sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input, 1 mV differential, each input the top plate of one DAC side
vip_src vip_s 0 pwl(0 0.5 10n 0.5 10.2n 0.5005)
rip vip_s vip_b 100
Xdac_p inp vip_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512
vin_src vin_s 0 pwl(0 0.5 10n 0.5 10.2n 0.4995)
rin vin_s vin_b 100
Xdac_n inn vin_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512

* clock through the drivers' clock gate
vclk clk_s 0 pulse(0 {vddd} 20n 0.2n 0.2n 31.05n 62.5n)
rclk clk_s clk 50
ven en_s 0 {vddd}
ren en_s cmp_en 50
xdrv 0 0 0 cmp_en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk nc_smp_g
+ nc_smp_gb nc_top_g nc_top_gb nc_vc_g nc_vc_gb nc_bs9_g nc_bs9_gb nc_bs8_g nc_bs8_gb
+ nc_bs7_g nc_bs7_gb nc_bs6_g nc_bs6_gb nc_bs5_g nc_bs5_gb nc_bs4_g nc_bs4_gb nc_bs3_g
+ nc_bs3_gb nc_bs2_g nc_bs2_gb nc_bs1_g nc_bs1_gb nc_up9_g nc_up9_gb nc_up8_g nc_up8_gb
+ nc_up7_g nc_up7_gb nc_up6_g nc_up6_gb nc_up5_g nc_up5_gb nc_up4_g nc_up4_gb nc_up3_g
+ nc_up3_gb nc_up2_g nc_up2_gb nc_up1_g nc_up1_gb nc_dn9_g nc_dn9_gb nc_dn8_g nc_dn8_gb
+ nc_dn7_g nc_dn7_gb nc_dn6_g nc_dn6_gb nc_dn5_g nc_dn5_gb nc_dn4_g nc_dn4_gb nc_dn3_g
+ nc_dn3_gb nc_dn2_g nc_dn2_gb nc_dn1_g nc_dn1_gb cmp_clk cmp_clkb vdda_cg 0 rimsar_drivers

* comparator, preamp and latch on their own supplies
xpre inp inn dip din cmp_clk cmp_clkb vdda_pre 0 rimsar_preamp
xlat dip din cmp_clkb q qb vdda_lat 0 rimsar_latch

* SR outputs to the logic rail
xinv_q q 0 0 vddd vddd q_l sky130_fd_sc_hd__inv_1
xinv_qb qb 0 0 vddd vddd qb_l sky130_fd_sc_hd__inv_1
cw_q q 0 2f $ wire to the logic
cw_qb qb 0 2f $ wire to the logic

.control
save v(vdda_pre) v(xpre.tail) i(vpre) i(vlat) i(vcg)
tran 0.05n 400n

* integrate the charge of each share over four comparisons
meas tran q_pre integ i(vpre) from=135n to=385n
meas tran q_lat integ i(vlat) from=135n to=385n
meas tran q_cg integ i(vcg) from=135n to=385n
let vsup = mean(v(vdda_pre))
let preamp_fj = -q_pre*vsup/4*1e15
let latch_fj = -q_lat*vsup/4*1e15
let clock_fj = -q_cg*vsup/4*1e15
let energy_fj = preamp_fj + latch_fj + clock_fj

* sample the tail at each clock rising edge, largest distance from vss
meas tran tail_1 find v(xpre.tail) at=82.6n
meas tran tail_2 find v(xpre.tail) at=145.1n
meas tran tail_3 find v(xpre.tail) at=207.6n
meas tran tail_4 find v(xpre.tail) at=270.1n
meas tran tail_5 find v(xpre.tail) at=332.6n
let tail_max = abs(tail_1)
if abs(tail_2) > tail_max
  let tail_max = abs(tail_2)
end
if abs(tail_3) > tail_max
  let tail_max = abs(tail_3)
end
if abs(tail_4) > tail_max
  let tail_max = abs(tail_4)
end
if abs(tail_5) > tail_max
  let tail_max = abs(tail_5)
end
let tail_reset_mv = tail_max*1e3

echo "energy_fj = $&energy_fj"
echo "preamp_fj = $&preamp_fj"
echo "latch_fj = $&latch_fj"
echo "clock_fj = $&clock_fj"
echo "tail_reset_mv = $&tail_reset_mv"
.endc
.end
