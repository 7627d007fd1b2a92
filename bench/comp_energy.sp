* rimsar comparator energy per comparison
.include $ROOT/netlist/rimsar_comparator.spice

* supplies: the comparator, the clock gate and the reference drivers on their own
vcmp vdda_cmp 0 {vdd}
vcg vdda_cg 0 {vdd}
vref vdda_ref 0 {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference and top-plate switches
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 50
vtop top_s 0 pwl(0 {vdd} 8n {vdd} 8.2n 0)
rtop top_s top_g 50
vtopb topb_s 0 pwl(0 0 8n 0 8.2n {vdd})
rtopb topb_s top_gb 50
Xtop_np inp top_g vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtop_pp inp top_gb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtop_nn inn top_g vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtop_pn inn top_gb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

* reference drivers, clock gate idle
* With cmp_en and clk low this copy draws only the block's leakage, which the post
* script subtracts from the charge of the clocked copy to leave the clock gate's own.
xdrv_ref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 nr_smp_g
+ nr_smp_gb nr_top_g nr_top_gb nr_vc_g nr_vc_gb nr_bs9_g nr_bs9_gb nr_bs8_g nr_bs8_gb
+ nr_bs7_g nr_bs7_gb nr_bs6_g nr_bs6_gb nr_bs5_g nr_bs5_gb nr_bs4_g nr_bs4_gb nr_bs3_g
+ nr_bs3_gb nr_bs2_g nr_bs2_gb nr_bs1_g nr_bs1_gb nr_up9_g nr_up9_gb nr_up8_g nr_up8_gb
+ nr_up7_g nr_up7_gb nr_up6_g nr_up6_gb nr_up5_g nr_up5_gb nr_up4_g nr_up4_gb nr_up3_g
+ nr_up3_gb nr_up2_g nr_up2_gb nr_up1_g nr_up1_gb nr_dn9_g nr_dn9_gb nr_dn8_g nr_dn8_gb
+ nr_dn7_g nr_dn7_gb nr_dn6_g nr_dn6_gb nr_dn5_g nr_dn5_gb nr_dn4_g nr_dn4_gb nr_dn3_g
+ nr_dn3_gb nr_dn2_g nr_dn2_gb nr_dn1_g nr_dn1_gb nr_cmp_clk nr_cmp_clkb vdda_ref 0
+ rimsar_drivers

* comparator on its own supply
xcmp inp inn cmp_clk cmp_clkb q qb vdda_cmp 0 rimsar_comparator

* SR outputs to the logic rail
xinv_q q 0 0 vddd vddd q_l sky130_fd_sc_hd__inv_1
xinv_qb qb 0 0 vddd vddd qb_l sky130_fd_sc_hd__inv_1
cw_q q 0 2f $ wire to the logic
cw_qb qb 0 2f $ wire to the logic

.control
save v(clk) v(xcmp.tail) i(vcmp) i(vcg) i(vref)
tran 0.05n 400n

* integrate each supply's charge over four comparisons
meas tran q_cmp integ i(vcmp) from=135n to=385n
meas tran q_cg integ i(vcg) from=135n to=385n
meas tran q_ref integ i(vref) from=135n to=385n
echo "# name charge_c" > charges.txt
echo "comparisons 4" >> charges.txt
echo "comparator $&q_cmp" >> charges.txt
echo "clock_gate $&q_cg" >> charges.txt
echo "reference $&q_ref" >> charges.txt

* write the clock and the tail for the reset check
set wr_singlescale
set wr_vecnames
wrdata tail.txt v(clk) v(xcmp.tail)
.endc
.end
