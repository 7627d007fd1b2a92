* rimsar input path tracking

* one sampler, DAC and driver set with its own source impedances
.subckt track_copy smp top vc bs up dn vdda params: vin=0.5
vsrcp inp_src 0 {vin}
vsrcn inn_src 0 {1.0-vin}
rinp inp_src vinp 100
rinn inn_src vinn 100
vrefp_src ref_src 0 1.0
rrefp ref_src vrefp 50
vvcm_src cm_src 0 0.5
rvcm cm_src vcm 50

xsmp vinp vinn busp busn smp_g smp_gb vrefp 0 rimsar_sampler
xdac topp topn busp busn vrefp vcm top_g top_gb vc_g vc_gb
+ bs9_g bs9_gb bs8_g bs8_gb bs7_g bs7_gb bs6_g bs6_gb bs5_g bs5_gb bs4_g bs4_gb
+ bs3_g bs3_gb bs2_g bs2_gb bs1_g bs1_gb up9_g up9_gb up8_g up8_gb up7_g up7_gb
+ up6_g up6_gb up5_g up5_gb up4_g up4_gb up3_g up3_gb up2_g up2_gb up1_g up1_gb
+ dn9_g dn9_gb dn8_g dn8_gb dn7_g dn7_gb dn6_g dn6_gb dn5_g dn5_gb dn4_g dn4_gb
+ dn3_g dn3_gb dn2_g dn2_gb dn1_g dn1_gb vdda 0 rimsar_dac
xdrv smp top vc bs bs bs bs bs bs bs bs bs up up up up up up up up up
+ dn dn dn dn dn dn dn dn dn
+ smp_g smp_gb top_g top_gb vc_g vc_gb bs9_g bs9_gb bs8_g bs8_gb bs7_g bs7_gb
+ bs6_g bs6_gb bs5_g bs5_gb bs4_g bs4_gb bs3_g bs3_gb bs2_g bs2_gb bs1_g bs1_gb
+ up9_g up9_gb up8_g up8_gb up7_g up7_gb up6_g up6_gb up5_g up5_gb up4_g up4_gb
+ up3_g up3_gb up2_g up2_gb up1_g up1_gb dn9_g dn9_gb dn8_g dn8_gb dn7_g dn7_gb
+ dn6_g dn6_gb dn5_g dn5_gb dn4_g dn4_gb dn3_g dn3_gb dn2_g dn2_gb dn1_g dn1_gb
+ vdda 0 rimsar_drivers
.ends track_copy

* supplies
vdda vdda 0 {vdd}

* controls
* The previous conversion ends with every bit down (or up) and the top plates
* back at vrefp, the state that a full-scale input leaves. Its bits float from
* 50 ns, cycle 0 of the new conversion starts at 62.5 ns, and top opens at
* rising 4 (312.5 ns).
vsmp smp 0 pwl(0 0 93.75n 0 93.95n {vddd} 343.75n {vddd} 343.95n 0)
vtop top 0 pwl(0 {vddd} 10n {vddd} 10.2n 0 62.5n 0 62.7n {vddd} 312.5n {vddd} 312.7n 0)
vvc vc 0 pwl(0 {vddd} 62.5n {vddd} 62.7n 0)
vbs bs 0 pwl(0 0 62.5n 0 62.7n {vddd})
vup up 0 pwl(0 {vddd} 50n {vddd} 50.2n 0)
vdn dn 0 pwl(0 {vddd} 50n {vddd} 50.2n 0)
vnone none 0 0

* levels, from plates left down (1 to 6) and up (7 to 12)
xc1 smp top vc bs none dn vdda track_copy vin=0.0
xc2 smp top vc bs none dn vdda track_copy vin=0.2
xc3 smp top vc bs none dn vdda track_copy vin=0.5
xc4 smp top vc bs none dn vdda track_copy vin=0.7
xc5 smp top vc bs none dn vdda track_copy vin=0.9
xc6 smp top vc bs none dn vdda track_copy vin=1.0
xc7 smp top vc bs up none vdda track_copy vin=0.0
xc8 smp top vc bs up none vdda track_copy vin=0.2
xc9 smp top vc bs up none vdda track_copy vin=0.5
xc10 smp top vc bs up none vdda track_copy vin=0.7
xc11 smp top vc bs up none vdda track_copy vin=0.9
xc12 smp top vc bs up none vdda track_copy vin=1.0

.control
* save the sources, plates and buses of every copy
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  save xc{$k}.inp_src xc{$k}.inn_src xc{$k}.busp xc{$k}.busn xc{$k}.topp xc{$k}.topn
  foreach n 9 8 7 6 5 4 3 2 1
    save xc{$k}.xdac.bp$n xc{$k}.xdac.bn$n
  end
end

* stop exactly where top opens
option klu
tran 1n 312.5n

* write each copy for scripts/input_path.py
set wr_singlescale
set wr_vecnames
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  wrdata copy{$k}.txt v(xc{$k}.inp_src) v(xc{$k}.inn_src)
+ v(xc{$k}.xdac.bp9) v(xc{$k}.xdac.bp8) v(xc{$k}.xdac.bp7) v(xc{$k}.xdac.bp6) v(xc{$k}.xdac.bp5)
+ v(xc{$k}.xdac.bp4) v(xc{$k}.xdac.bp3) v(xc{$k}.xdac.bp2) v(xc{$k}.xdac.bp1) v(xc{$k}.busp) v(xc{$k}.topp)
+ v(xc{$k}.xdac.bn9) v(xc{$k}.xdac.bn8) v(xc{$k}.xdac.bn7) v(xc{$k}.xdac.bn6) v(xc{$k}.xdac.bn5)
+ v(xc{$k}.xdac.bn4) v(xc{$k}.xdac.bn3) v(xc{$k}.xdac.bn2) v(xc{$k}.xdac.bn1) v(xc{$k}.busn) v(xc{$k}.topn)
end
.endc

.end
