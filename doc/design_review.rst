Design review
=============

The plan was reviewed before design work, from the specification, the locked limits and the plan alone, each review looking for one kind of failure across the whole design. Each finding below was fixed in the plan without easing a requirement. The last column names the bench or run that covers it. Figures from those benches are in the README and come from the schematic unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Model SFDR taken from a 4096-point record with kT/C noise (noise bins near -102 dBc) against a noiseless transistor record, so the 3 dB agreement row passes or fails by chance.
     - Serious
     - Agreement compares a noiseless 128-point model record with the transistor record built alike. The noisy 4096-point record gives SNDR only. Model tables are fitted smoothly, and the transistor SFDR is shown converged.
     - The model bench (benches/model.tcl): sfdr_delta_db from the noiseless 128-point model record and the transistor record built alike, sndr_db from the 4096-point record with noise. ``make converge`` (runs/converge.txt) for the transistor SFDR.
   * - R2
     - The published clock doubler kicks a node to about 2.3 V from discharged nodes and needs three clocks to charge C_B at slow.
     - Serious
     - No doubler. C_B is charged through a PMOS gated by the switch gate, with its n-well on the top plate of C_B.
     - stress bench (power-up and start-up cases), startup bench.
   * - R3
     - With en low C_B recharges within nanoseconds, so a 0 V .ic is gone before the enable edge and a deadlocking design would pass.
     - Serious
     - en high from t = 0 with every bootstrap node at 0 V by .ic, clk low and clk high at t = 0, outputs at the opposite extreme, a power-up ramp, and a failure if C_B is above 50 mV at the enable edge.
     - startup bench.
   * - R4
     - The DC operating point is not the track state, so the track pole can fall to the kHz range and a narrow band reads 12 to 30 uV instead of 83 uV.
     - Serious
     - Integrate (outp - botp) - (outn - botn) from 1 Hz to 100 GHz, print Ron, the pole and sqrt(2kT/C_H), and fail unless the pole is two decades inside the band.
     - noise bench.
   * - R5
     - Wiring capacitance from the boosted nets to substrate reads about 0.9 V of excess at every corner.
     - Serious
     - The scan reads device instances by kit model only (sg13 transistors and cap_cmim). Wiring capacitance is not a capacitor of the design.
     - stress bench and tests/stress.test.
   * - R6
     - Gate feedthrough after cut-off is a gain error of 0.4 to 1.0 LSB at full scale at fast, and the staircase stopped at 0.9 of full scale.
     - Serious
     - Term budgeted at 0.4 LSB through the main switch width and gate-net routing. Both extremes, alternating, are in the staircase.
     - function bench (error_lsb and gain_error_lsb) at every corner.
   * - R7
     - Slow-corner overdrive computed without Cp gives Ron of 1 to 1.6 kohm and HD3 near -88 dBc.
     - Minor
     - C_B and the main switch sized with the full formula against Vth at ss, -20 C and Vsb = 1.0 V.
     - sfdr and function benches at slow, bootswitch block bench (vgs_min_v, ron_max_ohm).
   * - R8
     - An en runt near a clk edge can raise trk while bot is low, and a trk/trkb overlap drains C_B through the charger.
     - Minor
     - trk's rising path is gated by bot, bot falls only while trk is high, and trk and trkb break before make. The charger is gated by the main switch gate, so it is off whenever the gate is up.
     - clkgen block bench (order_ok), stress bench (en edges within 1 ns of both clk edges). trkb, which no block used, and its break-before-make were removed before clkgen was drawn (R25), and order_ok now judges trk against bot alone.
   * - R9
     - Budgets used nominal capacitors, so noise and droop budgets were exceeded at bcs.
     - Minor
     - Budgets restated at the corner that sets them (noise 85 uV, 0.18 nA per node, 4 ns track time constant).
     - noise and droop benches at fast.
   * - R10
     - The default reltol allows about 1 mV on 1 V nodes, and a forced 1 ns global step costs minutes per corner.
     - Minor
     - reltol 1e-4 in every run, no forced global step, a recorded convergence run.
     - [spice] options in signoff/thrumboot.toml, ``make converge``, CI time.

The landed first cut was then read as netlists and waveforms and run outside its benches, and the plan for the drawn core and the model was reviewed again against the specification and the landed netlists. The findings below were fixed in the design or the plan without easing a requirement.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At slow every hold edge drew about 55 uW for 30 ns (1.8 pJ a sample), because the boost PMOS stayed on while the charger and the gate pull-down conducted. Power read 0.465 uW at slow.
     - Serious
     - The boost gate is lifted to vdd from the clock phase (xrelease_trk and xrelease_mid in series), so the 30 ns path through the charger is gone. A path through the release pair, xfollow_gate and xreset still conducts for about 2 ns while the gate falls, about 44 fJ a switch and edge at fast. Releasing on the gate instead of mid removes that overlap but lets C_B drain longer and raised the edge energy at tt from 0.114 to 0.149 pJ, so the release stays on mid.
     - bootswitch bench (edge_energy_pj, boost_gate_min_v) and power bench at every corner.
   * - R12
     - Runs beyond the benches stopped with 'timestep too small' at the comparator fixture's bias node, and one stress case found no operating point.
     - Serious
     - The fixture's supply and bias follow vdd, so every transient starts from zero with vdd, and the stress cases that fell back to a transient operating point start from .ic on the hold nodes. The stalls themselves turned out not to come from the fixture but from a NaN at clock edges that the gate-current part of the device model most likely causes (doc/failures.rst).
     - ``make crossings`` (runs/crossings.txt), which also runs the sfdr bench. Open: the clock-edge stalls remain, and two sfdr crossings stalled (signoff/pending).
   * - R13
     - Probes through the thrumboot wrapper (xdut.xcore...) are not renamed to the extracted core's flat nets, so the startup bench and the stress scan would find nothing once the core has a layout.
     - Serious
     - Benches that probe or set inner nets instantiate clkgen and core at deck level. The stress scan accepts hierarchical and flat names and compares its device count with the schematic's.
     - startup, noise and stress benches on the extracted core (signoff/thrumboot.toml lists the core's layout), tests/stress.test with a flat, extracted-style core and a device-count test.
   * - R14
     - A patch to the bootswitch schematic alone never reaches the extracted core that every row simulates.
     - Serious
     - The protection-device fault patches the layout script and the schematic together and rebuilds the layout.
     - The fault entries no_protection and no_protection_function in signoff/thrumboot.toml, with build = "make layout". LVS matches on the patched core. The stress row does not catch the slip in this design, because the clamp on mid then holds the gate at vdd and nothing is boosted (doc/failures.rst), so that entry is a listed miss in signoff/pending. The function row catches it (110.5 LSB at tt).
   * - R15
     - Bottom-plate timing from the late phase fails no specification row, and signoff runs only benches that some row uses.
     - Serious
     - Rows of the project's own on the clkgen bench (guard times and edges, signed) and on the bootswitch bench (gate drive, hold-edge energy).
     - clkgen and bootswitch rows in signoff/thrumboot.toml, and the fault entry late_bot, which the clkgen_sampling_order row catches (bot falls 0.2 ns after trk at tt). Its effect on the model's pedestal table is in doc/datasheet.rst.
   * - R16
     - Switch nets that fall with the signal after cut-off couple onto the hold nodes, and a floorplan in which both switches face the same side turns that into offset.
     - Serious
     - Array P N P N over N P N P, C_B on the far side of each switch, a vss shield between switch and array, and a budget of 0.3 fF a hold node matched within 0.05 fF.
     - coupling figures of the core bench (signoff/core.toml), from tcl/coupling.tcl on the extracted netlist.
   * - R17
     - A Ron table from an operating point reads 12 kohm to 21 Mohm, because C_B holds no charge in DC.
     - Serious
     - The model's track time constant comes from transients with real clocks, and a recorded run separates static from dynamic spurs before agreement is judged.
     - The model bench, which takes Ron from 4 mV steps in the middle of track at nine levels with real clocks, and runs/model_sfdr_sources.txt, which separates the static HD3 (the fixture's level-dependent charge at the sampling edge, carried by the pedestal table) from the drift of the fixture's recovery during hold.
   * - R18
     - 40 mV over vdd at tt on clkgen nodes, 29 mV at fast in the core, with layout coupling still to come.
     - Minor
     - Dips and overshoots removed at their source (edge rates, order, sizes). The target is at most 25 mV at every corner and crossing.
     - stress bench at every corner on the extracted core, ``make crossings``. The target is missed; the attempts and the best figure are in doc/failures.rst and the target stands in signoff/pending.
   * - R19
     - LVS refuses ideal capacitors, so schematic-only runs lose the estimated wire loads once they leave the drawn blocks.
     - Minor
     - benches/wireloads.spice holds them for schematic-only runs. Every figure names the netlist it came from.
     - bootswitch bench, whose wire loads are now the extracted cell's. The top level's wiring, which left ip/thrumboot.spice when the macro was drawn, is in benches/wires.spice, written by ``make wires`` from the extracted macro and checked by tests/wires.test.
   * - R20
     - Neither the extraction nor the device models carry the n-well capacitance on the top plate of C_B, so the gate drive at slow is optimistic.
     - Minor
     - A bench-level estimate of that well capacitance from the kit's junction figures.
     - bootswitch bench (vgs_min_v, ron_max_ohm).

The signed-off core was then measured on a fresh clone and by runs of its benches with one condition changed, and the plan beyond the specification (sign-off closure, the drawn clock generator and macro, the 1 MS/s mode, the integrator's datasheet) was reviewed against the specification and the landed netlists. The findings below were fixed in the design or the plan without easing a requirement.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The clkgen bench loaded trk with 12 fF and bot with 26 fF, while the drawn core presents about 48 fF and 32 fF. With that load the slowest edge at slow read 1.09 ns against the 1 ns row.
     - Serious
     - The clkgen bench loads its phases with the core, instantiated at deck level so that signoff substitutes the extracted core, and clkgen's drivers are sized for that load.
     - clkgen rows at every corner (benches/clkgen.sp, which now instantiates clkgen and the core with the top level's wire loads and the comparator fixture) and at the crossings (runs/crossings.txt). The extracted core puts 36.5 fF of wiring on trk but only 2.4 fF on bot, so the 1.09 ns read with a fixed 32 fF on bot did not arise, and clkgen's drivers were left as they were. With clkgen drawn and its wiring extracted, the first drawn cell missed at 1.08 ns at slow, and the next at 1.05 ns with ss devices at 1.08 V and 85 C (trk rising). Both were fixed in the layout and the trk driver's PMOS (doc/failures.rst), and ``make crossings`` at commit bfc314b reads the slowest edge at 0.96 ns there.
   * - R22
     - No planted slip reached the stress row. The no_protection patch holds the gate at vdd through the clamp on mid, so stress moves by under 1 mV.
     - Serious
     - xinput at minimum length (0.13 um instead of 5 um) in the schematic and the layout script together is the stress fault. The gate then rises within a nanosecond and the main switch sees about VDD + 0.8 V gate to drain after a full-scale step.
     - The fault entry short_input in signoff/thrumboot.toml (tests/faults/short_input.patch). On the extracted core it reaches the stress row at slow only (133.0 mV over vdd against 38.6 mV at tt and 29.5 mV at fast), because the extracted gate and lower-plate wiring slow the gate rise (doc/failures.rst).
   * - R23
     - SIGNOFF PASS cannot be reached while the no_protection entry aimed at stress stands as a listed miss, so a plan that waits for PASS never moves on.
     - Serious
     - The bar for work beyond the specification is SIGNOFF OPEN with nothing pending but that listed miss and the project's own targets with three recorded attempts.
     - signoff/pending, printed by CI.
   * - R24
     - Once clkgen is drawn, the late_bot patch to the schematic alone no longer reaches the extracted clkgen that every row simulates, and the guard row passes.
     - Serious
     - The late_bot fault patches the clkgen layout script and the schematic together, with build = "make layout", in the configuration that holds the guard row.
     - The fault entry late_bot in signoff/clkgen.toml, whose patch changes layout/clkgen.tcl and ip/clkgen.spice together, with build = "make layout". On the drawn clkgen bot falls 0.08, 0.12 and 0.08 ns after trk at tt, slow and fast, and the clkgen_sampling_order row catches it.
   * - R25
     - A leaner clock generator cannot reach the 0.2 uW target at fast: driving trk and bot alone costs 35 nW, which leaves about 41 nW for the rest of clkgen against about 84 nW today, and each lever left had failed before.
     - Serious
     - The drawn clkgen keeps its circuit, less trkb, and is not aimed at the power target. The target stays open with its attempts.
     - power bench at every corner, which prints clkgen's and the core's power apart: with trkb removed and clkgen drawn, clkgen draws 78, 58 and 129 nW at tt, slow and fast and the core 63, 45 and 123 nW. power-target in signoff/pending, doc/failures.rst (power at the fast corner).
   * - R26
     - The stress margin at slow is trk_n dipping through its coupling to trk at the sampling edge, and a faster trk fall for the real load adds an estimated 3 to 10 mV against 5.7 mV of margin.
     - Minor
     - Only the edge that misses its row is sped up, and the stress bench is rerun at slow and at ss, 1.08 V, 85 C.
     - stress bench at every corner and at the crossings (runs/crossings.txt), including ss, 1.08 V, 85 C. Since clkgen was not resized, the trk edge did not change. The breakpoints through the clock edges did move the stress figures up by 1 to 3 mV, because the earlier ones were under-resolved (doc/failures.rst). With clkgen drawn, the trk driver's PMOS at 1.5 um for the crossing's edge kicked botx 49 mV over vdd at fast, as this finding warned, and at 1.25 um the stress bench reads under 46 mV at every corner and crossing (README, runs/crossings.txt).
   * - R27
     - A memory term keyed to the previous sample cannot carry the comparator fixture's recovery, which drifts 13.8, 6.4, 4.3, 3.4 and 2.8 uV/us over the five holds after one level change.
     - Minor
     - The recovery is a state of the model that persists across samples, with two time constants in seconds fitted on the step run, and the model is held to 3 dB at slow and fast as well.
     - The model bench at every corner, with the project's row model_agreement_extremes at slow and fast beside the locked row at tt. The recovery state, its fit and the record with each term left out are in runs/model_sfdr_sources.txt. Only one of the two time constants is resolved by the fit (doc/failures.rst). At 1 MS/s the row model_agreement_1m compares the model with the transistors at tt, and the bench prints the drift across a change from 250 kS/s to 1 MS/s on both (runs/model_sfdr_sources.txt), after the recovery coupling was gated by the share of the device that is off (doc/failures.rst).
   * - R28
     - Integrator figures recorded before the redraw of clkgen and the 1 MS/s mode go stale, and nothing compares committed model parameter files with what the model bench writes.
     - Minor
     - The integrator's datasheet comes after the drawn macro and the 1 MS/s mode, and the model bench will compare the committed parameter files.
     - Open. It comes with the integrator's datasheet.
   * - R29
     - Figures disagreed between documents (stress at tt, the stalled crossings, Ron at slow), the convergence run predated the drawn core, ``make sim`` failed on a fresh clone because it did not build the layout, and the layout image carried a machine path.
     - Minor
     - One current figure per quantity with history in the past tense, the convergence run repeated on the extracted core, ``make sim`` builds the layout first, and the render names the layout by its repository-relative path.
     - README, doc/datasheet.rst, doc/failures.rst and signoff/pending read at each landing, runs/converge.txt, ``make sim`` from a fresh clone, doc/core_layout.png.
   * - R30
     - The two 'tool:' rows rested on an incomplete diagnosis. The stall is a diverged Newton step across a whole clk edge, after which the PSP gate current is NaN and every retry starts from it, and it repeats bit for bit under a changed wire capacitor.
     - Serious
     - Breakpoints through every clk and en edge of every transient, from an isolated source.
     - runs/stalls.txt (``make stalls``): the clkgen bench over mismatch at slow and the 90 offset runs on the extracted core, with and without the points, and how far the figures move. The offset and startup rows run through at every corner and left signoff/pending. The points were moved to begin 1 ns before each edge after the sfdr crossing at ff, 1.08 V, 85 C stopped at the start of a clk edge (doc/failures.rst).
   * - R31
     - en rising just before clk falls, or falling just after it rises, raised trk after gaten: 146.6 mV of stress at slow.
     - Serious
     - Request set on gate, bot window on trk_late, gate and gaten shielded.
     - stress runt case.
   * - R32
     - Stress figures hold for 2 ns clk and en edges through 1 kohm and a 1 us supply ramp. A standard-cell drive or 20 ns ramp misses the row.
     - Minor
     - The port tables state both.
     - README, doc/datasheet.rst.
   * - R33
     - Full-scale steps were listed as stress cases without saying when the scan applies them. A fast step in track, or before bot returns after clk falls, misses the row.
     - Minor
     - Port tables: steps in hold, after bot returns.
     - README, doc/datasheet.rst.
