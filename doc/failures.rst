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
   Three attempts, each measured with comp_energy at tt. (1) Decision cut and the clock gate cut to minimum devices: 128 fJ on the schematic with estimated wire loads of 1 to 3 fF a net. (2) The first drawing, each device in its own guard ring with m2 channels between the rows: 219.1 fJ on the extracted comparator. (3) A tighter redraw of the same rows, measured with the wider latch inputs below: 223.4 fJ extracted, of which the comparator takes 154.7 fJ and the clock gate 68.6 fJ. The extraction puts 4 to 10 fF of wiring on every routed net (clkb 7.1 fF, lpb 8.8 fF, lp 6.4 fF), three to five times the estimates, and the energy row stays open in signoff/pending with its best figure.

Latch decision time on the drawn latch
   The extracted latch took 9.10 ns against 5.92 ns on its schematic (latch_decision at ss_cold, limit 8 ns). lp and ln each carry about 6 fF of wiring, so sp and sn must charge them further before the PMOS pair regenerates. The latch input pair was widened from 1 to 2 um and the preamp load capacitors cut from 1.5 to 1 um squares to keep C_P, which gave 7.21 ns extracted. The latch's channel order, changed for the memory below, moved it to 7.69 ns.

Memory and kick of the drawn comparator (open)
   On the extracted comparator, comp_memory finds the threshold after the idle cycles 0.2 to 0.4 mV away from the threshold after a comparison, at every corner, and comp_kick 0.19 to 0.55 LSB. Three attempts, each recorded with its runs:

   (1) A tail switch 2 um long, so that cs falls over about 1 ns instead of 0.1 ns and the pair's gate capacitance kicks the top plates slowly. On the schematic at tt: memory 0.006 mV and kick 0.11 LSB (0.21 LSB and 0.095 mV at 1 um). On the extracted comparator at tt the kick fell to 0.10 LSB, but comp_memory found decisions that did not settle within the high phase, and the switch's gate added 13 fJ to the clock energy. Reverted.

   (2) An lvt equaliser between xp and xn. The minimum regular PMOS is barely on at 1.0 V from a 1.5 V rail, and with 8 fF of drawn wiring on each drain the thresholds after a comparison of either polarity were -1.99 and +1.15 mV at ss_cold. An lvt PMOS, 0.42/0.35 um, brought them together (0.22 mV between idle and active on the same extraction). At 0.84 um its overlap kicked xp and xn up by 0.2 V at the clock edge, against 0.12 V with the regular device, and at tt the first comparison of comp_noise no longer decided, so it stays at minimum width.

   (3) Tracks of the latch's channels in the order q, lp, ln, qb, and the lp and ln risers on their own sides, so that lp and ln see mirrored neighbours. The shift at tt stayed at 0.30 mV (0.3045 before, 0.2957 after, with the equaliser of (2) also in the second run); the middle channel still puts lp and ln on different tracks.

   Runs on copies of the extracted netlist, with the coupling capacitances of mirrored nets set to their mean, located the rest: with those of lp and ln made equal the shift at ss_cold fell from 0.23 to 0.11 mV, and with those of q, qb, lpb and lnb to 0.16 mV. A copy with the decision cut removed, the pair's drains joined to dip and din, gave 0.015 mV at tt, but at ss_cold it did not decide within the high phase. The likely cause is the drop: the whole of C_P then starts from vdda, and the tail's charge no longer brings dip far enough below the latch inputs' threshold. memory_shift and kick stay open in signoff/pending.

Decision time of the drawn comparator at ss_cold (open)
   comp_mismatch on the extracted comparator gives 14.7 to 17.8 ns on 36 of 40 samples, 32 of them above 15 ns, and a wrong or missing decision on the other 4. Without mismatch the first decision after the idle cycles takes 14.3 and 15.8 ns, against 9.6 to 11.3 ns after a comparison. The drawn drains and latch nodes add about 8 fF each, so the preamp's drop at the latch inputs comes later, and the memory above takes up to 0.4 mV of the 0.5 mV overdrive. decision_time stays open in signoff/pending.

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

Converter benches
-----------------

Co-simulation that never advanced
   The SAR wrapper first had one 42-bit output vector. The Icarus shim of d_cosim passes at most 32 bits a port, and the run stalled as soon as any of bits 10 to 31 changed. The wrapper now has two output vectors of 31 and 11 bits, which the deck lists as one bracket in the same order.

Time reversal in the Icarus shim
   With a 1 ps time precision the shim reported time reversals of up to 29 ps when ngspice rejected a step. The wrapper's precision is now 100 ps, which is below the bridges' 0.2 ns edges.

Decisions lost in the simulator's tolerance
   With the default reltol of 1e-3 the top plates drifted by about 1 mV, so codes changed by up to 2 between runs that differed only in time step. The converter decks set reltol to 1e-4.
