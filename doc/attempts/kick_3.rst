Kick, attempt 3: a slow tail switch
===================================

Change
   The preamp's tail switch was made 2 um long, so that the common source falls over about 1 ns instead of 0.1 ns and the pair's gate capacitance kicks the top plates slowly.

Result
   On the schematic at tt the kick fell from 0.21 to 0.11 LSB, and on the extracted comparator at tt to 0.10 LSB, which meets 0.25 LSB. comp_memory then found decisions that did not settle within the high phase, and the switch's gate added 13 fJ to the clock energy, which the energy row already misses. The change was reverted. doc/failures.rst, "Memory of the drawn comparator", attempt (1), has the entry.

Analysis
   The kick is the charge that the pair's gates draw when the tail switch closes. A slower tail switch spreads it, but the same switch sets how fast the pre-amplifier starts, so the decision time at ss_cold and the memory limit how slow it can be. A smaller input pair would kick less, but its offset would grow against the 3.11 mV sigma that it has now.
