thrumboot datasheet
===================

thrumboot is a differential bootstrapped track-and-hold in IHP SG13G2 at 1.2 V, the sampling front end of a 10-bit, 250 kS/s SAR ADC for a wearable biopotential and PPG channel. It samples a 1.6 Vpp differential input about 0.6 V onto two 1.6 pF hold capacitors, whose top plates drive the SAR comparator. It runs from 1.08 to 1.32 V and from -20 to 85 C.

Design
------

Each side is a bootstrapped switch after Abo and Gray ("A 1.5-V, 10-bit, 14.3-MS/s CMOS pipeline analog-to-digital converter", IEEE Journal of Solid-State Circuits, 1999, section on the bootstrapped switch) with bottom-plate sampling. In track the gate of the main switch (sg13_lv_nmos, 1.5 um by 0.13 um) sits one charged bootstrap capacitor C_B above the input, so its gate-source voltage and with it Ron barely move with the signal. At the falling clk edge the bottom-plate switches open first and freeze the charge on the hold capacitors, so the sampling instant is set by a small grounded NMOS and not by the signal-dependent turn-off of the main switch. About 2 ns later the bootstrapped gates fall and the switches open. In hold C_B is recharged from vdd, and the top plates drive the comparator.

The hold capacitors are four 0.4 pF cap_cmim units a side in a 2 by 4 common-centroid array, each unit its own instance. The clock generator (clkgen) makes the track phase trk, its inverse trkb and the bottom-plate phase bot from clk and en, with break-before-make order between trk and bot. The sampling core (both switches, the bottom-plate switches and the array) is drawn in Magic and signed off on its extracted layout, and clkgen is a schematic with estimated wire loads.

Changes from the published circuit
-----------------------------------

The published switch was built for 1.5 V and 14.3 MS/s. Five things differ here.

Lower supply
   At 1.08 V the gate-source voltage in track is (C_B VDD - Cp_g Vin)/(C_B + Cp), where Cp is the parasitic of the gate node (the gate, the PMOS n-wells and the wiring) and Cp_g its part to ground. With Vth near 0.73 V at ss, -20 C and a source at 1.0 V, there is only 0.15 to 0.2 V of overdrive to spend on the Cp term. The published clock doubler is left out, because from discharged nodes it drives its own devices to about 2 VDD and needs three clocks to charge C_B. C_B is charged instead through a PMOS whose gate is the switch gate and whose n-well is the top plate of C_B. Two devices of the published circuit would see more than VDD + 50 mV at 1.2 V. The gate of the main switch rides on the lower plate of C_B, which a 5 um long input device charges more slowly than the hold node follows the input, so its gate-drain voltage stays under VDD after a full-scale step. The protection device of the gate pull-down discharges into the lower plate of C_B instead of vss, and its source node is clamped to vdd in track. At low supply and cold the release of the boost device by the falling gate alone stayed weak, and a path from vdd through the charger, the boost device and the pull-down stayed open for about 30 ns at slow (0.9 pJ an edge), so the boost gate is now also released from the clock phase.

Very low sample rate
   At 250 kS/s the track phase lasts 2 us, so settling does not bind and the main switch is small. Its width is set by Ron curvature at slow and by its overlap capacitance, whose charge after cut-off is a gain error.

Leakage during long holds
   A 2 us hold at ff and 85 C lets subthreshold current of the open switch, gate tunnelling and junction leakage move the held value. The main switch's gate is pulled to ground in hold and its width is kept small, and droop is 0.12 mV at fast (droop bench, extracted core) against 1.5 mV. C_B itself leaks during track at hot, low-supply corners, which is part of why it is large.

C_B against Cp
   C_B is a 14 um square cap_cmim of about 300 fF, twelve times the 20 to 25 fF that the gate node carries with its wiring and wells on the extracted layout. With C_B at 10 um square the extracted switch read 0.834 V of gate drive at slow, and the schematic fell below 0.85 V at two hot, low-supply crossings (doc/failures.rst), because the gate wiring and the leakage of the boosted nodes at 85 C both take from C_B.

Body effect
   Bootstrapping holds the gate-source voltage but not the threshold. The source of the main switch moves with the input, and the body stays at vss, so Vth at a source of 1.0 V is about 0.13 V above its value at zero source voltage. Ron therefore rises with the input, from 680 to 867 ohm between 0.2 and 1.0 V at tt (behavioural model, below), which no bootstrap can cancel. At 250 kS/s the track time constant of about 2 ns is small enough that this costs little linearity, and the static spurs that remain come from the hold edge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, vss is the substrate
   * - clk
     - input
     - 250 kHz sample clock, high is track, the falling edge samples
   * - en
     - input
     - high runs, low holds and stops all switching
   * - inp, inn
     - analog input
     - 0.2 to 1.0 V each about 0.6 V, driven through 500 ohm per side
   * - outp, outn
     - analog output
     - top plates of the hold capacitors, loaded by the comparator

Timing
------

clk high is track. At the falling clk edge bot falls first and floats the lower plates, trk falls after the sampling guard and the bootstrapped gates discharge, and bot rises again after the return guard so that the lower plates are grounded for the hold. trk can rise only while bot is high, and bot can fall only while trk is high. The guard times below are measured on the clkgen bench (schematic with the core's gate and wire loads) by `signoff run signoff/thrumboot.toml`, mid-swing to mid-swing.

.. list-table::
   :header-rows: 1

   * - Interval
     - Limit
     - tt
     - slow
     - fast
   * - bot falling to trk falling (ns)
     - 1 to 10
     - 1.97
     - 2.82
     - 1.43
   * - trk falling to bot rising (ns)
     - at least 2
     - 4.01
     - 6.31
     - 2.78
   * - slowest 10-90% edge of trk, trkb, bot (ns)
     - under 1
     - 0.68
     - 0.88
     - 0.54

Performance
-----------

The rows below come from ``signoff run signoff/thrumboot.toml`` on the extracted core with clkgen as a schematic, at tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The input is 0.8 V peak differential about 0.6 V from 500 ohm per side, and the comparator's input pair loads outp and outn. The noise bench runs at 85 C at every corner. Power at slow and fast comes from ``signoff sim signoff/thrumboot.toml power --corner CORNER`` on the same netlist, because the row is stated at tt. Every figure here is from the extracted core unless the source column says otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - held error against the input (LSB)
     - at most 1
     - 0.44
     - 0.38
     - 0.50
     - extracted, function bench
   * - SFDR at 61/128 fs, full scale (dBc)
     - at least 68 (74 at tt, stretch)
     - 89.2
     - 89.7
     - 89.8
     - extracted, sfdr bench
   * - sampled noise, differential (uV rms, 85 C)
     - at most 120
     - 79.1
     - 74.6
     - 83.3
     - extracted, noise bench (an estimate from .noise)
   * - offset, single samples of 30 draws (mV)
     - at most 1.5, mean + 3 sigma
     - -0.065 to 0.037
     - -0.057 to 0.035 (29 runs)
     - -0.053 to 0.055
     - extracted, offset bench
   * - droop over a 2 us hold, +FS held, -FS input (mV)
     - at most 1.5 at fast
     -
     -
     - 0.12
     - extracted, droop bench
   * - largest device voltage above VDD (mV)
     - at most 50
     - 35.9
     - 44.3
     - 29.2
     - extracted, stress bench
   * - start-up error of the third sample (LSB)
     - at most 1
     - 0.0052 (schematic core)
     - 0.0036
     - 0.00006
     - extracted, startup bench (tt on the schematic core)
   * - supply power at 250 kS/s, full-scale sine (uW)
     - at most 1 at tt
     - 0.130
     - 0.093
     - 0.246
     - extracted, power bench
   * - model SFDR minus transistor SFDR, 128 points (dB)
     - at most 3 at tt
     - 2.57
     -
     -
     - model against extracted, model bench
   * - model SNDR, 4096 points with kT/C noise (dB)
     - at least 70 at tt (stretch)
     - 77.6
     -
     -
     - model, model bench
   * - gate-source voltage of the main switch in track (V)
     - at least 0.85 (own row)
     - 1.007
     - 0.926
     - 1.058
     - schematic with extracted wire loads, bootswitch bench
   * - supply energy of one hold edge (pJ)
     - at most 0.25 (own row)
     - 0.114
     - 0.081
     - 0.172
     - schematic with extracted wire loads, bootswitch bench

One offset run at slow and the extracted startup run at tt stop with "timestep too small" at a clock edge, where the kit's PSP103 model returns NaN, so those rows are open with the reason "tool:" in signoff/pending. The offset range above is from the 29 runs that completed, and another draw of 30 samples at slow (``--seed 2``) reads 0.066 mV, mean plus 3 sigma. The startup figure at tt is from the same bench on the schematic core. ``make converge`` reran function and sfdr at tt with reltol 1e-5, trtol 0.7 and a tenth of the output step (runs/converge.txt), and the held error moved by 0.0002 LSB and SFDR by 0.28 dB.

The extracted 128-point spectrum at tt (``make plots``, sfdr bench) is shown below. Its largest spurs are odd harmonics between -89 and -92 dBc.

.. image:: spectrum_extracted.png

The project's own targets of 0.2 uW at every corner and 25 mV of device stress are missed at fast (0.246 uW) and at slow (44.3 mV). doc/failures.rst records the three attempts for each.

`make crossings` ran the shortest bench of each block at five crossings of the specification's ranges (runs/crossings.txt). Every row is met there except sfdr with ss devices and bcs passives, whose run stalled. The tightest figures are a clkgen edge of 0.99 ns at ss, 1.08 V and 85 C, a gate drive of 0.862 V at ff, 1.08 V and 85 C, and 44.5 mV of stress with ss devices and bcs passives.

Behavioural model
-----------------

model/thrumboot.sv is a real-number SystemVerilog model with the IP's ports (real vdd, vss, inp, inn, outp and outn, logic clk and en) for chip-level simulation and for records too long for the transistors. While clk and en are high each side tracks its input through a first-order response with time constant (r_source + Ron(v)) C_H. At t_bot after the falling edge of clk and en the side holds its value plus pedestal(v), plus one Gaussian draw of sqrt(kT/C_H) when noise is on, and during the hold it integrates the droop rate leak(h, u) of the held value h against the present input u. The inputs are taken as piecewise linear between changes up to 10 ns apart. Its tables are read from a parameter file (PARAMS, or +params=FILE), and NOISE and SEED (or +noise and +seed) switch the kT/C draw and seed it. A missing or garbled file stops the run.

::

   iverilog -g2012 -o thrumboot.vvp model/thrumboot.sv TESTBENCH.sv
   vvp -n thrumboot.vvp +params=model.params +noise=1 +seed=1

The model bench (benches/model.tcl, run by ``signoff run`` at tt) writes the parameter file from transient runs of the extracted core with clkgen and the comparator fixture. Ron comes from 4 mV steps in the middle of track at nine levels with real clocks, C_H from the charge drawn from the source on those steps, the pedestal from a settled DC staircase and a 1/128 fs sine, and the leakage from 2 us holds at five held values and three inputs. Each table is a smooth polynomial (order 4 in the input, a quadratic in held value and input for the leakage), so the model adds no interpolation spurs. The figures below are from the model bench on the extracted core, at tt within ``signoff run`` and at slow and fast from ``signoff sim signoff/thrumboot.toml model --corner slow,fast`` at the same commit. The specification states the agreement at tt only.

.. list-table::
   :header-rows: 1

   * - Table
     - tt
     - slow
     - fast
   * - C_H per side, from the charge on a step (pF)
     - 1.694
     - 1.853
     - 1.536
   * - clk falling to bot falling, t_bot (ns)
     - 0.93
     - 1.35
     - 0.80
   * - Ron per side, bottom switch included, 0.2 to 1.0 V (ohm)
     - 679.5 to 866.9
     - 888.6 to 1282.2
     - 643.3 to 750.8
   * - pedestal per side, held minus input, 0.2 to 1.0 V (uV)
     - 1062.8 to 485.1
     - 975.5 to 459.0
     - 1007.0 to 339.5
   * - pedestal span (uV)
     - 577.7
     - 516.5
     - 667.5
   * - droop rate span over every held value and input (uV/us)
     - 1.83
     - 0.77
     - 22.4
   * - model SFDR, 128 points at 61/128 fs, noise off (dBc)
     - 86.74
     - 104.14
     - 87.03
   * - transistor SFDR, the same record (dBc)
     - 89.31
     - 89.69
     - 89.76
   * - transistor SFDR, 128 points at 1/128 fs (dBc)
     - 86.74
     - 94.97
     - 87.01
   * - sfdr_delta_db (at most 3 at tt)
     - 2.57
     - 14.45
     - 2.73
   * - model SNDR, 4096 points at 1951/4096 fs, noise on (dB)
     - 77.56
     - 79.27
     - 76.53

At slow the model does not agree with the transistors. The transistors' static spurs there are the fifth and seventh harmonics (-95.0 and -100.8 dBc at 1/128 fs, with the third at -110.9 dBc), which a pedestal table of order 4 cannot carry, and the model's largest spur is its third harmonic at -104.1 dBc. The drift of the fixture during hold then brings the transistors' 61/128 fs record to 89.7 dBc. The model's SFDR therefore stands for tt and fast, where it is 2.6 and 2.7 dB pessimistic, and not for slow.

.. image:: ron.png

.. image:: pedestal.png

.. image:: droop.png

The transistors' SFDR at tt is set by two effects, which the model bench's records separate (runs/model_sfdr_sources.txt). A record at 1/128 fs and the 61/128 fs record strobed just after the hold edge both show a static third harmonic at -86.7 dBc. It comes from the gate charge of the comparator's input pair, which changes with level and shares charge with the hold node at the sampling edge, and the pedestal table carries it (the model's slow record matches within 0.01 dB). Strobed in the middle of the hold at 61/128 fs, the transistors read 89.3 dBc instead. Each sample then flips the sign of the held difference and cuts off the other input device of the comparator, whose drain recovers over tens of microseconds and moves the hold node by up to 60 uV a side through its gate-drain capacitance. That drift depends on the previous sample, so no table of level can carry it, and the model is pessimistic by the 2.6 dB that it cancels.

The droop table is a quadratic in the held value, which fits the measured rates within about 0.3 uV/us (0.6 uV over a hold, against an LSB of 1.56 mV). The track lag of the transistors is about 0.25 ns shorter than (500 ohm + Ron) C_H, which shifts the phase of the record and moves no spur.

``make spectrum`` runs the model bench at tt and prints the DFT of the model's 4096-point record with kT/C noise: SFDR 86.4 dBc, SNDR 77.6 dB and THD 86.4 dB (at the commit of this datasheet).

.. image:: spectrum_model.png

Planted faults
--------------

Three faults are planted in copies of the project by ``signoff run``. Each is a patch under tests/faults whose first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Effect
   * - late_bot: bot is driven by the late phase, so the main switch opens before the lower plates float
     - clkgen_sampling_order
     - bot falls 0.2 ns after trk at tt
   * - no_protection: the gate pull-down's protection device removed, its drain joined to its source, in the schematic and the layout script
     - function (not stress, listed in signoff/pending)
     - the clamp on mid then holds the gate at vdd, so the switch is never boosted: 110.6 LSB of held error at tt
   * - moved_unit: one hold-capacitor unit wired to the other side in the layout (signoff/core.toml)
     - lvs
     - three units on outp and five on outn

The late-bot fault turns bottom-plate sampling into top-plate sampling. The channel charge of the bootstrapped switch hardly depends on the signal and is mostly common to both sides, so the specification's rows still pass. The function bench with the fault reads 0.53, 0.41 and 0.82 LSB at tt, slow and fast (0.44, 0.38 and 0.50 without it), and the transistor record below reads 86.4 dBc. The offset bench was not run with the fault. The fault shows in the model's tables. The model bench at tt on the extracted core, with tests/faults/late_bot.patch applied to a copy of the project, reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - without the fault
     - with late_bot
   * - clk falling to bot falling (t_bot)
     - 0.93 ns
     - 3.05 ns
   * - pedestal, 0.2 to 1.0 V (uV)
     - 1062.8 to 485.1
     - 991.1 to 264.8
   * - pedestal span (uV)
     - 577.7
     - 726.4
   * - transistor SFDR at 61/128 fs (dBc)
     - 89.31
     - 86.40
   * - sfdr_delta_db (dB)
     - 2.57
     - 1.99

Layout
------

.. image:: core_layout.png

The sampling core is 184.2 um by 50.1 um (9237 um2, from the LVS run of ``signoff run signoff/core.toml``). layout/core.tcl draws it in Magic from the kit's device generators, and layout/render.py renders the image from the built GDS. The eight 0.4 pF hold-capacitor units sit in the centre as P N P N over N P N P, so that a left-right mirror maps every P unit onto an N unit. The bootswitch is drawn once and placed mirrored on each side, with C_B on its outer side and a vss shield on Metal5 and TopMetal1 between it and the array. The kit's DRC deck reports no error, LVS matches and extraction is capacitance only (245.5 fF of wiring). The coupling from the switch nets that fall after cut-off is 0.008 fF onto each hold node, against a budget of 0.3 fF.

layout/rules.py measures two of the kit's rules on the built core, and ``make test`` prints its figures. LU.b requires every part of an N+ area outside a well to lie within 20 um of a substrate tie. The wide-metal rules require 0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a parallel run above 1 um, 0.6 um where width and run pass 10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
     - Core
   * - LU.b, farthest N+ point from a substrate tie
     - at most 20 um
     - 12.82 um
   * - Metal1 wide, Metal2 wide
     - at least 0.22, 0.24 um
     - no neighbour within 10 times the limit
   * - Metal3 wide
     - at least 0.24 um
     - 0.70 um
   * - Metal4 wide
     - at least 0.24 um
     - 0.60 um
   * - Metal5 wide, and wide over 10 um
     - at least 0.24, 0.6 um
     - 1.00 um
   * - Metal1 to Metal4 over 10 um, TopMetal2
     - at least 0.6, 5 um
     - no wide line

Open items
----------

signoff/pending lists what is not met, and CI prints it. ``signoff run signoff/thrumboot.toml`` ends SIGNOFF OPEN on these items.

- The offset row at slow and the startup row at tt on the extracted core (each has one run that stops at a clock edge with "timestep too small", where the kit's PSP103 model returns NaN). The figures above come from the runs that complete and from the stand-in runs named there.
- The no_protection fault aimed at the stress row, which the slip cannot fail in this design (doc/failures.rst). The same patch is caught by the function row.
- Targets of the project's own: 0.2 uW at every corner (0.246 uW at fast) and 25 mV of device stress (44.3 mV at slow), each missed after three recorded attempts.
- The sfdr crossing with ss devices and bcs passives, whose run stalled in the same way.
