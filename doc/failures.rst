Design failures
===============

Each entry is a failure met while building rimsar, with its cause and the fix that is now in the design or its benches.

Comparator
----------

Offset that followed the previous decision
   The first SR latch was two NOR gates driven straight from the latch nodes. The held state loaded lp and ln unequally, which gave about 0.35 mV of offset that moved with the previous decision. The latch nodes now drive two minimum inverters that start every comparison in the same state, and the SR latch is made of NAND gates.

First comparison after the operating point
   The first comparison of a transient starts from the operating point, not from a reset, and gave a different answer from later ones. comp_mismatch now makes every trial the second of two comparisons.

Latch energy of 61 fJ
   cmp_clk and cmp_clkb overlapped, so the latch reset fought the regenerating pair. The latch input pair was narrowed to 1 um, which brought the latch and SR share to 46 fJ.

Slow decision at ss_cold
   With wide latch inputs, lp and ln rose together for about 6 ns before they separated. Narrower inputs and lvt cross-coupled devices let the preamp gain for longer, and the decision at ss_cold is now 9.6 to 12.3 ns.

Drain nodes that kept the previous decision
   With the decision cut between the pair's drains and dip and din, xp and xn recharged in reset only through the cut devices below threshold. They kept the previous decision (1.21 V against 1.53 V) and moved the threshold by millivolts. Xm15 now shorts xp and xn in every reset phase.

Latch source nodes that kept the previous decision
   sp and sn float in reset. After a run of one-sided decisions they sat at 0.30 to 0.41 V and differed by up to 107 mV, which moved the threshold. Xm14 shorts them in reset.

Regular cross-coupled PMOS at ss_cold
   With pfet_01v8 in the cross-coupled PMOS pair, the latch did not regenerate while sp and sn were still low at ss_cold. Xm8 and Xm9 are now lvt.

Energy of the drawn comparator (open)
   Three attempts before the drawing, each measured with comp_energy at tt. (1) Decision cut and the clock gate cut to minimum devices: 128 fJ on the schematic with estimated wire loads of 1 to 3 fF a net. (2) The first drawing, each device in its own guard ring with m2 channels between the rows: 219.1 fJ on the extracted comparator. (3) A tighter redraw of the same rows: 223.4 fJ extracted. Removing the decision cut and enlarging the tail capacitor for the memory and decision time below, and doubling four latch devices for the systematic offset, took the energy to 267.9 fJ. The energy-first work then drew the clock gate in the comparator (304.5 fJ: preamp 66.1, latch 139.7, clock gate 98.7), tried a ringless mirrored latch and a smaller tail capacitor and reverted both, and drew the latch in mirrored columns (249.4 fJ: 70.4, 94.6, 84.4). doc/attempts/energy_1.rst to energy_4.rst record these four, and doc/attempts/energy_floor.rst shows that this circuit needs about 161 fJ even with minimal routes, so the row stays open in signoff/pending.

Clock gate risers beside dip and din
   The first drawing of the clock gate in the comparator brought clk up beside dip and cmp_en up beside din. The extraction put 0.48 fF of the switching clk on dip and 0.50 fF of the still cmp_en on din, and comp_memory found a systematic offset of 0.37 mV at tt, 0.84 mV at ff_hot and 1.17 mV at ff_hot_1v5. Each of clk, cmp_en and cmp_clk now rises on both sides of the centre line, and the offset is 0.054 to 0.192 mV at the four corners.

Energy of the drawn clock routes
   With the clock gate drawn in the comparator, cmp_clkb carried 12.6 fF of wiring and cmp_clk 6.7 fF, against the 1 fF each that the schematic had estimated, and the energy rose from 267.9 to 304.5 fJ. Most of cmp_clkb's wiring was the riser that crossed the whole latch to its reset devices in the bottom row, 1.8 fF of it to each of lp and ln, which also added 25 fJ to the latch. The column latch has its reset row at the top, next to the clock gate, and cmp_clkb now carries 9.4 fF. The clock gate still takes 84.4 fJ against 21.4 fJ for its devices alone, which stays open with the energy row.

Smaller tail capacitor at ss_cold
   A 4.6 um square in place of 5.2 um saved 16 fJ at tt and kept 0.32 V of drop margin at ss_cold, but every mismatch sample then decided in 18.8 to 25.2 ns against 15 ns, because the latch inputs turn on later and regenerate from less overdrive. The tail capacitor stays at 5.2 um.

Offset of a mirrored latch redraw
   A latch redrawn without a ring on every device, with its own couplings equal within 0.03 fF, moved the extracted threshold from +0.01 to -0.35 mV at tt and -0.64 mV at ff_hot. The old latch's asymmetries had been cancelling the preamp's (dip and din differ by 0.15 fF to inp and inn and by 0.14 fF to cs), so the near-zero offset was partly a cancellation tied to the old tracks. The redraw was reverted; the preamp's couplings must be made equal before the latch is redrawn.

Offset of the column-drawn latch
   The latch drawn in mirrored columns cut the energy at tt from 304.5 to 239.4 fJ, but the systematic offset rose to -0.57 mV at ff_hot and -0.56 mV at ff_hot_1v5. Copies of the extracted netlist with mirrored couplings made equal showed the preamp's dip and din couplings as the main cause (-0.16 mV with all of them equal, -0.52 mV with only the latch's equal), and at the ff_hot copy the clock gate's tracks too (0.30 mV with the dip and din couplings to cmp_clkb and cmp_en made equal). The input pair's lower row crosses its drain tracks, so dip ran beside cs and din beside inn's gate track over the whole row, and the clock gate's cmp_clkb and cmp_en tracks reached further towards dip than towards din. The lower drain tracks now change level halfway along, and every clock gate track spans the mirror image of its own span. The offset is 0.015 to 0.229 mV at the four corners.

Noise of the faster latch
   With the column latch the latch fires earlier, the noise window shortens and the gain at its end falls, so comp_noise gave 0.499 mV against 0.5 mV. Larger load capacitors (1.45 um squares) brought it to 0.472 mV, but then the slowest mismatch sample at ss_cold took 15.18 ns. C_TAIL grew from 5.2 to 5.4 um, which gives 0.470 mV and 9.98 to 12.75 ns.

Memory at ff, 85 C with passives high
   With C_TAIL at 5.6 um the crossing at ff, 85 C, 1.8 V with passives high found a memory of 0.48 mV and one undecided comparison after two positive ones. Copies of that extraction showed the memory growing with the ratio of C_TAIL to C_P: 0.027 mV at 5.2 um, 0.024 mV at 5.4 um, 0.48 mV at 5.6 um (1.45 um loads). C_TAIL is 5.4 um. The drawn 5.4 um comparator still gives 0.168 mV at that crossing, and ss, 0 C with passives low, where the drop is smallest, decides in 17.7 ns without mismatch. Both crossings are listed in signoff/pending.

Notches at via pads
   In the first DRC run of the column latch, via1 pads 0.26 um wide on 0.23 um m1 straps left notches of 0.005 to 0.05 um, reported as m1 spacing errors. The straps under those vias are as wide as the pad, and an m1 fill closes the gap between a drain pad and its strap.

Narrow latch inputs on the drawn latch
   Latch inputs of 1 um with 0.42/0.35 um cross-coupled PMOS gave 9.96 ns on the drawn latch at ss_cold against 8 ns. The inputs stay at 2 um.

Latch decision time on the drawn latch
   The extracted latch took 9.10 ns against 5.92 ns on its schematic (latch_decision at ss_cold, limit 8 ns). lp and ln each carry about 6 fF of wiring, so sp and sn must charge them further before the PMOS pair regenerates. The latch input pair was widened from 1 to 2 um and the preamp load capacitors cut from 1.5 to 1 um squares to keep C_P, which gave 7.21 ns extracted. The channel changes for the systematic offset below and the doubled cross-coupled PMOS and isolating NMOS leave it at 7.64 ns.

Memory of the drawn comparator
   On the extracted comparator, comp_memory found the threshold after the idle cycles 0.2 to 0.4 mV away from the threshold after a comparison, at every corner. Four attempts, each recorded with its runs:

   (1) A tail switch 2 um long, so that cs falls over about 1 ns instead of 0.1 ns and the pair's gate capacitance kicks the top plates slowly. On the schematic at tt: memory 0.006 mV and kick 0.11 LSB (0.21 LSB and 0.095 mV at 1 um). On the extracted comparator at tt the kick fell to 0.10 LSB, but comp_memory found decisions that did not settle within the high phase, and the switch's gate added 13 fJ to the clock energy. Reverted.

   (2) An lvt equaliser between the drains behind the decision cut. The minimum regular PMOS is barely on at 1.0 V from a 1.5 V rail, and with 8 fF of drawn wiring on each drain the thresholds after a comparison of either polarity were -1.99 and +1.15 mV at ss_cold. An lvt PMOS, 0.42/0.35 um, brought them together (0.22 mV between idle and active on the same extraction). At 0.84 um its overlap kicked the drains up by 0.2 V at the clock edge, against 0.12 V with the regular device, and at tt the first comparison of comp_noise no longer decided.

   (3) Tracks of the latch's channels in the order q, lp, ln, qb, so that lp and ln see mirrored neighbours. The shift at tt stayed at 0.30 mV.

   (4) Runs on copies of the extracted netlist located the cause. With the coupling capacitances of lp and ln set to those of their mirror images the shift at ss_cold fell only to 0.11 mV, but with the decision cut removed it was 0.015 mV at tt: the drains behind the cut recharged below threshold through the cut devices, so their level at the start of a comparison followed the history, and the drawn asymmetries turned that level into a threshold. The cut is removed, the pair's drains are dip and din, and the tail capacitor grew from 4.2 to 5.2 um squares so that the larger C_P still falls far enough at ss_cold: without it the copy did not decide within the high phase at ss_cold. Memory is now 0.002 to 0.031 mV at the four corners, and the first comparison from the operating point decides again at ss_cold (doc/crossings.md).

Systematic offset of the drawn comparator
   With the decision cut removed, the extracted threshold was -0.61 mV at tt against 0.5 mV. Copies of the extracted netlist with mirrored couplings made equal showed the clkb couplings as the main part (-0.18 mV with those alone made equal). Four layout steps, each run with comp_memory: (a) clkb on the track between lp and ln in the bottom channel: -0.62 mV, no change, since clkb to ln stayed 1.74 fF against 1.63 fF to lp; (b) the lp and ln risers made to span the same height, because the ln riser ran 1.7 um further beside the clkb riser at the centre: -0.25 mV at tt and -0.53 and -0.55 mV at ff_hot and ff_hot_1v5; without (a) it was -0.38 mV at tt and, with the load capacitors back, -0.80 and -0.84 mV at the ff corners; (c) load capacitors back and the isolating NMOS doubled: -0.20 mV at tt and -0.50 mV at ff_hot_1v5; (d) ln took the outer track in both the top and bottom channels and carried 0.2 fF more to vss, so lp now takes the outer track below and ln above: 0.002 to 0.07 mV at the four corners. Step (d) cost 0.13 ns on the latch's own decision time, and the doubled cross-coupled PMOS won back 0.26 ns.

Decision time of the drawn comparator at ss_cold
   comp_mismatch on the extracted comparator with the decision cut gave 14.7 to 17.8 ns on 36 of 40 samples, and a wrong or missing decision on the other 4, against 15 ns. The first decision after the idle cycles took 14.3 and 15.8 ns without mismatch, because the drains behind the cut had to fall a threshold below dip and din before the latch inputs moved, and the memory took up to 0.4 mV of the 0.5 mV overdrive. Without the cut and with the larger tail capacitor the 40 samples decide in 9.2 to 11.3 ns.

Kick of the drawn comparator (open)
   comp_kick gives 0.19 to 0.55 LSB on the extracted comparator with the decision cut and 0.26 (ss_cold) to 0.68 LSB (tt) without it, against 0.25 LSB; it grew when the cut was removed and the tail capacitor enlarged, and the two changes were not run apart. Three attempts: the vss switches sized to the vrefp switches (Code error at the ends of the range, below), the vrefp switches' well moved to vrefp (below), and the 2 um tail switch of attempt (1) above, which brought it to 0.10 LSB but did not settle its decisions. The kick stays open in signoff/pending.

Ring ties on the shortened preamp NMOS row
   With the decision cut gone the preamp's NMOS row held two devices, and the m1 ties from the input pair's ring to the row's ring ends landed beside the row's own pads: DRC found m1 spacing errors. The ties now stand at fixed x between those pads and the drain pins at the pair's sides.

Capacitor DAC and input path
----------------------------

Top plate that drooped at ff, 85 C, 1.5 V
   The lvt PMOS top switch, with its gate and well at vdda, leaked a plate held near 1.5 V by about 0.1 mV/ns, 5 LSB at full scale. The top switches are now a regular-Vt PMOS (100/0.2 um) beside an lvt NMOS of 32 um.

Kick made differential by the reference switches' well
   The vrefp switches had their n-well on vdda, which weakened them at 1.8 V while the vss switches grew stronger, so the comparator's common-mode kick turned differential near either end of the range. Their well is now on vrefp, and the vss switches are sized to balance the kick between tt and ff, 85 C, 1.5 V.

Floating bus-switch gates in a bench copy
   A copy of the DAC in the input-path bench left the bus-switch gates open, so the plates never tracked. The bus-switch controls are ports of rimsar_analog and every bench drives them.

Start state of the input-path bench
   The bench began with the top plates at 0 V, which no conversion ever leaves behind. It now runs a previous conversion that ends with the top plates at vrefp.

False DAC error from the comparator phase
   dac_step compared the top plate 20 ns after a move with its value at a later time in another comparator phase, so the comparator kick showed as DAC error. The settled value is now taken at the same phase five cycles later.

Leakage droop at ff_hot
   The lvt switches leak at 85 C, so a floating plate droops by about 0.02 LSB over a conversion. This is inside the 0.25 LSB limit and is left as it is.

Code error at the ends of the range
   At codes near 24 and 999 the last decision came out wrong for a residue of 0.54 LSB. The comparator draws a common-mode charge from both top plates when its tail switch closes. At a code near either end one array sits mostly on vrefp through a pfet_01v8_lvt of about 370 ohm, and the other mostly on vss through an nfet_01v8 of about 70 ohm, so the kick turned into a differential error of over 1 LSB in the first nanosecond. The vss switches are now sized to the resistance of the vrefp switches.

Comparator kick at a code centre (open)
   In the power run, with the logic as kit transistors, the last decision of code 700 came out 1 high for a residue of +0.50 LSB. The co-simulated run of the same level decides it correctly, and the top plates of the two runs agree within 0.02 LSB. When the tail switch closes, the common-mode kick still leaves a differential dip of about 0.47 LSB for 0.3 ns at this code, so the decision sits within the simulator's tolerance. The code error is 1 LSB, which the row power_codes allows. Reducing the kick, or its differential part, is left to the corner and mismatch work.

Sampled value that lagged a fast input at ss_cold
   A coherent -0.5 dBFS sine at 0.484 of the rate, converted by the whole converter on transistors (adc_sine), gave 50.3 dB SNDR at ss_cold with HD5 at -52.6 dBc and HD3 at -56.8 dBc, against 61.6 dB at tt. The model, whose settling term covered only a DC input, gave 60.7 dB. The transmission gates of the input path, the sampler and each bit's gates to the bus, change their resistance with the input level at ss, 1.5 V, 0 C, so the sampled value lagged a moving input by a level-dependent time. Their lvt PMOS halves, with the n-wells on vdda, were the weak devices near 0.6 of full scale. In a copy of the schematic, moving the sampler's and every bus gate's wells to vrefp alone gave 54.0 dB. The sampler is now 2x wider in its NMOS and 3x in its PMOS, the bus gates 3x and 4x, the wells of the sampler and of bit 9's bus gates are on vrefp, and the sampler and the bus gates of bits 9 to 7 have stronger drivers. The copies that chose these sizes are in the datasheet (Dynamic performance).

Bus-gate wells on vrefp that kicked the reference
   With every bit's bus-gate PMOS in vrefp's n-well at 4x width, the levels 0.75 LSB either side of the 256 and 768 transitions converted 1 LSB outward at every corner (adc_corners, 1.25 LSB). When bit 8's gates open at the start of its comparison, the rising gate of its PMOS couples through the gate-to-well capacitance into vrefp, which rose by 1.1 mV behind its 50 ohm. Only one side's MSB sits on vrefp then, so the top plates took a differential step of about 1.8 mV that decayed within 5 ns, inside the comparator's integration. Only bit 9's bus gates, which open while every bit is still on the bus, and the sampler, which opens after the top plates are released, keep their wells on vrefp. Every other bus gate's well is back on vdda.

Converter benches
-----------------

Latch noise estimate that measured nothing
   The latch's own noise estimate in comp_noise first timed the decision with `meas ... when v(xcmp.lp,xcmp.ln)=...`, which ngspice rejects with "no such vector". The difference is now formed with `let` and measured on that vector.

Negative signal charge in the first latch slices
   On the schematic the first slices of the latch estimate had a slightly negative signal charge, because din - dip is below zero before the preamp separates them, and the post script rejected them. It now accepts a negative charge in a slice and requires only a positive sum.

Crossing page that called the extracted comparator a schematic
   scripts/crossings.py took any "Schematic of" in signoff's closing line to mean that the whole run was on schematics, but that line also names the drivers. It now reads the list of cells in that line and asks only whether rimsar_comparator is among them.

Co-simulation that never advanced
   The SAR wrapper first had one 42-bit output vector. The Icarus shim of d_cosim passes at most 32 bits a port, and the run stalled as soon as any of bits 10 to 31 changed. The wrapper now has two output vectors of 31 and 11 bits, which the deck lists as one bracket in the same order.

Time reversal in the Icarus shim
   With a 1 ps time precision the shim reported time reversals of up to 29 ps when ngspice rejected a step. The wrapper's precision is now 100 ps, which is below the bridges' 0.2 ns edges.

Decisions lost in the simulator's tolerance
   With the default reltol of 1e-3 the top plates drifted by about 1 mV, so codes changed by up to 2 between runs that differed only in time step. The converter decks set reltol to 1e-4.

Power run past its time-out
   With the routed logic in the converter deck at reltol 1e-4, adc_power took 20 to 38 CPU minutes for three conversions, and CI 53 minutes. The routed logic has 2,892 transistors, a clock tree and 562 fF of extracted wire, and its 15,841 equations cost about 10 ms a Newton iteration. adc_power is now a command bench in two steps: the converter with the co-simulated logic at reltol 1e-4 (40 CPU s), then the routed logic alone as kit transistors on the recorded SR outputs, loaded by copies of the first stages that the logic's outputs reach, at the default tolerance. Even alone, the logic went past 14 CPU minutes with a 0.5 ns step, so it runs with KLU, device bypass, a 5 ns maximum step and a replay of q and qb held within 10 mV: about 4 CPU minutes. Against a logic run at reltol 1e-4 with 0.5 ns steps and a 1 mV replay, vddd reads 0.2% high (42.14 against 42.06 uW). The run fails unless both steps give the same codes.

SAR logic
---------

Clock tree and hold buffers of the routed logic
   The stock flow's defaults built a clkbuf_16 clock tree, about 30 uW at 16 MHz by OpenSTA's estimate at tt, and added 32 hold buffers to a block that runs with a 62.5 ns period. The tree is now built from clkbuf_4, with a hold uncertainty of 0.05 ns and a hold margin of 0.1 ns. Two hold buffers remain, the tree takes about 18 uW, and the hold slack is 0.451 ns at the slow corner and 0.142 ns at the fast one.

Slack script that read the wrong parasitics
   flow/slack.tcl handed read_spef a list of ports. read_sdc runs the SDC in the script's own scope, and the SDC's variable results overwrote the script's own. The script now takes its inputs from the environment only.
