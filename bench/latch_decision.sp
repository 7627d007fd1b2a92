* rimsar latch decision time
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* preamp outputs: both fall by 0.62 V in 5 ns, dip 5 mV further than din
vdip dip_s 0 pwl(0 {vdd} 10.1n {vdd} 15.1n {vdd - 0.6225})
rdip dip_s dip 50
vdin din_s 0 pwl(0 {vdd} 10.1n {vdd} 15.1n {vdd - 0.6175})
rdin din_s din 50

* reset clock, falling when the preamp starts
vclkb clkb_s 0 pulse({vdd} 0 10n 0.2n 0.2n 31.05n 62.5n)
rclkb clkb_s clkb 50

xlat dip din clkb q qb lp ln lpb lnb vdda 0 rimsar_latch

* SR outputs to the logic rail
xinv_q q 0 0 vddd vddd q_l sky130_fd_sc_hd__inv_1
xinv_qb qb 0 0 vddd vddd qb_l sky130_fd_sc_hd__inv_1
cw_q q 0 2f
cw_qb qb 0 2f

.control
save v(clkb) v(lpb) v(lnb) v(q) v(qb) v(vdda)
tran 0.01n 40n

* dip falls further, so lp wins and lpb falls
meas tran supply find v(vdda) at=1n
let half = supply / 2
meas tran clkb_fall when v(clkb)=half fall=1
meas tran lpb_fall when v(lpb)=half fall=1
let decision_ns = (lpb_fall - clkb_fall) * 1e9
echo "decision_ns = $&decision_ns"
.endc
.end
