* rimsar input sampler
.subckt rimsar_sampler vinp vinn busp busn smp_g smp_gb vdda vss

* P input
Xsp_n vinp smp_g busp vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ carries the input below 0.7 V
Xsp_p vinp smp_gb busp vdda sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ 420 ohm worst at 0.8 V, ss_cold

* N input
Xsn_n vinn smp_g busn vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ carries the input below 0.7 V
Xsn_p vinn smp_gb busn vdda sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ 420 ohm worst at 0.8 V, ss_cold
.ends rimsar_sampler
