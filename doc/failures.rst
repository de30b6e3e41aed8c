Design failures
===============

Each entry is a failure seen in simulation while the design was built, with its cause and the fix that went in. Figures name the bench and corner that showed them.

Clock generator
---------------

Guard times too short
   The first delay chain gave bot 0.39 ns ahead of trk and trk 1.5 ns ahead of the bot return at fast (clkgen bench), against 1 ns and 2 ns. The delays were set by minimum devices with nothing to load them. Each delay stage now has a long PMOS resistor and a 1 um by 1 um gate capacitor on its output. The bench prints 1.52 ns and 3.7 ns at fast, 2.85 ns and 7.0 ns at slow, and checks the window in budget_ok.

Delay stage kicked past the rails
   With the long PMOS gated by the delay input, its channel charge kicked the stage output to 1.75 V and, in the next version, to -0.77 V at the trk edges (stress bench, 558 mV excess at tt). The long device now sits between vdd and the switching PMOS with its gate on vss, so its channel stays formed, and the stage has a single NMOS pull-down.

Solver stall on the clock input
   The clkgen bench stopped at slow with a time step too small on gaten at a clk edge. clk and en were bare gate nodes of about 1 fF behind 1 kohm. The top level now carries 3 fF of pin wiring on clk and en, and the bench carries the same.

Floating nodes kicked past the rails
   Internal stack nodes of the gates (oai21 low and mid, nand2 mid, nor2 mid) and the small buffer outputs trkd, trkbd, req and window swung 60 to 120 mV beyond the rails on neighbouring edges, at tt and slow (stress bench). Each such node now has a MOS gate capacitor, a PMOS to vdd where the node dips and an NMOS to vss where it overshoots, and the trkb output stage was made smaller because trkb drives only its wire.

Delay stage kicked by its input edge
   The input edge of each delay stage kicked the node between the long PMOS resistor and the switching PMOS 40 mV above vdd at tt (stress bench, xd1a). Swapping the two devices, so that the switching PMOS sits at vdd, made it worse (87 mV on the node between them). The resistor is now twice as wide and twice as long, which keeps its resistance and gives the inner node enough junction capacitance to hold it. trk falling to bot rising dropped from 3.7 to 2.8 ns at fast (clkgen bench), still above the 2 ns floor.

Bootstrapped switch
-------------------

Protection device at the hold edge
   xprotect saw 1.43 V drain to source when trk fell (stress bench, tt). Its source node mid was pulled to vss in a fraction of a nanosecond while the gate was still near Vin + VDD. mid now discharges into the lower plate of C_B instead of vss, so xprotect never sees more than the voltage on C_B.

Input device at the hold edge
   With a long, weak xboost to slow the gate rise, the gate lagged boot_top when the lower plate was grounded and xinput saw 1.38 V gate to source. xboost was made strong (1 um), so the gate follows boot_top down.

Lower plate below ground
   After a full-scale step down, the hold-capacitor current at the start of track lifted the bottom-plate node to -0.2 V through the 1 um bottom switch, and the switch saw 1.40 V gate to drain. The bottom switches are now 6 um wide (three fingers).

Main switch at the start of track
   With a strong xboost the gate reaches Vin + VDD within a nanosecond, and after a full-scale step up the main switch saw 1.32 V gate to source while the hold node still held the old sample. The gate now rides on the lower plate of C_B, which is charged through a 3 um long xinput. The lower plate rises more slowly than the hold node follows the input, so the gate-drain voltage stays under VDD.

C_B drained at the start of track
   Three faults lost charge from C_B when trk rose. A clamp on mid switched by trkb lifted the gate through xprotect while the charger was still on. The gate then charged from a floating C_B and pulled the lower plate to -0.34 V. Finally, with the lower-plate reset held longer, the gate pull-down path (xprotect, xdischarge) stayed on and drained C_B through xboost, which left 0.65 V of gate drive at tt (bootswitch bench), Ron of 1.3 to 6.4 kohm and 71 dBc SFDR (sfdr bench, tt). The fix uses two local inverses of trk. The fast one opens xdischarge as soon as trk rises. The slow one (a long NMOS at vss with its gate on vdd, and a gate capacitor) holds the lower plate at ground and keeps the clamp off for about 2 ns, until the gate has drawn its charge. The bootswitch bench now reads 1.00 to 1.06 V of gate drive and 0.59 to 0.87 kohm at tt, and the sfdr bench reads 89 dBc. An earlier slow inverse with the long device gated by trk kicked its own output to 1.38 V and was replaced.

mid and the fast inverse kicked past the rails
   With the pull-down path open in track, mid and the fast inverse output were kicked 70 mV past the rails at the track edges (stress bench, tt and slow). Both now carry a MOS gate capacitor.

Crowbar at the hold edge
   After trk fell, the boost PMOS xboost stayed on, because its release xrelease is gated by the falling gate while boot_top falls with it. For about 30 ns vdd drove xcharge, xboost, xprotect, xdischarge and xreset in series. The bootswitch bench read 0.90 pJ a hold edge at slow (0.13 pJ at tt), boost_gate fell to -0.26 V, and the power bench read 0.48 uW at slow against 0.12 uW at tt. The boost gate is now also lifted to vdd from the clock phase, through two PMOS devices in series (xrelease_trk gated by trk, xrelease_mid gated by mid). With boost_gate at vdd, xboost is off whenever boot_top is at or below vdd, so the charger can no longer feed the gate pull-down. The hold edge now costs 0.06 to 0.13 pJ at every corner and power is 0.06 uW at slow (bootswitch and power benches).

Phase release fighting the input path
   The first release device was one PMOS from vdd gated by trk. At the hold edge it fought xfollow_gate, which still connects boost_gate to boot_bot until the gate falls, and lifted boot_bot, boot_top and the gate by 0.35 V. The main switch then saw 1.40 V gate to drain at tt (stress bench). Gated by mid instead, it turned on only once the gate pull-down had begun, but it stayed on into the next track phase until the clamp raised mid, held boost_gate near 0.9 V and delayed the gate rise by 4 ns while boot_top rose 50 mV above vdd. The series pair opens at once on trk at the track edge and closes on mid at the hold edge, which avoids both.

Gate rise paced by wiring
   With the estimated wire loads moved out of the bootswitch schematic (the extracted layout carries the real ones), the lower plate charged faster through the 3 um xinput, the gate outran the hold node after a full-scale step, and the main switch saw 1.17 V gate to source at slow in the power-up case (stress bench). xinput is now 5 um long, so the pacing no longer depends on wiring. Ron at slow rose from 1.30 to 1.41 kohm (bootswitch bench, without the n-well estimate).

Lower plate dipping at the track edge
   When trk rises, the gate draws its charge from C_B through xboost, and the matching current returns from vss through xreset into the lower plate. boot_bot dips 30 to 40 mV below ground, and xfollow_trk sees up to 37 mV over vdd from gate to source at fast (stress bench, schematic). The target for every device is at most 25 mV over vdd, against the specification's 50 mV. Three changes were tried. xreset at 2 um halved the dip at fast (23 mV) but doubled its own gate coupling, so the first hold edge after power-up, with a floating lower plate, reached 56 mV at slow. xfollow_trk at 0.15 um, to slow the gate rise, made the dip deeper at every corner (57 mV at fast), because the lower plate then met the gate's charge with less of it already delivered. Swapping the delay-stage devices in clkgen, tried for the same margin on the clock side, gave 87 mV. All three were undone. The best schematic figures are 32 mV at tt, 36 mV at slow and 37 mV at fast, inside the specification's limit and above the 25 mV target.

Drawn core
----------

Gate drive lost to the gate wiring
   The first extraction of the bootswitch cell put 6.7 fF of wiring on the gate, 4.2 fF on mid and 6.1 fF on boost_gate, against the 1.5 fF that the bench estimated for the gate and nothing for the other two. All three are charged from C_B as the gate rises, at 7 to 11 mV of drive per femtofarad, so the extracted switch read 0.834 V of gate drive at slow against the 0.85 V row (0.895 V at tt, bootswitch bench on the extracted cell). C_B grew from 10 um to 12 um square (about 220 fF, ten times the gate node with its wiring and wells). The extracted switch now reads 0.899 V at slow, 0.972 V at tt and 1.014 V at fast.

Gate drive at the crossings
   With the 10 um C_B, the bootswitch bench missed its 0.85 V gate-drive row at two crossings on the schematic, 0.789 V at ff, 1.08 V and 85 C and 0.846 V with ss devices and bcs passives. Leakage of the boosted nodes at 85 C drains C_B during the 2 us track. The 12 um C_B met both (0.861 V and 0.907 V) until the bench's wire loads were set from the extracted cell and xmid_hold grew, after which it read 0.800 V and 0.842 V. C_B is now 14 um square (about 300 fF), which reads 0.862 V and 0.897 V there (runs/crossings.txt) and 0.926 V at slow.

Input coupled onto the hold node
   The extracted core read 0.72 LSB of held error at fast against 0.50 LSB on the schematic (core bench). A full-scale input move during hold stepped the held value by 0.52 mV, through 0.47 fF from in to out inside the bootswitch cell. Deleting those capacitors from the extracted netlist restored the schematic figure. They came from the main switch's own contact rows with Metal2 over them, not from the Metal4 input column beside it. The main switch now has one contact a side with no Metal2 above, and its two terminals leave in opposite directions on Metal1. The cell's in-to-out coupling fell to 0.050 fF and the held error at fast to 0.495 LSB.

Notch at the output pin
   A 0.4 um via pad on the new Metal1 output sat at the end of a 0.26 um wire that stopped 0.02 um short of the contact's Metal1, and the kit's deck reported M1.b. The output wire is now 0.4 um tall from the contact to the cell edge.

Phase coupling in the drawn switch
   On the first extracted core the stress bench read 107 mV over vdd at fast and 139 mV at slow, against 35 to 42 mV on the schematic. The trk wiring ran beside trk_n and trk_n_fast, which swing the other way, mostly as Metal2 columns at minimum space (about 0.22 fF/um), 3.4 fF each way per switch, and every trk edge kicked them past the rails through xclamp and xtrk_n_p. The cell now has one trk column for the upper row, the vdd track between trk and trk_n, and wider drain columns. Slow then read 57.7 mV, because boost_gate falls at the track edge while mid and the gate float, through about 1.2 fF of track coupling. The boot_bot track, which xreset holds at that edge, now lies between boost_gate and the mid and gate tracks, and xmid_hold is 1.5 um wide instead of 1 um (the layout alone stopped at 49.5 mV). The extracted core then read 44.3 mV at slow, 35.9 mV at tt and 29.2 mV at fast, and the limit at slow became trk_n dipping at the sampling edge through 0.72 fF to trk.

Column beside the input gate
   Moving devices between the rows twice put the input device's gate column beside a long column from the upper row (first xcharge's vdd, then xboost's boost_gate), each adding about 1 fF to the gate. xinput now sits under the main switch's gate, so that their gate columns meet.

Power at the fast corner
   The extracted core raised power at fast from 0.199 uW (schematic) to 0.262 uW (power bench), against a target of 0.2 uW at every corner. Split by supply, clkgen drew 133 nW (32 nW with en low) and the core 129 nW (56 nW with en low). Gate tunnelling is most of the idle part: an NMOS gate in inversion tunnels 4.8 nA/um2 at ff and 85 C, and the bootswitch's MOS capacitors and its long resistor device sit with their gates high. Three changes to clkgen were tried. MIM hold capacitors with smaller delay loads and longer delay resistors cut clkgen to 70 nW but collapsed the guard times (bot to trk -0.02 ns), because a long PMOS resistor shares its channel charge onto a small load. Plain second delay stages with the original first stages gave 0.246 uW but let the floating nodes of the bot window be kicked 61 mV past the rails. MIM capacitors in place of the five NMOS hold capacitors alone kept every clkgen row and its stress margin and gave 0.252 uW at fast (clkgen bench 92 nW with 16 nW of leakage, against 103 and 26). It was undone, because at slow the operating points of the startup bench and of the stress bench's start-up case then failed through gmin and source stepping. The nodes that those capacitors hold float in DC whenever their gates are off, and the NMOS gates had given them a path. The rest is set by the core: the wiring on trk, the two inverses of trk in each switch with their NMOS gate capacitors and the long NMOS resistor with its gate on vdd, and a crowbar of about 2 ns through xrelease_trk, xrelease_mid, xfollow_gate and xreset while the gate falls. Releasing the boost gate on the gate instead of mid closes that path, but xboost then stays on longer and C_B loses more charge, and the bootswitch bench read 0.149 pJ a hold edge at tt against 0.114 pJ, so the release stays on mid. Moving trk away from its inverses in the drawn switch cut its wiring from 45 to 36 fF. With the core extracted and clkgen a schematic the design read 0.094 uW at slow, 0.131 uW at tt and 0.247 uW at fast (power bench). trkb's output stage and its break-before-make were then removed, and clkgen was drawn, whose own wiring (11.7 fF on trk, 3.7 fF on bot and the gate nodes) costs more than trkb saved. That design read 0.103 uW at slow, 0.141 uW at tt and 0.252 uW at fast (power bench at commit 4ea5036). Since gate and gaten run beside vss shields (gate pulses from en near a clk edge, below) it reads 0.107 uW at slow, 0.146 uW at tt and 0.258 uW at fast, clkgen 0.136 uW and the core 0.122 uW of it at fast (power bench at commit 8c4dfa1, clkgen and core extracted), so the target is missed at fast and stands in signoff/pending.

Drawn clock generator
---------------------

bot edge paced by its wiring
   The first drawn clkgen raised bot in 1.08 ns at slow against the 1 ns edge row, and trk in 0.96 ns (clkgen bench, extracted clkgen and core). bot carried 7.4 fF of wiring inside the cell, because the track request sat in the middle of its row and bot ran about 15 um along the lower channel, with the trk and bot risers 0.42 um apart. The track request now sits at the right end under the bot driver, the bot pin rises straight from its driver's drain, and the risers are 1.4 um apart. bot wiring fell to 3.7 fF and the edge at slow to 0.94 ns.

Gate columns coupled to their outputs
   The stress bench read 76.3 mV over vdd at slow with the first drawn clkgen, against 50 mV. Gate and output columns sat 0.22 um apart (about 0.2 fF/um), and gate_late ran beside reqn on adjacent tracks for about 8 um, so at the sampling edge with en falling reqn went 76 mV below vss and gate, window and trkd 60 to 65 mV past the rails. A run with every net-to-net coupling of the cell halved brought all of them under 46 mV. Channel columns now stand 0.75 um from the gate column, gate columns step 0.55 um away from a lone output, and the tracks were reassigned. The stress bench then read 45.7 mV at slow, and the cell grew from 35.8 to 40.7 um wide. With the top level's wiring taken from the extracted macro it read 45.4 mV at slow and 39.8 mV at fast (CI run at commit a12c345), both on clkgen devices in the enable case, so clkgen also sets the margin to the project's 25 mV target as well as the bootswitch (lower plate dipping at the track edge, above).

trk rise at a hot, low-supply crossing
   ``make crossings`` at commit 0ab2955 read the slowest clkgen edge at 1.05 ns with ss devices at 1.08 V and 85 C, against the 1 ns row (the corners read 0.73, 0.92 and 0.59 ns). It was trk rising, driven by the 1 um PMOS of xtrkbuf2 into 54 fF (48 fF from the core, 6 fF of top-level wire). At 1.5 um, in the schematic and the layout script, trk rose in 0.73 ns there, but the faster edge kicked botx, the bot window's output, 49 mV over vdd through the trk-gated devices of xbot, and the stress bench read 48.5 mV at fast against 39.8 mV before (CI run at commit f4cae08). At 1.25 um trk rises within the 0.96 ns of its falling edge at that crossing, which is now the slowest edge, and the stress bench reads 36.7, 45.2 and 44.4 mV at tt, slow and fast (``signoff sim``).

Gate pulses from en near a clk edge
   With en rising 1 to 6 ns before a falling clk edge, or falling 1 to 4 ns after a rising one, the stress bench read 146.6 mV over vdd at slow (``signoff sim`` at commit ab4978d), and 93.8 and 82.0 mV at tt and fast, against 50 mV. Its enable case had placed en only where it never shortens a gate pulse, so the case was added to the scan first. A gate pulse shorter than the sampling delay still lifted gate_late, and the track request, set on gate_late and bot alone, raised trk a few nanoseconds after gaten had returned high. trk's edge then kicked botx past vdd through the trk-gated devices of the bot window and 1.5 fF of trk-to-botx wiring, and gaten's edge kicked d2a through 0.8 fF. Setting the request on gate as well removed the late cases, but a pulse about as long as the sampling delay still raised trk while gaten rose, and the bench read 145.7 mV at slow with that term edited into the extracted netlist. gate routed beside reqn and trk kicked both up to 67 mV past the rails, the bot window with trk's PMOS moved to its output left botx 58 mV below vss at the sampling edge, and track orders that only kept botx off trk left 52 to 118 mV at slow on window and the bot window's inner node. Two of the versions failed the operating point at slow, where the request's low and stack nodes, and the bot gate's inner node, floated together through the hold. The request now sets on gate with the bot device at vss, bot's window is a nand2 of trk_late and gaten with gaten at vss, so that bot falls only once trk has settled, and gate and gaten run beside vss shield tracks. The bench reads 34.3, 44.9 and 30.7 mV at tt, slow and fast, and a copy of the scan with en edges 0.5 to 7 ns from clk edges in 0.25 ns steps, run outside the project, read at most 35.2, 44.5 and 30.4 mV. The sampling guard grew by 0.3 to 0.5 ns, the return guard shrank by 0.4 to 0.6 ns, and t_bot grew by 0.10 to 0.19 ns.

Drawn macro
-----------

Metal2 space at the bottom pins
   The first macro drew clk and en as 0.4 um pins centred on clkgen's 0.3 um pads, which stand only 0.3 um apart, and the kit's deck reported M2.b (0.2 um of Metal2 space). Every stub now runs at its pad's width, and the bottom pins are stepped out to at least 6 um pitch.

Metal5 obstruction painted nothing
   ``paint obsm5`` in the macro script left no shape, because the kit's Magic technology locks the obstruction types. The script now runs ``tech unlock obsm5`` before it paints the obstruction over the hold capacitors' lower plates.

trk loaded by its shield
   With the vss shield 0.6 um from the trk run, the top level added 7.8 fF to trk, against the 6 fF that the benches had estimated. At 1.0 um it adds 6.0 fF.

Benches
-------

Transient stalls at clock edges
   About one transient in thirty to fifty stopped with "timestep too small" 0.3 to 3 ns after a clk or en edge, at every corner and on the schematic as well as the extracted core. On the drawn core one offset run at slow, the startup run at tt and the sfdr crossing with ss devices and bcs passives stopped, and the offset and startup rows stood in signoff/pending as tool rows. The stall is not a property of the circuit. After a long step, the first step through a clk edge spans the whole edge and Newton diverges. In the startup run at tt the iterates swung between 2 and 21 V for 23 iterations before reaching 1e13 V, the PSP gate current then overflowed and the junction currents turned NaN. ngspice evaluates OSDI devices at the last Newton iterate, so every retry down to 2.5e-20 s started from that NaN and the run stopped. The runs are deterministic, and that stall repeated bit for bit with a wire capacitor changed by 0.1 % and by 10 %. The gate-channel current of the model is where the NaN first appears (the kit's Verilog-A source rebuilt with OpenVAF ran through once Igc0 in PSP103_module.include was zero), but the cause is the diverged step. None of trapezoidal integration, KLU, maxord 1, rshunt, a larger gmin, itl4 of 100, trtol of 1, a looser abstol or vntol, or a 2 ns maximum step cured it. Every transient deck now has time points through each of its clk and en edges from an isolated source (benches/edges.spice), every 0.2 ns for 4 ns and every 0.5 ns to 12 ns after the edge, so the step stays short through the edge and through clkgen's transitions that follow it. The first version of these points began on the edge itself, and the sfdr crossing at ff, 1.08 V, 85 C still stopped at 484.1 us, the start of a clk edge, because a long step landed on that first point. Two more points in the nanosecond before each edge cured it (90.15 dBc), as did a 10 ns maximum step at a much higher cost (90.06 dBc). runs/stalls.txt (``make stalls``) records the stall counts with and without the points and how far the figures move. On the final netlists 7 of 360 clkgen mismatch runs at slow and 1 of the 90 offset runs stopped without the points, and none with them, and the startup run at tt stopped only without them. Function, sfdr and the offset statistic moved by at most 0.002 LSB, 0.04 dB and 0.005 mV, and the clkgen timings by at most 0.07 ns. With the points, the stress figure rose from 35.9 to 38.5 mV at tt, from 44.3 to 44.9 mV at slow and from 29.2 to 30.0 mV at fast, because trk falls about 0.05 ns later at the sampling edge and trk_n_low dips deeper. A run of the power-up case at tt with reltol 1e-5 read 38.8 mV both with and without the points, so the earlier figure was under-resolved.

clkgen bench operating point under the core's load
   With the core instantiated as its load, the clkgen bench started from an operating point with the hold nodes set by .ic and the phases as guesses. In 360 mismatch runs at slow three found no operating point (gmin and source stepping failed, then the transient operating point), because the core's hold and bootstrap nodes float in DC. The bench now starts from zero with both supplies ramped in 10 ns, as the other transient benches do, reads its thresholds from the settled supply, and checks the idle outputs from 0.5 us. The three draws then run through, and the nominal figures at tt, slow and fast are unchanged.

Solver stalls and failed operating points
   The comparator fixture's bias node stalled the solver at slow in the offset, startup and sfdr benches, and some mismatch draws and the clk-high start found no operating point. The fixture now has 1 pF of bias decoupling, the [spice] options hold abstol 1e-11, the transient benches start from zero with uic, and the startup bench gives the clock phases as nodesets so that its initial conditions hold at t = 0.

Stress operating point at ff and -20 C
   The steps and enable cases of the stress bench fell back to a transient operating point at ff, 1.32 V and -20 C, because the hold nodes float in DC. Both cases now set outp and outn to the opposite extreme by .ic, and no case falls back at any corner.

Hold-edge energy read high
   The bootswitch bench integrated the supply from 10 ns before the hold edge. Where the simulator had no time point between that start and the edge, the first interval reached a point inside the edge and counted its current over the whole gap, about 38 fJ too much on the extracted cell at slow. The integral now starts on the edge's own breakpoint.

Noise bench lost its figures
   Vectors made in one analysis plot are not visible from the next, so Ron, the pole and kT/C printed empty. Each figure is now carried between plots in a variable.

Model bench read the track step too coarsely
   With a 50 ns output step and reltol of 1e-4 the solver took about 20 points through the response to a 4 mV step in the middle of track. The fitted response overshot, C_H read 1.30 pF instead of 1.69 pF, and Ron read 860 to 1120 ohm instead of 680 to 870 ohm (model bench, tt). The source now repeats its value every 0.1 ns for 30 ns after each step. Every pwl point is a breakpoint, so the step near the response stays near 0.01 ns, and the result agrees with a run at reltol 1e-6 within 0.02%.

Droop table polluted by the fixture's recovery
   After the held level of a side changed, the hold node moved by 13.8, 6.4 and 4.3 uV/us in the next holds, against 0.1 to 0.4 uV/us once settled, and the first leakage table spanned 16 V/s (model bench, tt). The comparator fixture's input device that the new level cuts off recovers over tens of microseconds and moves the hold node through its gate-drain capacitance. Every held level is now kept for eight clocks before its droop is read, which brings the table's span to 1.8 V/s.

Parallel simulations reported their end late
   The model bench runs up to three ngspice decks at once. Tcl pipes to the children reported end of file only when the last child exited, which cost 80 s a run. Each deck now runs through sh with its exit status written to a file that the bench polls, and the bench waits for the other runs before it fails.

Model input held between updates
   A real-valued input holds its value between updates, so with the record driver stepping the sine every 5 ns the model's tracked value lagged by up to 0.75 mV. The model now treats its inputs as piecewise linear between changes up to 10 ns apart, and the driver steps every 0.25 ns around each sampling instant.

Model at slow
   The model agreed with the transistors at tt and fast (2.6 and 2.7 dB) but not at slow, where it read 104.1 dBc against 89.7 dBc (14.5 dB, model bench). Two terms were missing. The transistors' static spurs at slow are the fifth and seventh harmonics, which a pedestal polynomial of order 4 cannot carry, and the comparator fixture's recovery during hold, which no table of the sampled level can carry, lowers the 61/128 fs record there by about 6 dB. The pedestal is now a Chebyshev series of order 11 over the input range, whose k-th term gives the k-th harmonic alone on a full-scale sine, so it adds no spur of its own. Fitted on runs without time points at the clock edges, the slow sine left 6.5 uV rms at slow that no order removed; with the points the residual fell to 0.5 uV.

Recovery of the comparator fixture in the model
   Four forms of the fixture's recovery failed before the present one. A linear state with two time constants, driven by a table of the held difference, left 10 of 24 uV rms even when fitted on the 61/128 fs record itself, and fitted on the staircase and droop runs it predicted the slow record worse than no term at all, because the turn-off is fast while the recovery is a slow creep. An asymmetric pair of exponentials with an instant reset left 18 of 24 uV rms. A state of the logarithm of the time since turn-off, fitted on steps made in hold, fitted those steps within 0.34 uV but predicted 93.5 against 89.7 dBc at slow, and steps at seven times inside track still gave 93.6 dBc, because in a record the gate keeps moving after the turn-off and drags the floating drain with it. The model now moves that state with every change of the side's own level (the coupling term), and it is fitted on a run with excursions inside track. It agrees within 0.84, 0.72 and 0.25 dB at tt, slow and fast (runs/model_sfdr_sources.txt). Of the state's two time constants only the off one is resolved: the on one sits at the fit's lower bound of 20 ns at every corner, below which it trades with the centre of the turn-off, and at tt the model's drift from the third hold after a step on is about 1 uV/us short of the transistors'.

Recovery kicked by a device turning on
   At 1 MS/s the model read 90.29 dBc against 86.26 dBc on the transistors at tt (4.04 dB, model bench), against the 3 dB row. The recovery state's coupling acted on every change of a side's level, also on a rise that turns the fixture's device on, and the state then took about 200 ns to reset, which at 1 MS/s runs into the hold: the model's held value moved by up to 85 uV in the first 120 ns, against 25 uV on the transistors. Two other repairs were tried and not kept. A tau_on fixed at 100, 200 or 400 ns raised the fit's rms to about 12 uV, and the model's SFDR fell to 10 to 20 dBc. A 1 MS/s run added to the recovery fit brought the agreement to 2.2 to 2.7 dB but raised the rms to 2.1 to 2.5 uV and worsened the step tails. The coupling now scales with the share of the device that is off, because an on device's drain is held by its load, and the fit's rms fell at every corner (1.155 to 1.115 uV at tt). The row read 2.83 dB at tt (``signoff sim``, before the trk driver's PMOS grew from 1 um to 1.25 um) and 3.006 dB in the CI run at commit 4ea5036, when it stood in signoff/pending. The transistors keep the third harmonic through the 1 MS/s hold, and the model's recovery lowers it by mid-hold, because its drift is deeper and wider than the transistors' while the device is partly on. With bot's window on trk_late (gate pulses from en near a clk edge, above) it reads 2.77 dB, -86.4 against -89.2 dBc (``make signoff`` at commit 8c4dfa1).

Recovery fit in the wrong basin at fast
   With the gated coupling, the recovery fit at fast started its simplex from the coarse grid's best point alone and ended at 4.70 uV rms with negative coupling and gain, and the model drifted 2.1 uV/us on the first hold after a step against 14.0 on the transistors. The grid now holds a tau_off of 0.5 us, and the simplex runs from the best three grid points.

Faults
------

Protection-device fault not caught by the stress row
   The planned fault removes xprotect from the schematic and the layout script and joins its drain (the switch gate) to its source (mid). In this design mid carries the clamp xclamp, which holds it at vdd in track, so the merged node holds the gate at vdd, the gate is never boosted and no device goes past the rails. The stress bench reads 46.3, 38.9 and 30.4 mV at slow, tt and fast with the slip, against 44.9, 38.5 and 30.0 mV without it (extracted core built from the patched script). The slip does break the switch, and the function bench reads 110.5 LSB of held error at tt, so a second fault entry aims the same patch at the function row and catches it. The stress entry stays in as a listed miss in signoff/pending. Removing xclamp so that the slip would overstress a device would weaken the design, so the clamp stays.

Input-device fault weaker on the extracted core
   The stress fault draws xinput at minimum length (0.13 um instead of 5 um) in the schematic and the layout script together. On the schematic it read 106.5, 346.4 and 33.9 mV over vdd at tt, slow and fast (stress bench). On the extracted core built from the patched script it reads 38.6, 133.0 and 29.5 mV, because the extracted gate and lower-plate wiring (5.9 and 18.8 fF) slow the gate rise, and at tt and fast the worst device is then not the main switch. The stress row catches it at slow, where the main switch sees 1.21 V from gate to drain after a full-scale step. The first patched layout stopped with seven wiring conflicts, because the short device's centre moved by 2.35 um and its gate column landed on columns of the upper row. The patch moves the short device back, so that its gate column stays under the main switch's gate column as the 5 um device's does.

