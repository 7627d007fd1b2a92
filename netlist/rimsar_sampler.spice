* rimsar input sampler
.subckt rimsar_sampler vinp vinn busp busn smp_g smp_gb vrefp vss

* The PMOS n-wells sit on vrefp, above every input and bus level. On vdda the body bias
* weakened them most at about 0.6 of full scale, where the lag distorted a fast input.

* P input
Xsp_n vinp smp_g busp vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ 2x the first cut, carries the input below 0.6 V
Xsp_p vinp smp_gb busp vrefp sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 ad=62.64 as=62.64 pd=432.58 ps=432.58  $ 3x the first cut, for the lag at ss_cold near Nyquist

* N input
Xsn_n vinn smp_g busn vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ 2x the first cut, carries the input below 0.6 V
Xsn_p vinn smp_gb busn vrefp sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 ad=62.64 as=62.64 pd=432.58 ps=432.58  $ 3x the first cut, for the lag at ss_cold near Nyquist
.ends rimsar_sampler
