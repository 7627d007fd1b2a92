* rimsar DAC settling after the first two moves

.include $ROOT/netlist/rimsar_comparator.spice
.include $ROOT/netlist/rimsar_analog.spice

* supplies
vdda vdda 0 {vdd}

* balanced input and references, one set for each copy
vsrcp inp_src 0 0.5
vsrcn inn_src 0 0.5
vrefp_src ref_src 0 1.0
vvcm_src cm_src 0 0.5
rinp_msb inp_src vinp_msb 100
rinn_msb inn_src vinn_msb 100
rrefp_msb ref_src vrefp_msb 50
rvcm_msb cm_src vcm_msb 50
rinp_next inp_src vinp_next 100
rinn_next inn_src vinn_next 100
rrefp_next ref_src vrefp_next 50
rvcm_next cm_src vcm_next 50

* controls
* The run starts 10 ns before rising 4 with the array tracking the balanced
* input, so rising 4 is at 10 ns and falling 6 at 166.25 ns. The comparator
* resolves in cycles 6 and 7 as in a conversion, and its decisions are not used.
vclk clk_src 0 pulse(0 {vddd} 10n 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 50
vsmp smp 0 pwl(0 {vddd} 41.25n {vddd} 41.45n 0)
vtop top 0 pwl(0 {vddd} 10n {vddd} 10.2n 0)
vvc vc 0 pwl(0 0 72.5n 0 72.7n {vddd})
ven cmp_en 0 pwl(0 0 103.75n 0 103.95n {vddd})
vbs9 bs9 0 pwl(0 {vddd} 135n {vddd} 135.2n 0)
vbs8 bs8 0 pwl(0 {vddd} 197.5n {vddd} 197.7n 0)
vbs bs 0 {vddd}
vup9 up9 0 pwl(0 0 166.25n 0 166.45n {vddd})
vdn8 dn8 0 pwl(0 0 228.75n 0 228.95n {vddd})
vnone none 0 0

* MSB move alone
xmsb vinp_msb vinn_msb vrefp_msb vcm_msb clk smp top vc cmp_en
+ bs9 bs bs bs bs bs bs bs bs up9 none none none none none none none none
+ none none none none none none none none none q_msb qb_msb vdda 0 rimsar_analog

* MSB followed by bit 8
xnext vinp_next vinn_next vrefp_next vcm_next clk smp top vc cmp_en
+ bs9 bs8 bs bs bs bs bs bs bs up9 none none none none none none none none
+ none dn8 none none none none none none none q_next qb_next vdda 0 rimsar_analog

.control
save xmsb.topp xmsb.topn xnext.topp xnext.topn

* settle five cycles past the bit 8 move
* The comparator's input capacitance follows the clock, so the settled value
* is taken at the same clock phase as the 20 ns value.
option klu
tran 0.2n 562n

* write the top plates for scripts/dac_step.py
set wr_singlescale
set wr_vecnames
wrdata top_plates.txt v(xmsb.topp) v(xmsb.topn) v(xnext.topp) v(xnext.topn)
.endc

.end
