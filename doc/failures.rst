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

Capacitor DAC and input path
----------------------------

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
