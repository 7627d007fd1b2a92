Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation. The first review found R1 to R10, and the plan was fixed before any circuit was drawn. The second review gave the cases C1 to C4, which were checked against the first-cut circuits. The first cut was then read from its waveforms and from each block's shortest bench at the crossings of the operating ranges (D1 to D9), and the plan for drawing the comparator and for the model was read by hand calculation (P1 to P8). The drawn comparator was then read from a clean clone's run and from copies of its extracted netlist with the wiring and supplies changed (E1 to E8 and E2a; E7 belongs to the offset calibration and is not entered here yet). A later review read the energy redesign, the plan for the drawn DAC and a transistor-level sine (F1 to F11). F1 to F10 belong to the comparator margins and the drawn DAC and are not entered here yet. The test column names the bench or row that covers each case, or says "pending" where its row is not met.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ss_cold, vinp 0.8 V: a transmission gate of regular devices is below threshold, so the bus settles in microseconds
     - serious
     - Every switch that carries the input, vcm or vrefp is lvt and sized at ss_cold
     - input_path at every corner (row input_error); adc_corners levels with one input between 0.65 and 0.95 V
   * - R2
     - ss_cold: a pfet_01v8 latch input has a 0.81 V threshold, above the preamp's output drop
     - serious
     - Latch input pair is pfet_01v8_lvt
     - comp_mismatch at ss_cold prints preamp_cm_v when the latch fires, beside decision_ns
   * - R3
     - ss_cold, MSB move: a pfet_01v8 to vrefp has 1.0 V of gate drive and settles with a 20 ns time constant
     - serious
     - vrefp switches are pfet_01v8_lvt, sized for 20 ns settling at ss_cold with capacitors high
     - dac_step at every corner (row dac_error)
   * - R4
     - tt, 1 mV input: preamp, clock gate and latch take 130 to 165 fJ, not 105 fJ
     - serious
     - Budget restated from the loads; the clock gate is counted
     - comp_energy prints the preamp, latch and clock-gate shares
   * - R5
     - tt, bit-1 capacitor never leaves the bus: 16 code-centre levels still pass with the median removed
     - serious
     - adc_corners adds half-LSB sweeps and prints missing_codes, held at 0 at every corner. The sweep spans codes 508 to 515, because a sweep across 510 to 513 alone sees only 511 and 512 with this fault and counts no gap.
     - Planted fault tests/faults/bit1_on_bus.patch, caught by the row missing_codes
   * - R6
     - An NMOS tail reset on cmp_clk would short the tail during the comparison
     - minor
     - The clock gate gives the comparator both cmp_clk and cmp_clkb
     - comp_energy prints the tail voltage at each rising edge (tail_reset_mv)
   * - R7
     - The kit adds dw to the unit capacitor: 9.25 fF at tt, 11.2 fF at ss_cold, 7.5 fF at ff_hot
     - minor
     - Budgets use the kit's values; comparator benches load their inputs with the DAC's capacitance
     - comp_noise, comp_energy and comp_mismatch load each input with the array
   * - R8
     - Code 512 was not centred on zero, and valid pulsed only when data changed
     - minor
     - Code k is centred at (k - 511.5) LSB; valid is high for one cycle after every conversion
     - tests/test_adc_metrics.py checks the ideal code at 0 and at plus and minus half an LSB; logic_bench checks that valid is high for exactly one cycle a conversion
   * - R9
     - The tt Liberty gives about 41 fJ a cycle for each flip-flop, about 35 uW for the logic alone
     - minor
     - The power budget gives the logic 40 uW
     - adc_power prints the vdda, vddd, vrefp and vcm shares
   * - R10
     - The corners never put vddd 0.48 V above vdda, nor passives against transistors
     - minor
     - The crossings are run once outside CI before the corners count as closed
     - doc/crossings.md
   * - C1
     - ss_cold: the error that matters is the voltage across the capacitors, behind the bit and top switches, not the bus voltage
     - serious
     - input_path measures the weighted differential voltage across the capacitors when the top switch opens
     - input_path prints input_error_lsb (row input_error, 0.25 LSB at every corner)
   * - C2
     - An inverter that exists only in the bench can reverse q between the latch and the logic
     - serious
     - The decks connect the SR outputs straight to the logic's q and qb pins, with no inverter between; the power run, with the routed logic as transistors, must also convert
     - adc_power prints max_error_lsb (row power_codes, 1 LSB at tt)
   * - C3
     - The preamp and latch drawn as separate cells leave the dip and din routes in no netlist
     - serious
     - rimsar_comparator is drawn as a third cell that places both blocks and routes dip, din and the clocks, with DRC, LVS and its extracted netlist in every comparator and converter bench
     - signoff/rimsar_comparator.toml (DRC, LVS, comparator_delay_time); every comparator and converter bench of signoff/rimsar.toml
   * - C4
     - ss_cold: a 0.5 V comparison leaves the pair's common source high, which weakens the next, critical decision
     - serious
     - comp_mismatch precedes each timed decision with 0.5 V comparisons of both polarities; adc_corners adds levels at 0.25 and 0.75 LSB on each side of the 255/256 and 767/768 transitions
     - comp_mismatch at ss_cold (row decision_time); adc_corners at every corner
   * - D1
     - ff, 85 C, vdda 1.5 V: the top plate near 1.5 V droops through its lvt PMOS switch, 5 LSB of code error at full scale
     - serious
     - A fourth locked corner, ff_hot_1v5. The top switches are a regular-Vt PMOS beside an lvt NMOS, and the vrefp switches' well is on vrefp. adc_corners has codes 2 and 1021, within a few LSB of either end
     - corner_levels_error and missing_codes at ff_hot_1v5 (adc_corners)
   * - D2
     - The preamp's common source, its drains and the latch's PMOS sources float between comparisons and keep the previous decision
     - serious
     - The pair's drains are dip and din, precharged in every reset phase (a decision cut between them left drains whose level followed the history), Xm14 shorts sp and sn, and the latch nodes drive isolating inverters
     - comp_memory at every corner (rows memory_shift at 0.1 mV and systematic_offset at 0.5 mV)
   * - D3
     - ss_cold: the first decision after six idle cycles, the slowest, is never timed
     - serious
     - comp_mismatch times it in both polarities on every sample, against the offset bisected after one fixed history
     - decision_time at ss_cold, 40 samples
   * - D4
     - Codes near either end: the comparator's kick reverses the input for up to 0.1 ns
     - serious
     - vrefp switch wells on vrefp and vss switches resized; adc_corners has levels a quarter LSB either side of a transition near each end
     - comp_kick at every corner (row kick, 0.25 LSB); pending, not met
   * - D5
     - tt: 148.2 fJ against 150 fJ before any route is drawn
     - serious
     - Minimum clock gate and estimated wire loads on every routed net; a decision cut tried and removed for the memory
     - energy on the extracted comparator (comp_energy); pending, not met
   * - D6
     - comp_energy booked the drivers' leakage as clock-gate energy, 345 of 380 fJ at ff_hot
     - minor
     - The clock gate is now part of the comparator and feeds from vdda_clk alone, so comp_energy books no driver's leakage to it (an idle copy of the drivers did this before)
     - comp_energy prints clock_fj from the vdda_clk pin
   * - D7
     - ss_cold: cmp_clk and cmp_clkb overlap for 0.07 to 0.09 ns
     - minor
     - None; the energy figure carries its cost
     - comp_energy
   * - D8
     - The bit under test floats during its own comparison
     - minor
     - None. The model takes its capacitor weights from an AC run of the DAC with every bit held, so it does not show this case
     - levels_error and corner_levels_error on the transistors
   * - D9
     - Noise rises above 0.5 mV at 85 C
     - minor
     - None to the rows; the row is set at tt
     - doc/crossings.md (tt_hot)
   * - P1
     - The schematic did not predict the extracted energy and drop
     - serious
     - Estimated wire loads before drawing; the preamp's own row holds its drop at ss_cold 0.2 V beyond the latch inputs' threshold
     - preamp_drop_margin (signoff/rimsar_preamp.toml); energy on the extracted comparator, pending
   * - P2
     - The comparator benches could not run on the drawn comparator
     - serious
     - rimsar_comparator labels dip, din, the tail and the latch nodes in its top cell; every bench works on the comparator leaf
     - every comparator bench of signoff/rimsar.toml runs on the extracted rimsar_comparator
   * - P3
     - A 0.5 mV memory budget uses up the decision-time overdrive
     - serious
     - Memory budget of 0.1 mV; comp_mismatch bisects after one history and times the others against it
     - memory_shift at every corner; decision_time
   * - P4
     - No row sees a symmetry slip in the layout
     - serious
     - comp_memory prints the nominal threshold; a project row holds the systematic offset to 0.5 mV
     - systematic_offset; planted fault tests/faults/dip_jog.patch
   * - P5
     - ss_cold: the MSB bank one unit short on both sides passes the SNDR row. The plan put it near 58 dB; the model gives 56.0 to 56.1 dB over five seeds, with codes 511 and 512 missing
     - minor
     - Project rows hold the model's DNL and INL at ss_cold to 0.5 LSB, from the capacitor weights that adc_model's AC run of the DAC gives
     - model_dnl and model_inl (adc_model at ss_cold); planted fault tests/faults/msb_short.patch, caught by model_dnl (0.995 LSB)
   * - P6
     - 1 mV of systematic offset counted in the SNDR lowers it to about 54.6 dB
     - minor
     - The SNDR leaves the DC bin out
     - tests/test_model.py (a sine with 40 LSB of DC gives the SNDR of its white noise alone)
   * - P7
     - The sndr row runs without samples, so its run draws no mismatch
     - minor
     - adc_model draws the capacitor mismatch for a fixed seed from the kit's cap_mim_m3_1 mismatch parameter (sw_mm_cmim, 0.0047), and draws the comparator offset for a fixed seed from a typed-in sigma, 3.11 mV from comp_mismatch at ss_cold on the extracted comparator, with its source named
     - adc_model prints the drawn offset and the DNL and INL of the drawn weights
   * - P8
     - Analog configurations would copy the corners by hand
     - minor
     - The corners are a locked file of their own, signoff/rimsar.corners.toml, included by the limits file and each cell's configuration
     - signoff/rimsar_preamp.toml, rimsar_latch.toml and rimsar_comparator.toml include it
   * - E1
     - tt, 1 mV: the drawn comparator takes 267.9 fJ against 150 fJ, and copies of its extraction with the wiring cut to 40% and smaller latch devices reach only 168 to 187 fJ
     - serious
     - The clock gate is drawn in the comparator and each group has its own supply pin (doc/attempts/energy_1.rst), a ringless mirrored latch and a smaller C_TAIL were tried and reverted (energy_2.rst, energy_3.rst), and the latch is drawn in mirrored columns (energy_4.rst): 249.4 fJ. doc/attempts/energy_floor.rst puts the floor of this circuit at about 161 fJ with the noise row at its limit, so the row is out of reach of layout and sizing
     - energy on the extracted comparator (comp_energy); pending, not met
   * - E2
     - tt: the input pair gives the whole noise estimate, so C_P cannot fall and the preamp's charge falls only with its drop
     - serious
     - None to the design; comp_noise prints each device group's share, and the floor analysis takes the preamp's charge at the noise limit
     - input_noise; comp_noise prints share_pair, share_tail, share_precharge, share_latch and share_other
   * - E2a
     - The frozen copy of comp_noise holds the latch in reset, so the latch adds nothing to the estimate
     - minor
     - A second frozen copy, with the latch out of reset and lp and ln held from the clock edge to the decision, gives the latch's own estimate, printed beside the preamp's and not added to noise_mv
     - comp_noise prints latch_noise_mv and total_with_latch_mv
   * - E3
     - tt: the preamp discharges for the whole high phase after the latch has decided, and 45% of its charge is spent after the noise window
     - serious
     - A smaller C_TAIL saved 16 fJ but missed the decision time at ss_cold on every sample, and was reverted. No cut of the discharge is kept, because the earlier cut kept the previous decision
     - decision_time and energy; pending with the energy row
   * - E4
     - The clock gate and its routes were a schematic with 1 fF estimated on each of cmp_clk and cmp_clkb
     - serious
     - The NAND and inverter are drawn between the latch and the preamp in rimsar_comparator, with mirrored risers, and feed from vdda_clk
     - signoff/rimsar_comparator.toml (DRC, LVS, comparator_delay_time); comp_energy prints clock_fj from the extracted routes
   * - E5
     - adc_power took 38 minutes alone and a clean clone's CI 53
     - serious
     - adc_power runs the converter with the co-simulated logic at reltol 1e-4, then the routed logic alone as kit transistors on the recorded SR outputs, loaded by copies of the stages that its outputs reach, and fails unless both give the same codes: 4.8 CPU minutes at tt
     - CI's time on a clean clone, recorded in the README: 21.8 minutes on 8 cores
   * - E6
     - A redraw loses the symmetry that holds the systematic offset
     - minor
     - Every riser and track of the clock gate has a mirror image (a one-sided first drawing gave 0.84 and 1.17 mV at the ff corners), the latch is drawn as an exact mirror, the preamp's crossed drain tracks change level halfway, and comp_memory ran at all four corners on every drawing before its energy was taken
     - systematic_offset and memory_shift at every corner; tests/test_drawn_symmetry.py reads the mirrored couplings from the extraction, a listed miss at 0.13 fF (dip and din to cs) against about 0.03 fF
   * - E8
     - A constant 1 mV never toggles the SR latch, so the row leaves out q and qb
     - minor
     - comp_energy runs a second comparator whose input changes sign in every low phase and prints its energy for the datasheet; the row stays at a constant 1 mV
     - comp_energy prints alternating_fj and fails unless that copy's q changes on every comparison
   * - F11
     - ss_cold, a -0.5 dBFS sine at 0.484 of the rate on the whole converter: 50.3 dB SNDR (HD5 -52.6 dBc), because the input path's transmission gates lag a moving input by a level-dependent time, which the model left out
     - serious
     - A transistor sine bench with its own row, the sampler's and bit 9's bus-gate PMOS wells on vrefp, the sampler and bus gates resized from one table of copies (PMOS halves first), the MSB decision's top-plate common mode held and the comparator timed there, and a model whose input path follows a moving input
     - adc_sine (rows sine_sndr and msb_common_mode, ss_cold), comparator_delay_msb, and adc_model (row model_sampled, ss_cold)

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Departure
     - Reason
   * - The d_cosim wrapper has one input vector and two output vectors (31 and 11 bits)
     - The Icarus shim of d_cosim passes at most 32 bits a port. ngspice keeps the port order, so the decks still list the 42 outputs as one bracket.
   * - The half-LSB sweep spans codes 508 to 515, not 510 to 513
     - With bit 1 dead, a sweep across 510 to 513 sees only codes 511 and 512 and counts no gap (R5).
   * - rimsar_preamp has a port for the tail, and rimsar_latch ports for lp, ln, lpb and lnb
     - The comparator cell labels these nets in its top cell, so that the benches can probe them under a layout fault, and LVS of the drawn cells needs them as ports.
   * - C_TAIL is 65 fF against a drawn C_P near 21 fF
     - The drawn drains, latch gates, load capacitors and routes set C_P for the noise row, and the tail capacitor was sized on the extracted comparator for a decision within 15 ns at ss_cold on every mismatch sample.
   * - rimsar_comparator has three supply pins, vdda_pre, vdda_lat and vdda_clk
     - A bench cannot probe a device's current inside an extracted cell, so comp_energy splits the charge by group only where each group has a pin of its own. rimsar_analog joins them to vdda.
   * - The latch's SR stage is two NAND gates behind two isolating inverters
     - A NOR SR latch driven straight from the latch nodes loaded them unequally and gave an offset that followed the previous decision.
   * - The vss switches of the DAC are sized to the resistance of the vrefp switches
     - The comparator's common-mode kick otherwise turns into a differential error of over 1 LSB at codes near either end of the range.
   * - The SR outputs drive the logic's input pins directly, with no kit inverter between them
     - The specification has the SR outputs drive the logic directly. A bench-only inverter also hid the polarity of q (C2). The co-simulated decks load q with the input capacitance of the routed logic's first cell (clkdlybuf4s15_1, 2.2 fF at tt) and 2 fF of wire.
   * - adc_power converts three levels, not four, and runs the routed logic
     - The routed logic from the stock flow, written by write_cdl with each net's extracted capacitance added, takes about 8 CPU minutes a conversion as transistors. One conversion settles the plates and the power is measured over the next two.
   * - Every bench runs with reltol 1e-4
     - At the default 1e-3 the floating top plates drift by about 1 mV, half an LSB.
