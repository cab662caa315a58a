Design review
=============

The plan was reviewed before design work by readers who had only the specification and
the plan. Each finding below was worked as a concrete case and fixed in the plan before
the first circuit was drawn. A second reading of the plan added cases R2-1 to R2-4. The
last column names the bench or run that covers the finding, or says that it has not run
yet and which part will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Bit-select gates at the far end of each Rdac leg pass VREFP. At ss_cold, 1.62 V, both
       halves are below threshold, the DAC weight falls toward half and +0.5 of full scale
       gives about 107 ones of 128.
     - blocker
     - Each leg is tied to VREFP or VREFN for good and steered at the virtual-ground end
       (straight, crossed or parked). No switch passes a reference level.
     - ``fp_dacres``, ``fp_fbswitch``; ``density`` and ``wake`` at ss_cold
   * - 2
     - PMOS input pairs of pfet_01v8 need about 1.2 V of source-gate voltage at ss_cold, so
       the OTAs have no tail headroom at 0.6 V input.
     - blocker
     - pfet_01v8_lvt for every PMOS stack under 1.62 V, all common modes at 0.6 V, lvt pairs
       sized for their doubled mismatch.
     - ``stability`` at ss_cold; whole-circuit benches at ss_cold
   * - 3
     - A PMOS-input StrongARM at 0.75 V common mode has negative overdrive at ss_cold and
       decides too late.
     - blocker
     - lvt PMOS pair with inputs at 0.6 V. The comparator bench also runs at ss_cold.
     - ``comparator`` at ss_hot (row); the same bench at ss_cold gave 1.54 ns in a
       ``signoff sim`` run during design (schematic)
   * - 4
     - RC moves to 1.33 of nominal at ss_hot and 0.79 at ff_hot, and SQNR falls to about
       65.7 dB at the extremes.
     - major
     - Coefficients centred at 1.05 of nominal, worst corner carried into the budget.
     - not yet run: the real-number model at every corner
   * - 5
     - A Johnson counter with NOR decoding closes two windows on Q edges and two on QN edges,
       an fs/4 width pattern that costs more than 20 dB at ss_hot.
     - blocker
     - Four identical retiming flops and identical non-overlap gates after the decoder; the
       phases bench prints all four widths.
     - ``phases`` at every corner; the model (not yet built) takes the widths per path
   * - 6
     - A resistor end left floating while its window is off dumps 7 to 11% of the DAC charge
       into the virtual ground when the window opens.
     - blocker
     - Each leg is parked at VCM while its window is off; Rdac2 is drawn narrow.
     - ``fp_fbswitch``; ``density`` at every corner; ``model_agreement`` (not yet built)
   * - 7
     - A NAND SR latch after a PMOS-input StrongARM reads the reset state as set and reset
       together, so the held bit is lost every cycle.
     - major
     - NOR SR latch, whose hold state is the StrongARM's reset state. Steering gates open
       while EN is low.
     - ``comparator`` (held bit checked through reset)
   * - 8
     - The test logic is reset while its gated clock is stopped, so a synchronous reset
       never acts.
     - minor
     - Reset asserted asynchronously by EN low, released through a two-flop synchroniser.
     - ``testmode`` in d_cosim; ``logic_reset`` and the flow (not yet built)
   * - 9
     - With the test short on the pin side of Rin, a source left on the pins through 50 Ohm
       passes most of its differential to the loop.
     - minor
     - Dummy gates stay on, test gates are 100 Ohm or less, the tester leaves the pins open
       or behind 10 kOhm or more.
     - ``testgate`` (project row ``test_gate_resistance``); ``testmode``
   * - 10
     - pfet_01v8 at L = 0.15 um leaks about 0.1 uA per um at ff_hot, so drivers and logic
       break the 10 uA power-down limit. The test logic is outside the transistor run.
     - major
     - Devices that hold off the supply in power-down are standard or high-Vt with
       L >= 0.25 um, or sit behind one. The logic's leakage is estimated apart.
     - ``powerdown`` at ff_hot
   * - 11
     - CI time was underestimated: 40 whole-circuit runs come to 45 to 55 minutes on 8 cores.
     - major
     - The first landing times a whole-circuit run and budgets CI from it.
     - CI log; README
   * - 12
     - The gap limit is 10% of a window, and a window is T less the gap, so the limit is
       T/11 = 710 ps.
     - minor
     - Budget corrected.
     - ``phases`` (``window_gap``)
   * - 13
     - OTA flicker noise, comparator offsets in an fs/4 pattern and the OTA's delay were
       missing from the SNDR budget.
     - major
     - OTA1 input pair with L of at least 1 um; the model takes per-path offsets, delays and
       the ``.noise`` input noise.
     - not yet run: the model
   * - 14
     - A comparator that samples a full period ahead of its window leaves no loop response
       at the next sample, about 57 dB SQNR.
     - blocker
     - Sampling at the falling edge in the window before its own, with Rz in series with C2
       as the direct path.
     - ``fp_phases`` comparator clocks; ``wake`` at tt; the model and the planted Rz fault
       (not yet built)
   * - R2-1
     - The only sign-off configuration is of kind models, so the drawn core would get no
       DRC, LVS or extraction, and ``density`` and ``comparator`` would run on the schematic
       core while their rows are defined on the extracted one.
     - major
     - The core gets a configuration of kind analog with its layout script, DRC, LVS and
       extraction, and its ``[[cell]]`` layout key in the models configuration, so both
       benches simulate the extracted netlist.
     - not yet built: the layout of ``fp_core``; both rows are printed as schematic figures
       until then
   * - R2-2
     - The test-mode bench drove the pins only 50 mV off balance, which moves the count by
       less than the 64 +- 4 window even when the test gates never close.
     - major
     - The bench drives 0.3 V differential through 10 kOhm a side, so open gates give about
       85 ones.
     - ``testmode``; ``testgate``
   * - R2-3
     - RC is lowest at fast process and -40 C (about 0.71 of nominal), a point that none of
       the corners reaches, and SQNR may fall below 62 dB there.
     - major
     - The kit's parameters give RC 0.73 of nominal at low R and C and -40 C. The model is to
       run there with fast and slow transistors, and the coefficients recentred if it misses.
     - not yet built: the model
   * - R2-4
     - The SNDR budget counted path mismatch at one sigma; a two-sigma part misses 62 dB.
     - major
     - Rdac1 and Rin sized for 0.06% sigma each; window width to 2.3 ps sigma; a longer
       mismatch sweep of the model as a make target.
     - ``fp_dacres`` and ``fp_input`` sizes (0.06% each from the kit's coefficients); a
       10-seed mismatch run of ``phases`` at tt outside the sign-off gave 2.7 ps rms of
       window width, still above 2.3 ps; the model sweep is not yet built
