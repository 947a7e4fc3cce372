Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the requirements. Every fault that was found is listed below with the change it led to and the run that covers it. A second review of the plan added S1. Later reviews of the landed schematic (C1, C2), of the plan for the drawn core and the model (R8 to R11), of the plan for the enable pin (R12 to R14), of the plan for the drawn leaves and the macro (R15, R16), of the wake sequence and the larger pair (R17 to R23), and of the plan for the 1.2 V variant `gigbuf_lv` (R24 to R27) added the rows below them. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the Miller currents entering at the cascode sources, the two non-dominant poles form a lightly damped pair near 100 MHz. Where the loop phase reaches -180 degrees the loop gain is about gm(pair device) / (gm(NMOS cascode) + gm(PMOS cascode)), about 0.7 with 20 uA cascodes, while the phase margin at the unity crossing still reads about 80 degrees.
     - high
     - Cascode branches at 50 uA and wide cascodes, so their summed gm is about four times that of one pair device. A gain-margin row of at least 10 dB with 5 pF and 30 pF.
     - Stability bench: loop gain to 1 GHz in both modes, ``pm_deg`` at every unity crossing and ``gain_margin_db`` at every -180 degree crossing (rows phase_margin, gain_margin). The worst figures with the extracted core are 60.8 degrees (ff_cold, 30 pF) and 21.3 dB (ff_cold, 5 pF), with the 320/3 um pair. Outside CI, the 10 mV step into 5 pF alone (``make review``, bench smallstep) overshoots by 6.9% at ff_cold and 2.8% at ss_hot and settles to 1% of the step in 100 and 145 ns, with no ringing beyond the first overshoot.
   * - R2
     - With 50 uA sinks under a 60 uA tail, the rising edge at ss_hot slews at about 3 V/us and the sink that takes the whole tail cuts off its cascode.
     - medium
     - Sinks at 80 uA, Miller capacitors of 5.2 pF each (under 12 pF in all at the wcs corner, 4.2 pF each since R23), slew budget 5 V/us.
     - Settle bench prints the slew rate of each edge (row settling, every corner).
   * - R3
     - The readback error of a sample is minus its non-flipping offset. With 0.3 mV sigma of random non-flipping offset, about one sample in ten fails the 0.5 mV readback row, so 30 samples all pass only about one run in twenty.
     - high
     - Budget of 0.15 mV systematic and 0.08 mV sigma for the non-flipping part, and the flipping offset shared out between pair, sinks and mirror.
     - Offset bench prints the non-flipping part of every sample beside its readback error (rows testmode_readback and offset_3sigma, every corner). Outside CI, ``make review`` runs the offset with mismatch left on in one group at a time and writes ``doc/offset_groups.md`` (see C2).
   * - R4
     - Stack headroom was checked at ff_cold, but heat lowers the thresholds by 60 to 80 mV and raises every Vdsat. The stacks under gn and above gp are tightest at ss_hot and at ff, 105 C, 3.0 V.
     - high
     - Stacks sized at ss_hot and checked at ff, 105 C, 3.0 V. The first cut still missed there, which C1 mends.
     - Headroom deck (``signoff sim crossings/crossings.toml headroom --schematic``), run by ``make crossings`` at the four corners and the four crossings, recorded in ``doc/crossings.md``.
   * - R5
     - The Monticelli loop keeps the output PMOS near 0.7 of its quiescent current at 0.3 V out, so the output NMOS sinks about 250 uA there, not 190 uA.
     - medium
     - Output NMOS of 100 um / 0.5 um, with at least 106 mV of margin at 0.3 V out and about 250 uA at every corner.
     - The headroom deck prints the output NMOS current and its Vds - Vdsat at 0.2, 0.3, 1.0 and 1.6 V out (``doc/crossings.md``). The gain bench prints the output currents (row dc_gain).
   * - R6
     - The noise budget left out the gate switches and 105 C. The conducting gate switch is in series with the input, and the figure rises with temperature.
     - medium
     - Gate switches under 1 kOhm over the input range, the bench's source resistor noiseless.
     - Noise bench prints its largest contributors (stretch row noise_10k, every corner).
   * - R7
     - gb_core holds NMOS devices in its gate transmission gates but had no vss port, so their bulks float and the drawn core cannot match in LVS.
     - medium
     - vss added to gb_core and to its instance in gb_amp.
     - Every bench drives vss as a named net. LVS of the drawn core matches in ``signoff/gb_core.toml``.
   * - S1
     - Stability judged at one unstated input level. At 0.2 V in the output NMOS carries about 250 uA near triode and the floating control moves its current, which changes the damping of the non-dominant pair, while the low-output transient benches use 20 pF.
     - medium
     - None needed in the circuit. The stability bench measures both modes at 0.2, 1.0 and 1.6 V in, at 5 pF and 30 pF.
     - Stability bench, every corner (rows phase_margin and gain_margin hold the worst of the six cases).
   * - C1
     - Headroom at ff, 105 C, 3.0 V: the output-side PMOS cascode at -6 mV (0.3 V out), the NMOS cascodes at 22 mV and 10 mV (1.6 V out), the output NMOS at 92 mV (0.3 V out), and at ss_hot -12 mV for the output NMOS at 0.2 V out. The cascode gates came from lone diodes whose Vgs does not follow the Vdsat of the sinks and the mirror.
     - high
     - Cascode gates from a cascode replica on a triode device held by the same gate, a sink replica for nsink, output PMOS narrowed to 40 um for Vsg above gp, output NMOS widened to 100 um, sinks and NMOS cascodes widened. Every stacked device keeps at least 104 mV at 0.3, 1.0 and 1.6 V out at every corner and crossing. The output NMOS keeps only 3 to 43 mV at 0.2 V out against 50 mV, because at 105 C it would take about five times the width, which costs the NMOS cascode under gn its margin. That case is open in the pending list, and no row is missed.
     - Headroom deck at every corner and crossing (``make crossings``, ``doc/crossings.md``), and every row at every corner in CI.
   * - C2
     - The offset with mismatch on one group at a time (pair 0.40, sinks 0.43, mirror 0.23, the rest 0.03 mV sigma, 30 samples) added up to less than the whole buffer (0.82 to 1.01 mV).
     - low
     - None in the circuit. A device with mm_ok=0 takes no random draws, so every group took the same first draws and the groups read one shared sampling error. With a copy beside each switched-off device to take its draws, the four shares add up to the whole buffer sample by sample within 5 uV rms, so no group was left out and there is no interaction.
     - ``make review`` (``crossings/offset_groups.py``, both methods, ``doc/offset_groups.md``), and the record in the design notes.
   * - R8
     - With the core extracted, the gain bench's device probes inside the core find no device, the runs are void and dc_gain has no value.
     - high
     - The gain bench probes only gb_out. Every margin moved to the headroom deck, which runs with ``--schematic`` outside CI.
     - Row dc_gain met at every corner with the extracted core (96.2 dB at ss_hot, 0.3 V out), and the headroom record in ``doc/crossings.md``.
   * - R9
     - A planted circuit fault in the drawn core's schematic never reaches the simulation, which uses the extracted netlist.
     - medium
     - The circuit fault that moves a model figure is planted in gb_out, which stays schematic: the Miller capacitors at half their area (``tests/faults/miller_cap_area.patch``). The bias-reference fault of the first cut (``tests/faults/tail_reference_size.patch``, every ptail mirror at a sixth) no longer reaches the model, because since the wake sequence the sinks never reach the ready detector's reference and the buffer stays held.
     - Fault runs of ``signoff run signoff/gigbuf.toml``: the Miller fault takes phase_margin from met to missed (42 deg at ff_cold, 30 pF, schematic), and the model follows it (unity-gain frequency 12.0 MHz and phase margin 45.2 deg on transistors and model alike at ff_cold, model_settling 11.9% there, run once outside CI with the patch applied). The bias-reference fault takes function_tt from met to missed (1.5 V of error, ``out`` stays at 1.65 V).
   * - R10
     - A model whose slew is fitted from the settle stimulus copies a wrong slew and meets its row on the same stimulus.
     - medium
     - The model bench fits slew, and the sharpness with which each edge leaves slewing, on a step of its own (1.6 to 0.2 V and back, falling edge first), and runs the settle stimulus (0.3 to 1.5 V and back) only for the comparison.
     - ``tests/test_modelfit.py``: a behavioural amplifier of known parameters is fitted on the fitting step and then predicts its own settling on the settle stimulus within 5% (0.25% in the last run), and unequal edges are told apart in both orders.
   * - R11
     - The settle stimulus does not reach either output limit, so it cannot give the model's swing.
     - medium
     - The swing limits come from an open-loop DC sweep of gb_amp with the tester load, the input overdriven by up to 100 mV either way around 1.0 V. The fit refuses a sweep whose ends are not flat.
     - Model bench at every corner in CI (vout_high_v and vout_low_v in its log), and ``tests/test_modelfit.py`` on a synthetic clipped transfer, an unclipped one and an inverted one.
   * - R12
     - A pin pull-down like the one on ``swap`` (0.5/20 um, gate on vdd) carries 4 to 12 uA while its pin is high (4.4 uA at ss_hot to 12.0 uA at ff_cold). Used for a power-down pin that is high while off, or left on ``swap`` held high while off, it draws 40 to 80 times the 0.1 uA budget, and a figure read from vdd alone never sees it.
     - high
     - The pin is ``en``, active high, so its pull-down carries nothing while off. The ``swap`` pull-down is gated by ``offb`` and is off while the buffer is. The off-state figure adds the currents into vdd, ``en`` and ``swap``.
     - Row off_supply (bench ``off``, every corner): ``swap`` low and high, bench current on and off, 0.2, 1.0 and 1.6 V in. The planted fault ``tests/faults/swap_pull_always_on.patch`` (the ``swap`` pull-down gated by vdd) turns it from met (worst 3.0 nA, ss_hot, extracted core) to missed (12.0 uA at ff_cold).
   * - R13
     - The nsink line holds about 21,900 um2 of thick-oxide gate, estimated at 70 to 100 pF, charged by one 10 uA leg, so a plain restart was expected to take 5 to 9 us.
     - high
     - Wake budgeted at 5 us with a row of 10 us. A plain restart was simulated first and woke in 3.0 to 3.3 us, because below threshold the line carries about 30 pF, so neither a held line nor a boost was added and every line is forced while off. With the sinks later shortened to 640/10 um it woke in 2.32 to 2.45 us, but through a rail-to-rail excursion (R17). The wake sequence then added a 60 uA boost on ``nsink``, and the 768/12 um sinks came back.
     - Row wake (bench ``wake``, every corner, worst 1.08 us at ss_hot with the extracted core), and ``make crossings`` at the four crossings and at ss_cold.
   * - R14
     - The benches draw the bench current from vdd so that supply_current counts it. With ``ibias`` shorted to vss while off, those 10 uA still leave vdd and the off-state figure reads about 10 uA.
     - medium
     - The off-state benches feed the bench current from a source of its own. The figure counts the buffer's own pins, and the bench current is printed beside it.
     - Row off_supply with the bench current on and off (``bench_current_ua`` in the off bench's log reads the 10 uA that the short carries), met at every corner and crossing.
   * - R15
     - A configuration that lists one drawn leaf gets only that leaf from signoff. The settle, startup and function benches included only ``gb_amp`` and ``gigbuf``, so in ``gb_out``'s, ``gb_bias``'s and ``gb_tmctl``'s own runs the other five leaves were undefined. The macro's schematic ``gigbuf`` holds only the ``gb_amp`` instance, so its LVS had nothing below it.
     - medium
     - Every bench includes every leaf schematic ahead of ``gb_amp``, and signoff drops the copies of the cells that a configuration lists. ``make layout`` writes the macro's schematic file from the six leaves, ``gb_amp`` and ``gigbuf``, leaving out ``gb_amp``'s estimated wire loads, which LVS refuses as ideal elements and the macro's extraction replaces.
     - Each leaf's own configuration (``signoff/gb_fold.toml``, ``gb_out``, ``gb_abctl``, ``gb_bias``, ``gb_tmctl``, with ``gb_core`` before them) and ``signoff/gigbuf_macro.toml`` pass ``signoff run`` in CI (``make check``), with drc, lvs, pex and the one row of each. The macro's planted fault ``tests/faults/macro_strap_wrong_net.patch`` (one stub of gb_fold landed on the wrong track) is caught by its LVS.
   * - R16
     - Once gb_fold, gb_bias, gb_tmctl and gb_out are drawn, every bench simulates their extracted layouts and the buffer's configuration runs no LVS, so the planted faults that edit only a schematic no longer reach any simulation and CI fails.
     - medium
     - Each circuit fault in a drawn block changes the block's layout script as well as its schematic, and its entry has ``build = "make layout"``: ``sink_switch_phase`` (gb_fold), ``tail_reference_size`` (gb_bias), ``swap_pull_always_on`` and ``hold_ignores_ready`` (gb_tmctl), ``miller_cap_area`` (gb_out). Each patched layout still matches its patched schematic in LVS.
     - The faults check of ``signoff run signoff/gigbuf.toml`` in CI, with all six leaves drawn: every ``[[fault]]`` moves its row from met to missed.
   * - R17
     - Wake drove the test bus from rail to rail. ``iabn`` came up with ``ptail`` while ``iabp`` was still at vdd, the floating NMOS dragged ``gp`` down, and the tail then ran against sinks that were still off: ``out`` went to 2.26 to 2.45 V and then to within 3 mV of vss before it slewed to its level.
     - high
     - A ready signal from the sinks' current releases ``hold``, which keeps both output gates, both translinear lines and both Miller plates at their rails and both pair gates on ``in``. The translinear lines ramp over some 50 ns once released, so the output stage turns on while the loop follows.
     - Row wake_excursion (wake bench, every corner): ``out`` beyond the span between the load's 1.65 V and its final level, over fast wakes at 0.2 and 1.6 V in, a second wake after 10 us off, a 50 ns off pulse, a 20 us ``en`` ramp and the power-downs between them. The planted fault ``tests/faults/hold_ignores_ready.patch`` (``hold`` from ``off`` alone) takes it from met to missed by 0.8 to 1.4 V. Worst figures are in the README.
   * - R18
     - A slow ``en`` edge left the pin buffer between its states with the bias and output pulls half on: ``out`` reached vdd and the supply peaked at 1.1 to 1.9 mA.
     - high
     - ``en`` enters through a Schmitt trigger of long sg13_hv devices, with the sequence of R17 behind it.
     - The wake bench's 20 us ramp counts in wake_excursion, and the bench prints ``supply_peak_ratio``, the largest 100 ns mean of the supply current during the ramp over the on-state current. ``make crossings`` ramps ``en`` up and down at every corner and crossing and records both thresholds, the hysteresis (budget at least 0.3 V) and the supply peak (``doc/crossings.md``).
   * - R19
     - Holding ``ptail`` until ready would stop the legs that charge ``nsink`` and ``ncas``, so ready would never rise.
     - high
     - No bias leg is held. The plan held the tail device alone on a line of its own, but its turn-on then kicked ``out`` by 76 mV through the 320/3 um pair's gate capacitance while nothing drove ``out``. With both pair gates on ``in`` while held, the tail runs from the start of the wake, and the held tail line was dropped.
     - Wake bench: the measurement fails unless ``rdy`` rises once in every wake, and row wake at every corner. The kick of the held tail is recorded in the design notes.
   * - R20
     - The ready detector's node floats at its last level through a power-down, so a second wake would release the loop with ``nsink`` at 0 V.
     - high
     - The node is reset by ``off``, and two long diodes switched by ``offb`` pull it toward not ready while ``en`` is high, which the sink copy beats.
     - Wake bench: a second wake after 10 us off and a wake after a 50 ns off pulse, and its measurement fails if ``rdy`` is high when ``en`` starts to rise. The startup bench (supply and ``en`` rising together, row startup). ``make crossings`` raises ``en`` before the bench current and records that ``out`` stays where the load holds it until the current arrives.
   * - R21
     - A ready signal taken from the voltage of ``nsink`` releases the loop with the sinks at 18 to 33 uA, short of the tail.
     - medium
     - Ready is a current: a copy of a sink, 7/6 of the replica under a cascode of its own, mirrored against one bench current, trips at 6/7 of the sinks' working current. A 60 uA boost charges ``nsink`` until then.
     - Wake bench prints ``sink_ratio_at_rdy``, a probe of a sink's size on a copy of ``nsink`` at the sinks' Vds, at the ``rdy`` edge over its final current (budget at least 0.8).
   * - R22
     - With only the pair four times larger, the noise at ss_hot stays within 0.1 nV/rtHz of the 29 nV/rtHz budget.
     - low
     - Sinks back at 768/12 um, the pair at 320/3 um, and the mirror grown at the same W/L to 171/4.275 um, as far as the worst phase margin stays at 60 deg.
     - Stretch row noise_10k with the extracted core at every corner, and rows phase_margin and gain_margin.
   * - R23
     - The larger pair adds capacitance on the tail node and brings the falling edge under its 5 V/us slew budget.
     - low
     - Miller capacitors from 59 to 53 um a side (about 4.2 pF each), which holds both edges at 5 V/us or more at every corner, ss_cold being the tightest.
     - The settle bench prints both edges' slew at every corner (row settling).
   * - R24
     - ``gigbuf_lv``: where both pairs conduct, the input stage's gm doubles but the cascodes' does not. With tails of 2 x 20 uA and branches of 2 x 20 uA the pairs give about 490 uS against about 680 uS of summed cascode gm, so the gain margin at vdd/2 falls to 3 to 4 dB.
     - high
     - Tails of 2 x 10 uA, branches of 2 x 30 uA (35 uA in the sinks and the mirror), pairs near 0.1 uA/um and cascodes near weak inversion, with 5.9 pF of Miller capacitance in all.
     - ``bench/lv/stability.spice`` at 0.15 V, vdd/2 and vdd - 0.15 V in, both modes, 5 and 30 pF, prints ``gain_margin_db`` at every -180 degree crossing (row gain_margin of ``signoff/gigbuf_lv.toml``, every corner). vdd/2 is the worst level, 11.5 dB at tt with 30 pF. The headroom deck (``make review-lv``) prints the output-branch cascodes' summed gm over both pairs', 4.7 to 5.0 at vdd/2 over the five corners (budget at least 4).
   * - R25
     - ``gigbuf_lv``: a sparse output PMOS starves the mirror, swap switch and PMOS cascode above ``gp`` at ff, 105 C and 0.25 V out, and the gain there collapses.
     - high
     - The output PMOS is 60/0.5 um for 56 uA at tt and holds 0.323 V of Vsg at its smallest current at ff_hot (36 uA), the planned 0.3 V, and the floating PMOS, its copy and the floating pair run sparse. This is not enough: at 105 C the mirror and the PMOS cascode need 0.20 and 0.16 V of Vdsat, so the output PMOS needs about 0.42 V there (design notes).
     - ``make review-lv`` runs the headroom deck at every corner at 0.25 V, vdd/2 and vdd - 0.25 V out. At ff_hot and 0.25 V out the output-side PMOS cascode is 77 mV short of saturation and the NMOS cascodes 34 to 50 mV short, and row dc_gain reads 49.7 dB there. Both stay open in ``signoff/pending`` for the next pass.
   * - R26
     - ``gigbuf_lv``: the NMOS pair landed on the uncrossed mirror node gives positive feedback wherever it conducts, and the follower latches.
     - medium
     - The NMOS pair's drains land crossed on the mirror drains, the device on ``ga`` on ``mb`` and the one on ``gb`` on ``ma``, between the mirror and its swap switches.
     - Row function_tt (staircase from 0.15 V to vdd - 0.15 V in both modes, 0.23 mV at tt), and row loop_sign, the sign of the open-loop gain at 1 Hz in both modes at 0.25 V, vdd/2 and vdd - 0.25 V out. The planted fault ``tests/faults/lv_nmos_pair_uncrossed.patch`` lands the drains uncrossed, and function_tt then reads 1041 mV.
   * - R27
     - ``gigbuf_lv``: an offset level at 0.3 V in was meant as the PMOS pair alone, but the NMOS pair turns on near 0.29 V at tt and lower at the hot corners, so no level isolated one pair.
     - medium
     - Offset and readback at 0.15 V, vdd/2 and vdd - 0.15 V in, with both tail currents printed at each level.
     - ``bench/lv/offset.spice`` prints ``ptail_ua`` and ``ntail_ua`` beside every sample (rows offset_3sigma and testmode_readback, every corner). At ss_cold the NMOS tail carries 0.3 uA at 0.15 V in and the PMOS tail 1 nA at vdd - 0.15 V, so each end is one pair alone. At ff_hot the NMOS tail still carries 7.2 of its 13.5 uA at 0.15 V in, and the PMOS tail 0.8 uA at vdd - 0.15 V, so there neither end is one pair alone. The overlap deck (``make review-lv``) gives the range where both tails carry at least half their current, 0.28 to 0.59 V at ss_cold and 0.13 to 0.74 V at ff_hot.
   * - R28
     - A bench current lost after ``rdy`` rises is not detected, and ``out`` is pulled toward vss.
     - medium
     - Circuit unchanged. The README and datasheet, Power-down, say to keep the bench current on until ``en`` is low.
     - No run covers it.
