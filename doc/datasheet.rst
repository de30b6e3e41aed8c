thrumboot datasheet
===================

thrumboot is a differential bootstrapped track-and-hold in IHP SG13G2 at 1.2 V, the sampling front end of a 10-bit, 250 kS/s SAR ADC for a wearable biopotential and PPG channel. It samples a 1.6 Vpp differential input about 0.6 V onto two 1.6 pF hold capacitors, whose top plates drive the SAR comparator. It runs from 1.08 to 1.32 V and from -20 to 85 C.

Design
------

Each side is a bootstrapped switch after Abo and Gray ("A 1.5-V, 10-bit, 14.3-MS/s CMOS pipeline analog-to-digital converter", IEEE Journal of Solid-State Circuits, 1999, section on the bootstrapped switch) with bottom-plate sampling. In track the gate of the main switch (sg13_lv_nmos, 1.5 um by 0.13 um) sits one charged bootstrap capacitor C_B above the input, so its gate-source voltage and with it Ron barely move with the signal. At the falling clk edge the bottom-plate switches open first and freeze the charge on the hold capacitors, so the sampling instant is set by a small grounded NMOS and not by the signal-dependent turn-off of the main switch. About 3 ns later the bootstrapped gates fall and the switches open. In hold C_B is recharged from vdd, and the top plates drive the comparator.

The hold capacitors are four 0.4 pF cap_cmim units a side in a 2 by 4 common-centroid array, each unit its own instance. The clock generator (clkgen) makes the track phase trk and the bottom-plate phase bot from clk and en, with break-before-make order between them. The sampling core (both switches, the bottom-plate switches and the array), clkgen and the thrumboot macro that joins them are drawn in Magic, and every row is signed off with clkgen and the core extracted.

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
   Bootstrapping holds the gate-source voltage but not the threshold. The source of the main switch moves with the input, and the body stays at vss, so Vth at a source of 1.0 V is about 0.13 V above its value at zero source voltage. Ron therefore rises with the input, from 680 to 867 ohm between 0.2 and 1.0 V at tt (model bench, below), which no bootstrap can cancel. At 250 kS/s the track time constant of about 2 ns is small enough that this costs little linearity, and the static spurs that remain come from the hold edge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, vss is the substrate. vdd rises from 0 in 1 us or longer, as in the stress bench's power-up case. A ramp of 20 ns drives clkgen's bot delay stage past the stress limit.
   * - clk
     - input
     - 250 kHz sample clock, high is track, the falling edge samples. Driven with edges of 2 ns or slower, as through 1 kohm from a 2 ns source in every bench. Sharper edges, such as a standard-cell output's, drive gaten, the output of clkgen's input gate, past the specification's stress limit.
   * - en
     - input
     - high runs, low holds and stops all switching. Driven with edges of 2 ns or slower, as through 1 kohm from a 2 ns source in every bench. Sharper edges, such as a standard-cell output's, drive gaten, the output of clkgen's input gate, past the specification's stress limit.
   * - inp, inn
     - analog input
     - 0.2 to 1.0 V each about 0.6 V, driven through 500 ohm per side. Full-scale steps are applied in hold, after bot has returned the lower plates to ground (t_bot and the two guard intervals after clk falls) and before clk rises, as in the stress scan. A step of a few nanoseconds in track, or in the first nanoseconds after clk falls while the bootstrapped gates are still high, drives the main switch's gate-source voltage past the specification's stress limit, because the gate follows a falling input only through xinput.
   * - outp, outn
     - analog output
     - top plates of the hold capacitors, loaded by the comparator

Timing
------

clk high is track. At the falling clk edge bot falls first and floats the lower plates, trk falls after the sampling guard and the bootstrapped gates discharge, and bot rises again after the return guard so that the lower plates are grounded for the hold. trk can rise only while bot and the gated clock are high, and bot can fall only once trk has been high for the bot guard delay, so an en edge close to a clk edge shortens a phase or starts none. The guard times below hold for that drive and are measured on the clkgen bench (the extracted clkgen loaded by the extracted core and the top level's wiring) in the run at commit 8c4dfa1, mid-swing to mid-swing, the sampling guard by ``signoff run signoff/clkgen.toml`` and the rest by ``signoff run signoff/thrumboot.toml``. clk falling to bot falling, the aperture delay, is t_bot in the model's tables below.

.. list-table::
   :header-rows: 1

   * - Interval
     - Limit
     - tt
     - slow
     - fast
   * - bot falling to trk falling (ns)
     - 1 to 10
     - 3.05
     - 4.45
     - 2.23
   * - trk falling to bot rising (ns)
     - at least 2
     - 5.49
     - 8.61
     - 3.86
   * - slowest 10-90% edge of trk and bot (ns)
     - under 1
     - 0.60
     - 0.89
     - 0.50

Performance
-----------

The rows below come from ``signoff run signoff/thrumboot.toml``, run by ``make signoff`` at commit 8c4dfa1, with clkgen and the core extracted and the top level's wiring from benches/wires.spice, at tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The input is 0.8 V peak differential about 0.6 V from 500 ohm per side, and the comparator's input pair loads outp and outn. The noise bench runs at 85 C at every corner. Power at slow and fast comes from ``signoff sim signoff/thrumboot.toml power`` at each corner at the same commit, because the row is stated at tt. Every figure here is from the extracted blocks unless the source column says otherwise.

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
     - 0.437
     - 0.380
     - 0.502
     - extracted, function bench
   * - SFDR at 61/128 fs, full scale (dBc)
     - at least 68 (74 at tt, stretch)
     - 89.1
     - 89.7
     - 89.8
     - extracted, sfdr bench
   * - sampled noise, differential (uV rms, 85 C)
     - at most 120
     - 79.2
     - 74.6
     - 83.3
     - extracted, noise bench (an estimate from .noise)
   * - offset, mean - 3 sigma to mean + 3 sigma of 30 draws (mV)
     - at most 1.5, mean + 3 sigma
     - -0.090 to 0.086
     - -0.088 to 0.088
     - -0.095 to 0.088
     - extracted, offset bench
   * - droop over a 2 us hold, +FS held, -FS input (mV)
     - at most 1.5 at fast
     -
     -
     - 0.12
     - extracted, droop bench
   * - largest device voltage above VDD (mV)
     - at most 50
     - 34.3
     - 44.9
     - 30.7
     - extracted, stress bench
   * - start-up error of the third sample (LSB)
     - at most 1
     - 0.0031
     - 0.0036
     - 0.0000
     - extracted, startup bench
   * - supply power at 250 kS/s, full-scale sine (uW)
     - at most 1 at tt
     - 0.146
     - 0.107
     - 0.258
     - extracted, power bench
   * - power of clkgen, of the core (uW)
     -
     - 0.083, 0.063
     - 0.062, 0.045
     - 0.136, 0.122
     - extracted, power bench (each block on its own supply node)
   * - held error of the whole macro (LSB)
     - at most 1 (own row, signoff/macro.toml)
     - 0.438
     - 0.380
     - 0.501
     - extracted macro, macro bench, clk and en through 1 kohm
   * - model SFDR minus transistor SFDR, 128 points (dB)
     - at most 3 (slow and fast: own rows)
     - 0.95
     - 0.69
     - 0.22
     - model against extracted, model bench
   * - model SNDR, 4096 points with kT/C noise (dB)
     - at least 70 at tt (stretch)
     - 76.5
     - 
     - 
     - model, model bench
   * - gate-source voltage of the main switch in track (V)
     - at least 0.85 (own row)
     - 1.007
     - 0.927
     - 1.058
     - schematic with extracted wire loads, bootswitch bench
   * - supply energy of one hold edge (pJ)
     - at most 0.25 (own row)
     - 0.119
     - 0.084
     - 0.178
     - schematic with extracted wire loads, bootswitch bench

The stress figure is the worst over five cases of the scan: a power-up ramp, a start-up from discharged bootstrap nodes, full-scale steps in mid-hold, en edges 1 ns from clk edges, and en edges that open gate pulses of 1 to 6 ns at clk edges.

At 1 MS/s clk runs at 1 MHz with 250 ns high (track) and 750 ns low (hold), so that the SAR has 750 ns to convert. The mode is selected by the clock alone and nothing in the circuit changes. The rows below are the project's own, in signoff/thrumboot.toml, from the same run on the same netlists, each bench a plain deck with the same source impedance, edges and comparator load as its 250 kS/s twin (the stress scan runs as ``tclsh benches/stress.tcl 1m``).

.. list-table::
   :header-rows: 1

   * - Figure at 1 MS/s
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - held error against the input (LSB)
     - at most 1
     - 0.457
     - 0.395
     - 0.543
     - extracted, function_1m bench
   * - SFDR at 61/128 fs, full scale (dBc)
     - at least 68 (80 stretch)
     - 86.7
     - 92.3
     - 88.6
     - extracted, sfdr_1m bench
   * - droop over a 750 ns hold, +FS held, -FS input (mV)
     - at most 1.5 at fast
     -
     -
     - 0.114
     - extracted, droop_1m bench
   * - largest device voltage above VDD (mV)
     - at most 50
     - 34.2
     - 44.9
     - 30.7
     - extracted, stress_1m bench
   * - start-up error of the third sample (LSB)
     - at most 1
     - 0.0083
     - 0.0063
     - 0.0031
     - extracted, startup_1m bench
   * - supply power, full-scale sine (uW)
     - at most 1
     - 0.570
     - 0.426
     - 0.836
     - extracted, power_1m bench
   * - power of clkgen, of the core (uW)
     -
     - 0.327, 0.243
     - 0.248, 0.178
     - 0.473, 0.363
     - extracted, power_1m bench
   * - held error after changes between 250 kS/s and 1 MS/s, en toggled at 1 MS/s (LSB)
     - at most 1
     - 0.497
     - 0.424
     - 0.600
     - extracted, rate bench
   * - model SFDR minus transistor SFDR, 128 points (dB)
     - at most 3 at tt
     - 2.77
     -
     -
     - model against extracted, model bench

The 1 MS/s record's largest spur is the third harmonic at tt, the same static spur that sets the 250 kS/s figure, and the seventh at slow and fast, from the comparator fixture's recovery during hold. The track time does not bind: on a full-scale step the hold node is within 1 LSB 16 ns (tt) and 22 ns (slow) after trk rises, of the 250 ns track (function_1m at commit 3c5345b, before the trk driver's PMOS grew, waveforms read at tt and slow). In the droop_1m run of that commit the figure was a step of about 0.07 mV when the input moved by 0.8 V a side, coupled through the off switch, and about 0.04 mV of drift over the rest of the hold.

Every transient has time points through each of its clk and en edges from an isolated source (benches/edges.spice), because without them about one run in thirty to fifty stopped at a clock edge, where a diverged Newton step left the kit's PSP103 model at NaN (doc/failures.rst). runs/stalls.txt (``make stalls``) records the stall counts over mismatch runs with and without the points, and how far the figures move. ``make converge`` reran function and sfdr at tt with reltol 1e-5, trtol 0.7 and a tenth of the output step and of the edge point spacing (runs/converge.txt), and the held error moved by 0.005 LSB and SFDR by 0.34 dB.

The extracted 128-point spectrum at tt (``make plots``, sfdr bench) is shown below. Its largest spurs are odd harmonics between -89 and -92 dBc.

.. image:: spectrum_extracted.png

The project's own targets of 0.2 uW at every corner and 25 mV of device stress are missed at fast (0.258 uW) and at slow (44.9 mV). doc/failures.rst records the three attempts for each.

``make crossings`` ran the shortest bench of each block, the clkgen guard row in signoff/clkgen.toml and the 1 MS/s function and sfdr benches at five crossings of the specification's ranges (runs/crossings.txt), and every row is met there. The record is at commit 8c4dfa1, with the stress scan's gate pulses from en near clk edges. The tightest figures are a clkgen edge of 0.95 ns with ss devices at 1.08 V and 85 C, a sampling guard of 1.95 ns with ff devices at 1.32 V and -20 C, a gate drive of 0.863 V at ff, 1.08 V and 85 C, 45.1 mV of stress with ss devices and bcs passives, and at 1 MS/s a held error of 0.522 LSB and an SFDR of 85.3 dBc at ff, 1.32 V and -20 C.

Behavioural model
-----------------

model/thrumboot.sv is a real-number SystemVerilog model with the IP's ports (real vdd, vss, inp, inn, outp and outn, logic clk and en) for chip-level simulation and for records too long for the transistors. vdd and vss are not modelled. While clk and en are high each side tracks its input through a first-order response with time constant (r_source + Ron(v)) C_H. At t_bot after the falling edge of clk and en the side holds its value plus pedestal(v), plus one Gaussian draw of sqrt(kT/C_H) when noise is on. During the hold it integrates the droop rate leak(h, u) of the held value h against the present input u, and the recovery term below. The inputs are taken as piecewise linear between changes up to 10 ns apart. Its tables are read from a parameter file (PARAMS, or +params=FILE), and NOISE and SEED (or +noise and +seed) switch the kT/C draw and seed it. A missing, repeated, unknown or garbled key stops the run.

::

   iverilog -g2012 -o thrumboot.vvp model/thrumboot.sv TESTBENCH.sv
   vvp -n thrumboot.vvp +params=model.params +noise=1 +seed=1

Ron is a quartic in v - v_center and the leakage a quadratic in held value and input. The pedestal is a Chebyshev series of order 11, pedestal(v) = sum of ped_k T_k((v - v_center)/v_half) with v_half = 0.4 V, so that on a full-scale sine its k-th term gives the k-th harmonic alone and the table adds no spur of its own. The recovery term carries the comparator fixture's input device that a change of the held difference turns off. Its drain rises quickly and then creeps up, and the creep moves the hold node through the device's gate-drain capacitance for tens of microseconds, so it depends on earlier samples. Each side holds a state u in seconds that persists across samples:

::

   du/dt   = 1 - lambda u
   lambda  = 1 / (tau_on (1 + exp(-(d - center) / width))) + 1 / tau_off
   off     = 1 / (1 + exp((d - center) / width))
   d ln u  = coupling off dv  on every change dv of the side's own level
   dv/dt  += gain d(ln u)/dt  in hold

where d is the side's level less the other side's and off is the share of the fixture's device that is off. With the device on, u stays near tau_on, and a change of level moves u only in proportion to off, because an on device's drain is held by its load. Turned off, u grows about linearly and the hold node moves as gain ln u, until u settles at tau_off.

The model bench (benches/model.tcl) writes the parameter file at each corner from transient runs of the extracted core and clkgen with the top level's wiring and the comparator fixture. Ron comes from 4 mV steps in the middle of track at nine levels with real clocks, C_H from the charge drawn from the source on those steps, the pedestal from a settled DC staircase and a 1/128 fs sine read just after the hold edge, the leakage from 2 us holds at five held values and three inputs, and the recovery from a run of held levels and step excursions in track, fitted by a simplex search on the drift over each hold. The figures below are from the model bench in the same run as the performance table. At 1 MS/s the model runs its 128-point record at every corner with the tables of its corner, and the transistors' record runs at tt.

.. list-table::
   :header-rows: 1

   * - Table
     - tt
     - slow
     - fast
   * - C_H per side, from the charge on a step (pF)
     - 1.691
     - 1.850
     - 1.533
   * - clk falling to bot falling, t_bot (ns)
     - 1.82
     - 2.56
     - 1.43
   * - Ron per side, bottom switch included, 0.2 to 1.0 V (ohm)
     - 680.0 to 867.2
     - 888.1 to 1280.4
     - 643.5 to 750.7
   * - pedestal per side, held minus input, over 0.2 to 1.0 V (uV)
     - 420.6 to 1006.4
     - 518.9 to 1031.2
     - 303.7 to 975.4
   * - droop rate span over every held value and input (uV/us)
     - 1.83
     - 0.77
     - 22.4
   * - recovery tau_on, tau_off
     - 20 ns, 6.27 us
     - 20 ns, 14.2 us
     - 20 ns, 0.50 us
   * - recovery centre, width, coupling
     - -0.237 V, 28.5 mV, 11.2 /V
     - -0.178 V, 26.4 mV, 13.3 /V
     - -0.266 V, 38.0 mV, 8.5 /V
   * - recovery gain, fit rms (uV)
     - 49.2, 1.11
     - 34.5, 0.82
     - 71.3, 0.56
   * - model SFDR, 128 points at 61/128 fs, mid-hold, noise off (dBc)
     - 88.17
     - 89.03
     - 89.59
   * - transistor SFDR, the same record (dBc)
     - 89.11
     - 89.72
     - 89.81
   * - sfdr_delta_db (at most 3)
     - 0.95
     - 0.69
     - 0.22
   * - model SNDR, 4096 points at 1951/4096 fs, noise on (dB)
     - 76.54
     - 77.55
     - 76.22
   * - model SFDR at 1 MS/s, 128 points at 61/128 fs, mid-hold (dBc)
     - 89.20
     - 90.60
     - 87.36
   * - transistor SFDR at 1 MS/s, the same record (dBc)
     - 86.43
     -
     -
   * - sfdr_delta_1m_db (at most 3, own row at tt)
     - 2.77
     -
     -

tau_on sits at the fit's lower bound, its 20 ns grid step, at every corner, so only tau_off of the two time constants is resolved (doc/failures.rst). After a step of the held difference from 0.8 to -0.8 V at tt the transistors drift by 23.6, 7.7, 4.8, 3.6 and 2.9 uV/us over the next five holds and the model by 24.9, 6.3, 3.4, 2.4 and 1.9 uV/us. With the clock changed to 1 MS/s after that step, while clk is low, the model misses the transistors' drift over the next 17 holds by at most 1.34 uV/us in Icarus, as it does at 250 kS/s (runs/model_sfdr_sources.txt).

.. image:: ron.png

.. image:: pedestal.png

.. image:: droop.png

runs/model_sfdr_sources.txt separates what sets the transistors' SFDR, on records at 1/128 fs and 61/128 fs strobed just after the hold edge and in mid-hold, with each new term of the model left out in turn. The static part is the gate charge of the comparator's input pair, which changes with level and shares charge with the hold node at the sampling edge. It is a third harmonic near -86.5 dBc at tt and fast, and fifth and seventh harmonics at slow, and the pedestal series carries it. The dynamic part is the recovery during hold. At 61/128 fs every sample flips the sign of the held difference, and by mid-hold the recovery cancels part of the static third harmonic at tt and fast and adds fifth to ninth harmonics, while at slow it lowers the SFDR by about 6 dB. In the model bench of the CI run at commit 4ea5036, without the recovery term the model reads 86.5, 96.4 and 86.6 dBc at tt, slow and fast, and with the pedestal cut after its fourth term 87.7, 90.5 and 89.3 dBc. At 1 MS/s at tt the transistors keep the third harmonic at -86.4 dBc through the hold while the model's recovery lowers it to -89.2 dBc by mid-hold, 2.77 dB apart against the 3 dB of model_agreement_1m (doc/failures.rst).

``make spectrum`` runs the model bench at tt and prints the DFT of the model's 4096-point record with kT/C noise.

.. image:: spectrum_model.png

Planted faults
--------------

Four faults are planted in copies of the project by ``signoff run``. Each is a patch under tests/faults whose first lines say that it is a deliberate test bug. The figures are from the same run, at commit 8c4dfa1.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Effect
   * - late_bot: bot is driven by the late phase, so the main switch opens before the lower plates float, in the schematic and the layout script (signoff/clkgen.toml)
     - clkgen_sampling_order
     - bot falls 0.11, 0.15 and 0.09 ns after trk at tt, slow and fast
   * - short_input: xinput at minimum length in the schematic and the layout script, so the gate rises within a few nanoseconds of the track edge
     - stress, at slow
     - 134.3 mV over vdd at slow (34.2 and 37.8 mV at tt and fast)
   * - no_protection: the gate pull-down's protection device removed, its drain joined to its source, in the schematic and the layout script
     - function (not stress, listed in signoff/pending)
     - the clamp on mid then holds the gate at vdd, so the switch is never boosted: 110.5, 236.1 and 3.7 LSB of held error at tt, slow and fast
   * - moved_unit: one hold-capacitor unit wired to the other side in the layout (signoff/core.toml)
     - lvs
     - three units on outp and five on outn

The late-bot fault turns bottom-plate sampling into top-plate sampling. The channel charge of the bootstrapped switch hardly depends on the signal and is mostly common to both sides, so the specification's rows still pass. With clkgen as a schematic, the function bench with the fault read 0.53, 0.41 and 0.82 LSB at tt, slow and fast (0.44, 0.38 and 0.50 without it), and the offset bench was not run with the fault. The fault shows in the model's tables. The model bench at tt on the extracted core, as it stood before the recovery term and the pedestal series, read with tests/faults/late_bot.patch applied to a copy of the project:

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

.. image:: macro_layout.png

The thrumboot macro is 190.42 um by 72.32 um (13764 um2 of layout, from the LVS run of ``signoff run signoff/macro.toml``). layout/thrumboot.tcl places the drawn core and clkgen, routes trk, bot, the supplies and the pins, and writes build/layout/thrumboot.gds and the LEF abstract build/layout/thrumboot.lef with Magic, every pin on its own net's metal and all other metal as obstruction, with a Metal5 obstruction over the lower plates of the hold capacitors. layout/render.py renders the image from the built GDS. The core sits at the top with clkgen 3 um below it, so bot rises straight from clkgen into the core on Metal2. trk leaves the core at its left end, runs down a Metal2 spine and along the gap into clkgen, with a vss shield 1 um beside it on the array's side. The inputs leave the core straight up on Metal4 and the hold nodes on TopMetal2, so the analog pins are on the top edge, above their own side of the array, and the supplies, clk and en are on the bottom edge. Positions are measured from the macro's lower-left corner, which is the LEF origin.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Edge
     - Position along the edge (um)
   * - vdd
     - inout, power
     - Metal2
     - bottom
     - 0.00 to 1.00
   * - vss
     - inout, ground
     - Metal2
     - bottom
     - 2.00 to 7.00
   * - clk
     - input
     - Metal2
     - bottom
     - 72.08 to 72.38
   * - en
     - input
     - Metal2
     - bottom
     - 78.08 to 78.38
   * - inp
     - input
     - Metal4
     - top
     - 48.385 to 48.785
   * - outp
     - output
     - TopMetal2
     - top
     - 58.46 to 60.46
   * - outn
     - output
     - TopMetal2
     - top
     - 135.96 to 137.96
   * - inn
     - input
     - Metal4
     - top
     - 147.635 to 148.035

``make wires`` takes each top-level net's capacitance in the extracted macro less what the extracted core and clkgen attach to it, and writes it into benches/wires.spice, which every bench of signoff/thrumboot.toml adds beside the extracted blocks (macro.sp does not, because the extracted macro carries its own wiring).

.. list-table::
   :header-rows: 1

   * - Net
     - trk
     - bot
     - clk
     - en
     - inp, inn
     - outp
     - outn
   * - top-level wiring (fF)
     - 6.47
     - 0.24
     - 0.16
     - 0.59
     - 1.94
     - 0.60
     - 1.01

outn carries 0.4 fF more than outp because the core's outn pin sits 5 um lower, so its riser to the top edge is longer. The extracted macro carries the same couplings onto outp and outn from the switch nets, trk, bot and clk as the extracted core alone.

.. image:: core_layout.png

The sampling core is 184.2 um by 50.1 um (9237 um2). layout/core.tcl draws it in Magic from the kit's device generators. The eight 0.4 pF hold-capacitor units sit in the centre as P N P N over N P N P, so that a left-right mirror maps every P unit onto an N unit. The bootswitch is drawn once and placed mirrored on each side, with C_B on its outer side and a vss shield on Metal5 and TopMetal1 between it and the array. Extraction is capacitance only. The coupling from the switch nets that fall after cut-off is 0.008 fF onto each hold node, against a budget of 0.3 fF.

clkgen is 42.3 um by 17.0 um (718 um2), drawn by layout/clkgen.tcl from the kit's generators as two row pairs of gates on Metal1 to Metal3, with the trk and bot pins on its top edge, clk and en on its bottom edge and the supplies at its left. The track request sits at the right end under the bot driver, so that bot rises straight from its driver, with 4.6 fF of wiring inside the cell, and trk carries 10.8 fF. gate runs the length of the lower row pair to the track request above a vss shield track, and gaten runs below one in the upper channel, because without them their edges kicked reqn, trk and d2a past the rails. Channel columns stand 0.75 um from the gate columns, because at minimum space their coupling kicked the gate nodes past the rails (doc/failures.rst). The layout scripts share their small drawing helpers and their spacing check in layout/draw.tcl. The kit's DRC deck reports no error on any of the three cells, and LVS matches each.

layout/rules.py measures two of the kit's rules on each built cell, and ``make test`` prints its figures. LU.b requires every part of an N+ area outside a well to lie within 20 um of a substrate tie. The wide-metal rules require 0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a parallel run above 1 um, 0.6 um where width and run pass 10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um. The figures below are from ``make rules`` at commit 8c4dfa1.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
     - Core
     - clkgen
     - Macro
   * - LU.b, farthest N+ point from a substrate tie
     - at most 20 um
     - 12.82 um
     - 1.50 um
     - 12.82 um
   * - Metal1 wide
     - at least 0.22 um
     - no neighbour within 10 times the limit
     - no wide line
     - no neighbour within 10 times the limit
   * - Metal2 wide
     - at least 0.24 um
     - no neighbour within 10 times the limit
     - no wide line
     - 1.00 um
   * - Metal3 wide
     - at least 0.24 um
     - 0.70 um
     - no neighbour within 10 times the limit
     - 0.70 um
   * - Metal4 wide
     - at least 0.24 um
     - 0.60 um
     - no wide line
     - 0.60 um
   * - Metal5 wide, and wide over 10 um
     - at least 0.24, 0.6 um
     - 1.00 um
     - no wide line
     - 1.00 um
   * - Metal1 to Metal4 over 10 um, TopMetal2
     - at least 0.6, 5 um
     - no wide line
     - no wide line
     - no wide line

Open items
----------

signoff/pending lists what is not met, and CI prints it. ``signoff run signoff/thrumboot.toml`` ends SIGNOFF OPEN on its items.

- The no_protection fault aimed at the stress row, which the slip cannot fail in this design (doc/failures.rst). The same patch is caught by the function row.
- Targets of the project's own: 0.2 uW at every corner (0.258 uW at fast) and 25 mV of device stress (44.9 mV at slow), each missed after three recorded attempts.
