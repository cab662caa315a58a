Design review
=============

The plan was reviewed before design work by readers who had only the specification and
the plan. Each finding below was worked as a concrete case and fixed in the plan before
the first circuit was drawn. A second reading of the plan added cases R2-1 to R2-4, a
reading of the first circuit's netlists and benches added R3-1 to R3-9, and a reading of
the landed design with its model, drawn core and benches added R4-1 to R4-15, and a reading
of the in-band NTF zero added R5-1 to R5-6, and a reading of the stability bench against the
drawn core added R6-1. The last column
names the bench or run that covers the finding, or says that it has not run yet and which
part will cover it.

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
     - the ``model`` bench at every corner with three samples (``doc/model.md``)
   * - 5
     - A Johnson counter with NOR decoding closes two windows on Q edges and two on QN edges,
       an fs/4 width pattern that costs more than 20 dB at ss_hot.
     - blocker
     - Four identical retiming flops and identical non-overlap gates after the decoder; the
       phases bench prints all four widths.
     - ``phases`` at every corner; the model bench takes each path's width
   * - 6
     - A resistor end left floating while its window is off dumps 7 to 11% of the DAC charge
       into the virtual ground when the window opens.
     - blocker
     - Each leg is parked at VCM while its window is off; Rdac2 is drawn narrow.
     - ``fp_fbswitch``; ``density`` at every corner; ``model_agreement`` (not yet built; the
       model has no charge term per window yet)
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
     - ``testmode`` in d_cosim; ``logic_reset`` and the flow slack rows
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
     - the model bench (each path's offset, delay and lead, and ``.noise`` of the front end)
   * - 14
     - A comparator that samples a full period ahead of its window leaves no loop response
       at the next sample, about 57 dB SQNR.
     - blocker
     - Sampling at the falling edge in the window before its own, with Rz in series with C2
       as the direct path.
     - ``fp_phases`` comparator clocks; ``wake`` at tt; the planted Rz fault, caught by
       ``sndr`` (61.25 dB at tt with Rz dropped)
   * - R2-1
     - The only sign-off configuration is of kind models, so the drawn core would get no
       DRC, LVS or extraction, and ``density`` and ``comparator`` would run on the schematic
       core while their rows are defined on the extracted one.
     - major
     - The core gets a configuration of kind analog with its layout script, DRC, LVS and
       extraction, and its ``[[cell]]`` layout key in the models configuration, so both
       benches simulate the extracted netlist.
     - ``signoff/core.toml`` (DRC, LVS, extraction and ``core_delay`` on the drawn core);
       ``signoff/fourpath.toml`` still simulates the schematic core, so both rows are
       printed as schematic figures until it takes the extracted one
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
     - the lock's ss_cold corner now has low R and C (RC 0.73); the capacitors are centred
       for RC 0.9 after ``scripts/loopcalc.py``; ``make model-corners`` runs the model bench
       with fast transistors and low R and C at -40 C
   * - R2-4
     - The SNDR budget counted path mismatch at one sigma; a two-sigma part misses 62 dB.
     - major
     - Rdac1 and Rin sized for 0.06% sigma each; window width to 2.3 ps sigma; a longer
       mismatch sweep of the model as a make target.
     - ``fp_dacres`` and ``fp_input`` sizes (0.06% each from the kit's coefficients); a
       10-seed mismatch run of ``phases`` at tt outside the sign-off gives 3.23 ps rms of
       each path's width about the four-path mean (commit 00c98b7), above 2.3 ps; about
       1.2 ps of it comes from the fp_fbswitch slices; ``make mismatch`` runs ten model draws
   * - R3-1
     - INT2's loop crossed over at 40 MHz and its 200 x 1 um pair hung about as much
       capacitance on each virtual ground as C2, so an Rdac2 current step reached only 8 to
       18% of Rz x dI plus the C2 ramp by the next comparator sample, 3 ns later.
     - blocker
     - fp_ota rebuilt around a 200 x 0.35 um pair on a 600 uA tail, and a 78 fF Cz across
       each Rz against the pole that Rz makes with the virtual-ground capacitance. The loop
       crossed over at 259 to 373 MHz with schematic slices as its load (207 to 292 MHz with
       the extracted core, R6-1), and the share at 3 ns is 91.1% at ss_hot and 93
       to 94% at the other corners (second attempt, with C2 centred for RC 0.9).
     - project row ``int2_step_share`` (``int2step`` bench); ``stability``; ``make sine``
   * - R3-2
     - The comparator clocks led their windows by 4.45 to 4.77 ns, while kp and k2 are set
       for T/2 (3.91 ns).
     - major
     - The counter steps on the falling edge, the retiming stages are latches, and each
       comparator clock passes a delay chain that stands for the window chain. The lead is
       3.76 to 3.88 ns at the four corners with the trimmed fp_fbswitch.
     - project row ``comparator_clock_lead`` (``phases``, at most 200 ps from T/2)
   * - R3-3
     - The retiming flops were not cleared while EN was low, so W0 and W2 could open
       together when EN rose before the first clock edge (9.3 ns in the bench on the old
       cell).
     - major
     - The retiming latches are cleared by EN, and the counter is cleared to 00 in its
       masters.
     - project row ``powerup_window_overlap`` (``phases``, second transient started with
       two stages high)
   * - R3-4
     - One whole-circuit run cost about 700 s of one core, and the sign-off 389
       core-minutes, too much for a 2-core machine.
     - blocker
     - KLU and a 1 ns largest step in every whole-circuit deck, the power-down bench from
       2 us to 1.5 us. fp_phases went from 222 to 210 devices and fp_fbswitch from 64 to 62,
       so the cut by device count is small. reltol=3e-3 and trtol=14 in the whole-circuit
       decks (the power-down deck keeps the defaults) cut a density run at tt by 2.45
       times beside its parent, with the same 143 ones (``doc/cost.md``). The extracted
       core adds devices, so the switch slices are drawn with 8 um fingers (660 transistors
       extracted, not 1,100). The loose tolerances raise a numerical floor that a sine
       shows (50.56 against 66.11 dB at tt), so the sine deck runs at the defaults and the
       DC benches keep them, their counts within a bit
       (``doc/failures/whole-circuit-tolerance-floor.md``). The sign-off's core-minutes
       stand in ``signoff/pending``.
     - density at tt before and after (README, ``doc/cost.md``); CI log
   * - R3-5
     - ``test_gate_resistance`` drove only the INP gate.
     - minor
     - The testgate bench drives both pins, INN from 0.3 V, and prints the worse gate.
     - ``testgate`` (85.4 and 84.8 Ohm at ss_hot)
   * - R3-6
     - The stability bench loaded each virtual ground with one path only, and the phases
       bench left out fp_top's window and clock-line loads.
     - minor
     - stability holds all four slices with their legs and fp_core's bus wires, and phases
       is one plain deck with fp_top's 15 fF on every window and clock line.
     - ``stability``, ``phases``
   * - R3-7
     - fp_ota1 was never run in ``.noise``.
     - minor
     - The model bench runs ``.noise`` of the front end with fp_ota1 in INT1 and its real
       loads. fp_ota1 and the four resistors give 48.4 nV/rtHz at tt (an estimate).
     - model bench (``noise_nv``)
   * - R3-8
     - A -6 dBFS sine gave 57.4 dB at tt, 60.4 dB at ss_hot and 40.5 dB at ss_cold, against
       67.6 dB for the plan's NTF scored the same way.
     - blocker
     - INT2 and lead fixes (R3-1, R3-2), and the capacitors centred for RC 0.9 of nominal
       after the behavioural loop calculation (``scripts/loopcalc.py``). No in-band NTF
       zero has been added.
     - ``make sine`` (``doc/sine.md``): 67.06 dB at tt and 59.44 dB at ss_hot (commit
       00c98b7), 62.5 dB at ss_cold (commit aca451f), all schematic; 66.11 dB at tt and
       57.96 dB at ss_hot with the extracted core (commit 1930bbd), all at reltol=1e-3;
       62.83 dB at ss_hot with the schematic core at reltol=3e-4, which the deck now
       sets; ss_hot stands in ``signoff/pending`` until the extracted core runs there
   * - R3-9
     - The power-down bench averaged 100 to 300 ns, while the circuit was still settling.
     - minor
     - The figure is the average from 1.0 to 1.5 us, and the 0.5 us before it is printed
       beside it.
     - ``powerdown`` (0.790 uA at ff_hot in the clean-clone run, 0.790 uA the 0.5 us before)
   * - R4-1
     - The model gave 61.9 dB at ss_cold and 63.7 dB at ff_hot without noise or mismatch, from
       fitted virtual-ground capacitances, while the transistor sines gave 66.0 dB at ff_hot
       and were limited by a harmonic at ss_cold.
     - blocker
     - The ``model`` bench fits each integrator's lag, series term and capacitor to a step run
       with its real loads at the corner and sample, and takes each OTA's loaded gain. The
       model now gives 68.30, 65.28, 69.14 and 69.75 dB clean at tt, ss_hot, ss_cold and
       ff_hot. ss_hot misses the 67 dB target, and three attempts to re-close it are recorded.
       The model's SNDR beside the transistor sines is not run yet.
     - row ``sndr`` at every corner with three samples (62.14 dB worst, at ss_hot);
       ``doc/model.md``; ``doc/failures/loop-ss_hot-margin.md``; ss_hot listed in
       ``signoff/pending``
   * - R4-2
     - Path mismatch cost 3 to 5 dB on the model at the legs' 0.06% a path, and window width
       mismatch 2.2 dB.
     - major
     - The model takes each path's Rdac1 and Rdac2 from its own legs and each window's width
       from the phases deck, at each sample. With them and each sample's own noise seed, the
       three samples lie within 2.2 dB of the nominal run (ss_cold) and within 1.5 dB at the
       other corners. The legs and windows are not resized.
     - row ``sndr`` with samples; ``make mismatch`` (``doc/model.md``); window width stays
       listed in ``signoff/pending``
   * - R4-3
     - The model held a late path's legs off until its decision came, while the circuit's NOR
       latch feeds the previous bit for the whole window.
     - major
     - A decision that is not ready when its window opens is lost. The latch's previous bit
       is fed back and carried by DOUT, and the model counts such decisions.
     - ``tests/test_model.py`` (a comparator slower than its lead); ``late_decisions`` printed
       by the model bench (0 at every corner)
   * - R4-4
     - Odd-order distortion limits the transistor sine at the slow corners, and the model has
       no term for it.
     - blocker
     - Block candidates measured (``make distortion``, ``doc/distortion.md``): the largest,
       INT1's virtual-ground error on the window edges, gives -72.6 dBc at ss_cold and -89.3 dBc
       at ss_hot. The model without a distortion term shows HD3 and HD5 at -67.2 and -68.7 dBc at
       ss_hot on the sine record, so the loop's dynamics at high RC make most of them. The
       resonator (R5-1 to R5-5) brings the model's to -74.1 and -72.2 dBc. On the transistors
       (extracted core, reltol 3e-4, commit b2f7c4b) ss_hot's fifth stands at -64.9 dBc and
       ss_cold's third at -67.9 dBc, and tt and ff_hot are at -77 dBc or less. One design attempt.
     - ``make distortion``, ``make sine`` (``doc/sine.md``); ``loop-harmonics`` in
       ``signoff/pending``
   * - R4-5
     - The sine's SNDR moves with the simulator's tolerance well past where a count does.
     - major
     - The sine deck runs at reltol 3e-4, and ``make sine-fine`` runs the same tone at 1e-4.
       The extracted core has run at 3e-4 at every corner, at commits 8c65741 and b2f7c4b; no run
       at 1e-4 has finished yet.
     - ``make sine``; ``sine-after-fix`` in ``signoff/pending``
   * - R4-6
     - With EN low a current flows from the input source through Rin, the reset gates and
       the common-mode sense strings, and with fp_resonator through its strips as well (433 nA
       at tt).
     - minor
     - The path is kept. The powerdown bench reads both input sources and prints the
       differential power-down input resistance: 0.69, 0.56 and 0.64 MOhm at tt, ss_cold and
       ff_hot (extracted core, commit 0e4e273), given in the README.
     - powerdown bench (``rin_pd_mohm``), run by hand at tt, ss_cold and ff_hot
   * - R4-7
     - The stability and start-up benches held VCM with an ideal source.
     - minor
     - Both benches take VCM from fp_refdiv on the reference pair. Every margin held on the
       schematic slices (INT2 61.0 deg and its common mode 74.5 deg at ss_cold; see R6-1 for
       the drawn load) and start-up settles in 176 ns at ss_cold.
     - ``stability``, ``startup`` (``signoff sim``, commit b6e632a)
   * - R4-8
     - The decks picked worsts in ``.control`` code that no test exercised.
     - minor
     - The decks print every value, and ``scripts/pick.py`` picks the row's figure, with
       tests for each pick and each guard.
     - ``tests/test_pick.py``; ``int2step``, ``comparator``, ``core``, ``testgate``, ``phases``
       with the same figures as before
   * - R4-9
     - The pending list, README and review table described the model and the core wrongly in
       places.
     - minor
     - Corrected with this change.
     - ``signoff/pending``, README, this table
   * - R4-10
     - The sign-off took 214 to 248 core-minutes before the model and agreement benches.
     - blocker
     - The whole-circuit benches simulate the drawn core with its parallel fingers merged
       (``scripts/merge_fingers.py``, built by ``make build``), 30 to 37% less CPU a run
       with the same counts. The model bench takes about 90 s a run. The clean-clone run of
       commit e8c29ad took 200.5 core-minutes, 0.5 over, and stays listed.
     - ``doc/cost.md``; the clean-clone run's core-minutes in the README;
       ``signoff-budget`` in ``signoff/pending``
   * - R4-11
     - A comparator lead shorter than T/2 spreads over the corners and lets a late decision
       flip Q in mid-window.
     - blocker
     - The lead stays at T/2 from matched chains. The model takes each path's measured lead
       (3.87 to 3.95 ns) and each comparator's delay and regeneration time.
     - ``comparator_clock_lead``; model bench
   * - R4-12
     - A resonator resistor for an in-band NTF zero was sized for the wrong capacitors and
       its spread capacitance can make it grow in overload.
     - major
     - ``fp_resonator`` is 2.2 MOhm of res_high_po, 0.35 um wide, in eight segments a side,
       sized for the built C1 and C2. Its lag at 600 kHz is 4.0 to 8.5 deg, and the OTAs' finite
       gain and Rz keep it damped with the loop open, at an estimated Q of 5.9 to 8.0
       (``doc/resonator.md``). Rows R5-1 to R5-6.
     - model bench (``rres_lag_deg`` in ``model_loop.log``); ``make overload``
   * - R4-13
     - The kit gives about 0.07% a path for the Rdac1 legs, and 0.03% needs six times the
       area.
     - major
     - The model draws each path's legs from the kit at every sample. Ten draws at ss_cold
       (63.88 to 66.65 dB) and thirty at ss_hot (26 scored, 60.74 to 64.43 dB, three under
       62 dB) are recorded. The tolerances are not set from them yet.
     - ``make mismatch`` (``doc/model.md``)
   * - R4-14
     - The noise term of 40 nV/rtHz was below the resistors' own floor.
     - major
     - The model bench takes the front end's input-referred noise from ``.noise`` at each
       corner, flicker in, as an estimate: 48.4, 58.5, 40.5 and 49.8 nV/rtHz at tt, ss_hot,
       ss_cold and ff_hot.
     - model bench (``noise_nv``)
   * - R4-15
     - The drawn core cost 6.4 dB at ss_hot on the transistor sine.
     - blocker
     - The charge bench (``make charge``, ``doc/charge.md``) finds the drawn core's terms linear
       in the bits: each window gives 3.7% less of its bit to INT1 and the next window 2.5% more,
       which the loop shapes; path-to-path terms differ by at most 0.017%. At commit b2f7c4b,
       reltol 3e-4, the extracted core's sine at ss_hot gives 62.73 dB against the schematic
       core's 64.87 dB, a loss of 2.14 dB (6.4 dB before the resonator). No mend of the drawing yet.
     - ``make charge``; ``drawn-core-ss_hot`` in ``signoff/pending``
   * - R5-1
     - A resonator of 2.2 MOhm in res_high_po carries about 0.37 pF along its length, lags the
       zero by tens of degrees and turns the open-loop resonator's damping negative.
     - major
     - The resistor is at the narrowest width, about 80 fF a side, and eight segments carry the
       kit's own spread capacitance. The lag at 600 kHz is 6.0 deg at tt and 8.5 deg at ss_hot,
       1.4e5 to 2e5 /s of negative damping against 3e5 to 6e5 /s of damping from the OTAs' gain
       and Rz. res_xhigh_po, with a sixth of the capacitance, was tried first and left
       (R5-6).
     - model bench (``rres_lag_deg``), ``doc/resonator.md``
   * - R5-2
     - Beyond full scale both integrators run to their rails, and the resonator could hold an
       oscillation after the input returns.
     - major
     - With the comparators held, the two integrators and the resonator decay with an estimated
       Q of 5.9 to 8.0 (2.6 to 5.9 us), from the model's equations, the bench's block values and
       the lag. No overload reset is built. A whole-circuit run at +1.2 of full scale for 2.5 us
       counted 93 to 96 ones of 128 from 250 ns after the input returned to +0.5, at ss_hot and
       ss_cold, with the xhigh_po resonator (commit d6d7b9f); not repeated with high_po.
     - ``make overload`` (``benches/overload.sp``) at ss_hot and ss_cold
   * - R5-3
     - The resonator's value moves with its corner and temperature, so the zero could leave
       the band.
     - minor
     - In the kit's corners Rres/Rin stays at 107 to 114 against 110 at tt. The model bench takes
       each corner's Rres from its own instance, and a model sweep over 1.8 to 2.7 MOhm moves the
       figures by about as much as a change of tone phase does.
     - model bench (``rres_kohm``)
   * - R5-4
     - Centring C1 and C2 for RC 0.95 raises the coefficients at the low-RC corners, where the
       loop was closest to instability.
     - major
     - The stability and INT2 step rows rerun at the new C2 (61.1 deg at ss_cold with the
       schematic slices as INT2's load, 90.9% at ss_hot). The model gives 68.33 and 70.06 dB clean at the two cold crossings (fast with low
       R and C, slow with high R and C), against 65.5 dB at the first with the capacitors at 0.9
       and the resonator.
     - ``stability``, ``int2step``; ``make model-corners``
   * - R5-5
     - The Rz fault was a direct-path loss that the loop could not hide; with the resonator
       holding the noise shaping, the fault could stop moving the model's SNDR.
     - minor
     - The fault's patch follows the new C2. Without Rz the model gives 50.0 dB at ss_cold and
       54.8 dB at ff_hot on the nominal block values, so the ``sndr`` row still fails.
     - ``[[fault]]`` ``int2_rz_dropped``
   * - R5-6
     - The kit's xhigh_po body is a behavioural resistor whose square overflows in Newton's
       first steps, and 13 of 32 whole-circuit DC runs printed the error in the clean-clone run
       of commit fe2fa94.
     - blocker
     - The resonator is res_high_po (commit f9a323c). The failing decks rerun with it printed no
       overflow (``doc/failures/resonator-xhigh_po-overflow.md``).
     - ``density_error``, ``testmode_count`` in the sign-off
   * - R6-1
     - INT2's margin was judged on schematic slices and 20 fF a node. The extracted core and
       fp_resonator give 59.53 deg at ss_cold.
     - minor
     - Trunks spread (59.72 deg). Unmet after three attempts.
     - ``stability``, ``int2_phase_margin_drawn_load``
