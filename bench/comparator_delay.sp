* rimsar comparator clock to output
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* top plates cm from the reset level, 2 dv apart, the sign changing each cycle
.param cm=0
vip_src vip_s 0 pwl(0 {1+cm+dv} 40n {1+cm+dv} 42n {1+cm-dv})
rinp vip_s inp_b 100
Xdac_p inp inp_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512
rinp_dc inp_b inp 1g
vin_src vin_s 0 pwl(0 {1+cm-dv} 40n {1+cm-dv} 42n {1+cm+dv})
rinn vin_s inn_b 100
Xdac_n inn inn_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512
rinn_dc inn_b inn 1g

* clock and enable from the logic rail into the comparator's clock gate
vclk clk_s 0 pulse(0 {vddd} 10n 0.2n 0.2n 31.05n 62.5n)
rclk clk_s clk 50
ven en_s 0 {vddd}
ren en_s cmp_en 50

xcmp inp inn clk cmp_en q qb vdda vdda vdda 0 rimsar_comparator

* SR outputs to the logic rail
xinv_q q 0 0 vddd vddd q_l sky130_fd_sc_hd__inv_1
xinv_qb qb 0 0 vddd vddd qb_l sky130_fd_sc_hd__inv_1
cw_q q 0 2f
cw_qb qb 0 2f

.control
save v(clk) v(q) v(qb) v(vdda) v(vddd)
tran 0.01n 105n

* the second comparison turns q from high to low
meas tran supply find v(vdda) at=1n
let half = supply / 2
meas tran q_first find v(q) at=40n
meas tran logic find v(vddd) at=1n
let clk_half = logic / 2
meas tran clk_rise when v(clk)=clk_half rise=2
meas tran q_fall when v(q)=half fall=1 from=70n
let delay_ns = (q_fall - clk_rise) * 1e9
echo "q_first = $&q_first"
echo "delay_ns = $&delay_ns"
.endc
.end
