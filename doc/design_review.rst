Design review
=============

The plan was reviewed before design work by readers who had the requirements and the plan only. Each finding below came with a failing case. The fix is in the design, and the last column names the bench or test that shows it. Every finding is built, and none is open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every varactor gate reaches a grounded RF termination through the hybrid and load coils, so the gate sits near 0 V whatever VGB is and VGB sources about 0.1 mA.
     - blocks steering
     - A 1 pF cap_cmim DC block (Cdc) at the input of each fp_load, absorbed into L2.
     - ``sparams`` prints ``gate_offset_mv`` (limit 1 mV) and ``vgb_current_na`` (limit 10 nA) over all 64 codes.
   * - 2
     - With 15 dB of hybrid isolation the leaked wave cancels the reflected one and adds up to 4.5 dB at the worst code.
     - blocks loss rows
     - Hybrid isolation of at least 27 dB over 57 to 64 GHz with the capacitors at their corners, and 0.9 dB of leakage in the loss budget.
     - ``hybrid`` prints match, isolation, pass loss and quadrature error at each corner.
   * - 3
     - The lossless reflection-phase formula of the reference letter misses the varactor loss and the hybrid's own S-parameters by several degrees near the transition.
     - blocks the model row
     - The model uses the complex reflection coefficient, a fitted R(V) and the four-port hybrid with S41.
     - Unit cases in the logic bench: 19 + j20.7 ohm gives 129.6 deg and 252 - j87 ohm gives -7.2 deg. The ``model`` bench holds the fitted model's absolute S21 phase at 60 GHz to the whole circuit over 64 codes at every corner (row ``model``, at most 4 deg).
   * - 4
     - With the default rfmode=0 the varactor has no gate or bulk resistance and the loss rows read optimistic.
     - blocks loss rows as measured
     - fp_varactor uses rfmode=1.
     - ``varactor`` prints C and Q at 60.5 GHz for rfmode 1 and 0 at 0.3, 0.6 and 0.9 V.
   * - 5
     - rhigh's -2300 ppm/K moves the filter time constant by 1.53 at slow_cold and 0.59 at fast_hot, which breaks a settling allowance set in voltage.
     - costs margin
     - Settling is judged in phase, tau is near 0.16 us, and the supply rejection is placed in the buffer.
     - ``step`` and ``ripple`` run at every corner in CI.
   * - 6
     - The ripple budget used the average phase slope instead of the local slope at mid code.
     - blocks ripple
     - Buffer closed-loop rejection of at least 38 dB at 1 MHz at every corner.
     - ``ripple`` prints the local and average slopes and the control-node ripple. ``psrr`` prints the buffer and filter rejection at 1 and 10 MHz. ``step`` prints the steepest slope over the codes.
   * - 7
     - At 4 dBm the RF swing at the varactor gate spans much of the C-V transition.
     - stretch row
     - None, the row is a stretch row.
     - ``p1db`` prints the peak gate swing at codes 0, 32 and 63.
   * - 8
     - The power definition counted the IBIAS current twice.
     - minor
     - P = VDD (I(VDD) + I(VREFH) + abs(I(VGB))).
     - ``power`` prints each term.
   * - 9
     - The steering row must hold with the drawn core, but the sparams and ripple benches name no extracted netlist, so a range lost to drawn gate wiring would not show.
     - blocks steering and ripple after layout
     - ``signoff/fencephase.toml`` gives fp_varactor, fp_buffer and fp_filter their ``layout`` keys, so every bench simulates their extraction inside the schematic top level.
     - ``sparams``, ``ripple``, ``step`` and the other benches at every corner, on the extracted core.
   * - 10
     - An extracted varactor netlist carries geometry but no rfmode, so it simulates lossless and the loss row reads about 3 dB low.
     - blocks loss rows after layout
     - Both loads place one drawn cell, signed off on ``build/extracted/fp_varactor_rf.spice``, which ``layout/add_rfmode.py`` makes from Magic's extraction with rfmode=1 on each unit. The generator stops unless it marks exactly 16 units.
     - The project's row ``varactor_rfmode`` holds the cell's Q at 0.3 V to at most half that of a quasi-static copy at every corner, in ``signoff/fencephase.toml`` and ``signoff/fp_varactor.toml``. The datasheet compares extracted and schematic C and Q at 60.5 GHz.
   * - 11
     - VGB had a permitted range of 0.8 to 1.08 V. At 0.8 V the C-V transition leaves the control window and the range drops to about 60 deg, while a per-corner VGB would be a trim the chip doesn't have.
     - blocks steering
     - VGB is 1.00 V with a tolerance of 20 mV, the same at every corner.
     - ``vgb`` runs the steering sweep at 0.98 V and 1.02 V and the project's rows ``steer_vgb_low`` and ``steer_vgb_high`` hold it.
   * - 12
     - Codes 0 and 63 alone can't show a bus from the controller to the DAC wired in reverse order.
     - blocks function
     - The step bench drives the DAC through the controller's gate netlist and also loads codes 1, 2, 4, 8, 16 and 32.
     - ``step`` prints ``code_check_errors``, the codes whose settled control voltage misses the DC value by over half the step to the nearer neighbouring code, held to zero by the project's row ``code_map``.
   * - 13
     - At the fast corners the range at 64 GHz falls by about 4 deg for each fF at the varactor's RF node, so 2 fF of drawn gate wiring would take fast_cold from 87.3 to about 79 deg.
     - blocks steering after layout
     - The load was sized for steering first over the nine cases, with 4 fF at the gate. The 3 fF estimate stays in fp_load for the trace from L1 to the cell. The drawn cell extracts 8.3 fF on RF, but its devices lose the 7.3 to 8.0 fF of fringe that the kit model adds before layout, so the cell reads 0.4 to 1.1 fF above the schematic at 60.5 GHz.
     - ``sparams`` runs on the extracted varactors at every corner, and ``signoff/fp_varactor.toml`` reports the cell's wiring.
   * - 14
     - Capacitance-only extraction gives the cuts of the RF path 0 ohm, while each ohm in series with the varactor costs about 0.5 dB.
     - blocks loss_max as measured
     - ``layout/fp_varactor_rf_path.py`` counts every cut and strip of the RF path out and back from the kit's Magic extraction values and writes the sum as ``rf_path``, which fp_load places in series with the varactor in every bench (rows 23 and 24). The gate side reads 2.2 ohm typical, over its 0.5 ohm budget, because the 36 gate contacts and Via1 alone give 0.7 ohm and more cuts would add RF wiring.
     - ``sparams`` on the extracted core prints ``rf_path_ohm``. The datasheet gives the count part by part.
   * - 15
     - The locked corners pair the ss varactor with wcs capacitors, whose effects on tuning cancel. The crossings do not: ss with bcs passives gave 79.0 and 78.1 deg at 57 GHz and ff with wcs passives gave 9.50 dB on the landed schematic.
     - blocks steering at a crossing
     - The load is sized over nine cases, the five corners and four crossings, which ``crossings/fencephase_crossings.toml`` defines outside CI.
     - ``make crossings`` records every block's shortest bench and the whole-circuit benches at the four crossings in ``doc/runs/crossings.txt``, failures included.
   * - 16
     - Re-sizing L1, C1, L2 and the unit count of the landed cell reaches at best 82.3 deg at 9.0 dB and 78.1 deg at 8.5 dB over the nine cases.
     - blocks loss_max or steering
     - The varactor cell was changed to a 0.5 um channel (16 units of 1 um), whose wider capacitance swing outweighs its lower Q. One attempt met every loss and steering row at the nine cases on the schematic.
     - ``doc/notes/loss_rows_varactor_channel.md`` records the search and the nine cases. ``sparams`` holds the rows at every corner.
   * - 17
     - A model fitted on the bare varactor misses the wire loads and the corner values of C1 and Cdc, and a blended R(V) misses the resistance peak of the transition.
     - blocks the model row
     - The model is fitted on the whole load as a one-port against control voltage, with R(V) given its peak, and compares absolute phase. Cdc is taken as its two-port and C1 as its impedance, both measured from the load's probed nodes at each corner.
     - ``model`` at every corner prints ``load_fit_error_deg`` and ``phase_error_deg`` (row ``model``). ``doc/notes/model_load_fit.md`` records the forms that missed.
   * - 18
     - Centring the C-V transition with VGB needs about 1.15 V, above the 1.08 V rail, and would not shrink the largest step between codes.
     - costs margin
     - VGB stays 1.00 V.
     - ``sparams`` prints ``max_step_deg`` at 60.5 GHz, held by the row ``phase_step`` of finding 51.
   * - 19
     - CI never ran the hybrid, psrr, varactor and dac benches, because no row used them, so the covers of findings 2, 4 and 6 gated nothing.
     - covers gate nothing
     - The project's own rows ``hybrid_isolation`` (at least 27 dB), ``buffer_rejection`` (at least 38 dB at 1 MHz), ``dac_monotonic`` (no falling step) and ``varactor_rfmode`` (Q at most half that of a quasi-static copy).
     - ``signoff run signoff/fencephase.toml`` at every corner.
   * - 20
     - The p1db sweep had no point between -10 and 2 dBm, so a slow-corner P1dB was a coarse interpolation.
     - stretch row read coarsely
     - The sweep runs in 1 dB steps from -4 to 8 dBm after a -10 dBm reference.
     - ``p1db`` at every corner.
   * - 21
     - The ripple and psrr benches drew IBIAS through an ideal current source, whose infinite impedance hid the path from VDD through the bias.
     - hides a ripple path
     - Every bench draws IBIAS through a kit nMOS mirror referred to VSS. The psrr bench also sweeps an AC shunt on an ideal bias to find the output resistance the pin needs.
     - ``psrr`` and ``ripple`` at every corner. The datasheet's port table gives the resistance.
   * - 22
     - The step bench drove the controller's inputs straight from ideal sources.
     - bench too ideal
     - CLK, RST_N, LOAD, UPDATE and CODE_IN come through 1 kohm from 100 ps edges.
     - ``step`` at every corner.

Review of the drawn core
------------------------

The drawn core was read again with its GDS, the count of its RF path and the kit's models of the load's capacitors.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The varactor's RF current returns through the control capacitor, whose Metal5 bottom plate reached the only VSS pin through one Via1, Via2, Via3 and Via4, about 36 ohm that neither the extraction nor the cut count saw. Planted in the present cell, the same slip gives 38.5 ohm and 21.8 dB of worst loss at typical (``sparams`` at typical on a patched copy, extracted core).
     - blocks loss_max as drawn
     - The bottom plate is strapped to Metal1 under its edge with 280 cuts on each level, and VSS is labelled on the strap's Metal1, where a Metal1 ground plane lands. The count follows the current out and back, the gate stack, the spine as a ladder, the control rails, the capacitor and the strap.
     - ``sparams`` prints ``rf_path_ohm``, held by the project's rows ``rf_path_typical``, ``rf_path_slow`` and ``rf_path_fast`` within 10 % of the drawn cell's value. The planted fault ``tests/faults/vss_strap_single_cut.patch`` (one cut a level on the strap) fails ``rf_path_typical``. ``doc/notes/varactor_rf_return.md``.
   * - 24
     - The count used the kit's typical cut values at every corner. With the high-end values the path is 4.61 ohm at the slow corners, and the landed load then gave 9.72 dB at slow_cold and 9.74 dB at slow_hot (``sparams`` at the five corners, extracted core).
     - blocks loss_max as drawn
     - The locked corners carry ``rc_corner``, the count writes the path for the typical, high-end and low-end values, and the simulated resistance follows ``rc_corner``. The crossings take the values of their passives. The load was re-balanced (C1 4.75 um, L1 165 pH, L2 120 pH), giving up range that the fast corners could spare.
     - ``sparams`` at every corner, and ``make crossings``. ``doc/notes/loss_rows_rf_path_at_corners.md`` records the attempt and the nine cases.
   * - 25
     - Cdc and C1 carry RF current, but cap_cmim is a capacitance with 55 mohm in series. The kit's cap_rfcmim adds about 15 pH of feed and plate inductance to Cdc, plate and skin resistance, and the bottom plate's substrate network. With the landed sizes it added about 0.5 dB of worst loss at typical and slow_hot (``sparams``, extracted core).
     - moves loss and range
     - Both are cap_rfcmim, Cdc with the 10 um feed of the trace it meets and C1 fed across its whole side, and the load was sized with them. The hybrid keeps cap_cmim.
     - ``sparams`` at every corner. The ``model`` bench takes Cdc and C1 from the load run at each corner.
   * - 26
     - The filter's four joined cap_cmim units (3 pF) return to VSS through one cut on each of Via4 to Via1, about 36 ohm at the kit's typical values (counted in the GDS of ``make layout``).
     - none
     - None. The filter works below 10 MHz, where 3 pF is over 5 kohm, so 36 ohm in series moves neither its pole nor its rejection.
     - ``psrr`` and ``ripple`` at every corner, and the filter's own settling row in ``signoff/fp_filter.toml``.

Review of the drawn control path
--------------------------------

The drawn core and the model were read once more against the plan's matching, power and linearity statements, and the CI run was timed bench by bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The buffer's nMOS mirror was placed dummy, MN1, MN2, dummy and its divider dummy, T, T, T, T, B, B, dummy. A linear gradient across either row then gives the mirror a systematic offset and the divider a gain error that common-centroid placement cancels.
     - costs margin
     - MN1 and MN2 are split into two equal units each and placed dummy, MN1, MN2, MN2, MN1, dummy. The divider is placed dummy, T, B, T, T, B, T, dummy, so both groups share a centroid.
     - LVS of ``signoff/fp_buffer.toml``, the ``loop``, ``psrr`` and ``ripple`` rows at every corner, and the own row ``buffer_gain``. The three buffer faults were carried onto the new drawing and are still caught.
   * - 28
     - The power figure left out fencephase_ctrl, whose gates share the 1.2 V rail and are clocked at 20 ns.
     - costs margin
     - The ``power`` bench drives the shifter through the controller's gates, clocks it at 20 ns from reset release and loads and updates a code inside each averaging window. The controller's current is in I(VDD) and is also printed on its own.
     - ``power`` row at typical, with ``ctrl_code0_uw`` and ``ctrl_code63_uw`` printed. The bench leaves ``total_mw`` out when a window holds the wrong code.
   * - 29
     - The datasheet gave no ripple limit for VGB, VREFH and VREFL, although each reaches the varactor as directly as VDD does.
     - costs margin
     - The ``ripple`` bench takes the phase slope against the gate (VGB at 0.99 and 1.01 V) and against the control node (codes 31 and 33), runs the 1 MHz transfer from each reference to both gates and control nodes, and prints the peak ripple that gives 0.3 deg at code 32. The datasheet gives the worst corner.
     - ``ripple`` at every corner (``ripple_limit_vgb_mv``, ``ripple_limit_vrefh_mv``, ``ripple_limit_vrefl_mv``).
   * - 30
     - The p1db transient lasts 0.6 ns against the gate-bias time constant of about 76 ns and the filter's 0.2 us, so it measures with the operating point's charge frozen on the gate island and the control node rather than at the large-signal steady state. Its 42 transients a corner also took 20 to 23 minutes, most of CI's 30.
     - stretch row misread, blocks the CI aim
     - The bench brackets the 1 dB point from the compression it measures after each transient, 10 to 15 transients a corner. It reruns the bracket end nearer 1 dB with VGB 20 mV up, and prints the window-mean offsets of gate and control node, the gain error they make and the resulting shift of P1dB. The datasheet gives P1dB as a frozen-charge figure with that shift beside it.
     - ``p1db`` at every corner (``steady_p1db_shift_db``). A preset-charge run at typical, code 63, reached the steady state within 0.12 mV and gave -0.26 dB against the printed -0.32 dB (``doc/notes/p1db_steady_state.md``).
   * - 31
     - The step bench carried a second shifter through its 23 us transient to give the phase curve. That copy hung on the same IBIAS mirror and reference resistors as the shifter under test, so each buffer ran on about half its bias, and it took about two thirds of the bench's time.
     - moves settling, costs CI time
     - The curve comes from its own deck with its own bias (``benches/step_curve.sp``), and the transient deck holds only the controller and the shifter under test (``benches/step_tran.sp``). ``benches/step_bench.py`` runs both at the corner and prints its CPU time.
     - ``step`` at every corner. ``doc/notes/step_curve_shared_bias.md`` gives the old and new figures.

Review of the two-stage plan
----------------------------

The plan for fencephase2 was read against the single stage's measured figures, and again after the drawn RF path was counted at every corner. The cases below were worked by arithmetic and by trial runs of the extracted stage cascaded in scikit-rf.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - One stage with the single product's load gives 88.3 deg at 64 GHz at fast_hot and 86.3 deg at the ss/bcs crossing at 85 C. Two such stages cascade to 176.3 and 172.3 deg, and stage mismatch takes about 1 deg more.
     - blocks the 180 deg rows
     - In the sequential map only one stage sits at its lossy mid codes, so fencephase2's stages take their own load sizes. fp_load takes L1, C1 and L2 as parameters, fencephase passes them through, and ``spice/fencephase2.spice`` sets both stages. The single stage keeps its load and its rows.
     - ``cascade`` rows ``cascade_steer_57``, ``cascade_steer_60p5`` and ``cascade_steer_64`` at every corner, and ``make crossings`` for both products.
   * - 33
     - The cascade's loss variation at 60 GHz is one stage's variation plus \|L(63) - L(0)\|. L(63) hardly moves over the corners, while L(0), with the varactor in strong inversion, follows its channel resistance from fast_cold to slow_hot. A sweep of C1, L1, L2 and the DAC's low reference over 36 loads reached only 180.1 deg at 4.29 dB and 187.6 deg at 4.54 dB.
     - blocks the variation row or the range row
     - Stage A and stage B take their own loads (A: L1 125 pH, C1 4.7 um, L2 100 pH; B: L1 210 pH, C1 4.9 um, L2 110 pH). Stage A's L(63) lies under its L(0) and stage B's L(0) under its L(63) at every case, so the pair's variation is the larger stage's own. A lower counted RF path and a deeper inversion at code 0, each with one load in both stages, did not reach the row.
     - ``cascade`` row ``cascade_loss_spread``, with each stage's L(0), L(63) and own variation printed. Trial runs at the nine cases in ``doc/notes/cascade_load_stage_pair.md``, ``cascade_load_rf_path.md`` and ``cascade_load_deep_inversion.md``.
   * - 34
     - A connected 127-state sweep at every corner and mismatch sample, repeated by the step and model benches, would add 10 to 30 minutes to CI.
     - blocks the CI aim
     - One deck steps two uncoupled stages through 64 codes together, each on its own ports so that a mismatch sample draws each stage apart, and the post script cascades the 127 sequential states with the interstage wire as a two-port. A second deck runs the connected fencephase2 at P = 0, 32, 63, 64, 95 and 126. Both decks take about 50 s of one core at typical, against 196 s for the three circuits in one matrix.
     - ``cascade`` rows ``cascade_connected_phase`` (0.5 deg) and ``cascade_connected_loss`` (0.1 dB), and each bench's ``cpu_s``.
   * - 35
     - A binding 10 MHz ripple row for two stages rested on an allocation that left 0.27 deg against a 0.2 deg target, while the specification keeps 10 MHz a stretch row.
     - costs margin
     - The two-stage 10 MHz figure is a stretch row. The 1 MHz row is held at P = 32 and P = 95, each with one stage at mid code and both control paths on one rail.
     - ``ripple2`` rows ``cascade_ripple`` and ``cascade_ripple_10mhz``.
   * - 36
     - A clean-clone CI run took 46 min 54 s on 8 cores. The p1db bench (42 transients of the whole circuit) took 20 to 23 minutes a corner and the step bench 14.5 to 15.7 minutes.
     - blocks the CI aim
     - The p1db bench brackets the 1 dB point from the compression measured after each transient. The step bench takes its phase curve from a short deck of its own. Every bench prints its CPU time as ``cpu_s``.
     - The clean-clone CI wall time, and ``cpu_s`` of every bench. Rows 30 and 31 give the old and new figures.
   * - 37
     - With the benches built as they were, a two-stage step costs 1.5 to 2 times the single stage's per time point, and a two-stage sparams run at least twice 70 s, about 9 minutes of wall time against the plan's 5.
     - blocks the CI aim
     - Two stages share one deck only where they must be apart (the cascade's 64 codes, for the mismatch samples), the connected circuit is run at six states only, and the ripple bench of fencephase2 holds two states.
     - CI wall time and ``cpu_s`` of ``cascade`` and ``ripple2``.
   * - 38
     - The model's fit read literal ``inductance=`` lines of fp_load. Parameterised sizes would either stop the fit or leave the model on the single stage's load, about 12 deg a stage from fencephase2's transistors.
     - blocks the model row
     - The sizes sit on one ``.param`` line, which fp_load takes as its defaults and the fit reads (``read_load_sizes`` in ``model/fit_params.py``). fencephase2's sizes sit on their own lines in ``spice/fencephase2.spice``. The model bench prints the sizes it fitted, and the parameter file carries L1 and L2.
     - ``model`` at every corner (``fitted_l1_ph``, ``fitted_c1_um``, ``fitted_l2_ph``), and the reader tests of ``tests/test_model_fit.py`` on a parameterised fp_load.
   * - 39
     - Both DAC strings of fencephase2 load the same VREFH and VREFL sources, about 1.7 mV of drop a side through the reference source resistance.
     - costs margin
     - The cascade and ripple2 decks feed both strings from the same reference sources through the same 100 ohm, as the chip's reference would, so every two-stage figure carries the drop.
     - ``cascade`` prints ``reference_drop_high_mv`` and ``reference_drop_low_mv`` with both strings drawing (1.35 mV at typical in the CI run of 2110800, extracted core), and ``ripple2`` runs on the same shared references.
   * - 40
     - P = 127 gives CODEB = P - 63 = 64, which six bits wrap to 0, so the last phase word would drop the phase by a whole stage, about 100 deg.
     - blocks the span at the top word
     - fencephase2_ctrl holds P = 127 at 126 before the map, so P = 127 gives codes 63 and 63.
     - The logic bench checks P = 127 on RTL and gates (rows ``logic_bench`` and ``logic_reset``), and the planted fault ``tests/faults/phase_word_no_hold.patch`` drops the hold and must fail ``logic_bench``. ``step2`` steps P = 95 to 127 through the controller's gates, and its row ``step2_hold127`` holds the settled phase at P = 127 to that at P = 126 within 1 deg at every corner (at most 0.0021 deg in the runs on the tree of 1d87681, extracted core).
   * - 41
     - P = 0 to 95 leaves stage B at mid code, where one degree is about 2.5 mV on its control node, so it settles slower than a full-scale step, about 1.6 us at slow_cold by estimate.
     - costs margin on the settling row
     - The step is part of the settling row. ``step2`` runs P = 0, 126, 0, 95 and 127 as one transient of the connected pair through the controller's gates, and each state holds 2.57 us, so that a 2 us settling still leaves the 0.5 us over which the settled phase is read.
     - ``step2`` row ``step2_settle`` (at most 2 us, every corner), with ``settle_95_us`` printed. In the runs on the tree of 1d87681 (extracted core) the step to P = 95 is the slowest at every corner, 0.54 to 1.55 us (slow_cold), and 1.43 us at ff_wcs_cold, the slowest crossing.

Review of the two-stage product and the model
---------------------------------------------

The landed fencephase2, its benches and the model were read again for faults between the parts, with a clean-clone CI run and trial runs of its benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The net between the stages (stage A's RFOUT, the wire, stage B's RFIN) ends only on the loads' Cdc and the hybrids' cap_cmim, so it has no DC path. KLU stops on it, and ripple2 and step2 hid it with ``rshunt=1e12``. The port tables called RFIN and RFOUT DC at ground, but the hybrid's coils run IN to THRU and CPL to ISO, so every RF port is open at DC.
     - a delivered netlist that fails in KLU, a floating net on silicon
     - ``fp_interstage`` in ``spice/fencephase2.spice`` holds the wire and a 10 kohm rhigh (w 0.5 um, l 3 um) to VSS, which adds 0.022 dB at typical and 0.033 dB at fast_hot over 57 to 64 GHz. ripple2 and step2 run without ``rshunt``. The port tables say open at DC (``doc/notes/interstage_dc_return.md``).
     - ``cascade`` simulates fp_interstage as a two-port and prints ``interstage_il_max_db`` (0.026 to 0.043 dB over the corners in the CI run at 3b894fa, extracted core), with the loss rows on the whole cascade. ``ripple2`` and ``step2`` converge on KLU without ``rshunt`` at every corner.
   * - 43
     - The rows on the cascade against the connected pair cannot fail, because a linear circuit at one operating point equals its cascade by construction (1e-7 to 3e-6 deg, in the mismatch samples too), yet the README offered them as a validation of the Touchstone files.
     - a row that cannot fail
     - The rows are named a check of the cascade's bookkeeping, at most 0.001 deg and 0.0001 dB, and claim nothing about interaction between the stages on the chip.
     - ``cascade`` rows ``cascade_connected_phase`` and ``cascade_connected_loss``.
   * - 44
     - The cascade's range and monotonicity rows ran without the mismatch samples that the same bench draws for the return loss, while two seeds at the ss/bcs hot crossing took 2.4 deg off the range.
     - the headline row never judged under mismatch
     - ``samples = 10`` on the range rows at 57, 60.5 and 64 GHz and on the monotonicity row, with no added simulation.
     - ``cascade`` rows ``cascade_steer_57_mismatch``, ``cascade_steer_60p5_mismatch``, ``cascade_steer_64_mismatch`` and ``cascade_monotonic_mismatch`` at typical (least of the ten samples 216.1, 206.5 and 199.4 deg with no reversal, CI run at 3b894fa).
   * - 45
     - fp_load's C1 is a 4.7 to 4.9 um cap_rfcmim, under the 7 um smallest side of the kit's fitted model, so its feed, plate and substrate terms are extrapolated in all three loads.
     - unbounded model error in the loss and range rows
     - Bounded against cap_cmim with the kit's cap_rfcmim terms at 7 um added by hand. At slow_hot and fast_hot no row of either product moves by more than half its margin (the largest is cascade_loss_spread at slow_hot, +0.075 dB against 0.162 dB), so C1 stays as drawn. Two 7 um capacitors in series change the capacitance (41.4 fF against 36.2 fF at 60.5 GHz), and a 5.07 um C1 of that capacitance moves the rows as much, so the stack is not a bound (``doc/notes/c1_model_range.md``).
     - ``sparams`` and ``cascade`` at slow_hot and fast_hot on each construction, recorded in the note.
   * - 46
     - No planted circuit fault moved a figure of the model after the divider slip moved to fp_buffer's configuration.
     - the specification's fault set incomplete
     - The divider slip is planted in ``signoff/fencephase.toml`` a second time. It moves the model bench's fitted gain, so the committed typical parameter files no longer describe the circuit, which row ``model_params_committed`` (at most 0.1 deg, typical only) sees. The faulted run is one model bench at typical.
     - Fault ``divider_in_the_model_fit`` in the faults stage of ``signoff/fencephase.toml`` (61.5 deg against at most 0.1 deg, with the fitted gain at 2.483, CI run at 3b894fa).
   * - 47
     - The model moved the C-V curve one for one with VGB, while the body effect moves the transistors' curve by less. Fitted at 1.00 V only, it erred by 1.3 to 1.6 deg at VGB 0.98 and 1.02 V.
     - costs model margin
     - A body coefficient fitted from a second load sweep at VGB 1.05 V (0.896 at typical), with VGS = vgb_fit + body (VGB - vgb_fit) - vctl in the model.
     - ``model`` rows ``model_vgb_low`` and ``model_vgb_high`` (at most 4 deg, every corner, at most 0.89 deg in the CI run at 3b894fa).
   * - 48
     - The parameter file held the hybrid at 60 GHz only, without S11 and S44, and the reader took a file for any frequency, so a 64 GHz evaluation was about 7 deg off without an error, and a cascade could not form its interaction term.
     - blocks the model across the band and fencephase2's model
     - One set for each of 57, 60, 60.5 and 64 GHz with the hybrid's reciprocal four-port and the Cdc and C1 terms, all from the same block runs. The model takes a frequency input, gives complex S11, S21 and S22, and stops on a frequency it has no set for.
     - ``model`` rows ``model_57`` and ``model_64`` (at most 1.32 and 1.44 deg in the CI run at 3b894fa), ``model_reflections``, and ``tests/test_model_fit.py``, whose reader cases include a file without the 64 GHz set and a model asked for 62 GHz (``tests/cases/model_other_frequency_tb.sv``).
   * - 49
     - The model's plusarg overrode PARAM_FILE in every instance, so two instances for stage A and stage B would both read one file without a message, about 12 deg a stage.
     - blocks fencephase2's model
     - The plusarg is named per instance (module parameter PLUSARG), and each instance prints the file it loaded.
     - ``tb/fencephase_model_files_tb.sv`` in the logic bench, with two instances on different files and a fencephase2_model, under ``+fencephase_params``.
   * - 50
     - At P = 126 both stages carry the model's error, and the cascade used model S11 and S22 that were never compared with the transistors.
     - costs model margin
     - fencephase2_model places the single-stage model twice on each stage's own file and cascades their S11, S21 and S22 with the interstage two-port. Each stage's S11 and S22 are compared at 60 GHz before the cascade uses them.
     - ``model`` rows ``model2_stage_reflections``, ``model2``, ``model2_vgb_low`` and ``model2_vgb_high`` over 127 states at every corner (at most 1.79 deg in the CI run at 3b894fa), and the check of fencephase2_ctrl's logic bench around the model (no reversal over P = 0 to 126, P = 127 equal to 126).
   * - 51
     - The phase against code is S-shaped, so the largest step between codes was 3.3 to 5.0 deg for fencephase and 4.35 to 6.61 deg over fencephase2's 127 states at 60.5 GHz. The C-V transition moves from 0.52 V (slow_cold) to 0.67 V (fast_hot), so a table made linear at typical would give 14 deg steps at fast_hot. The buffer's offset moved the control voltage by 9.3 mV sigma over the ten mismatch samples, 3.8 deg at the steepest code.
     - beyond the specification: accuracy for beam steering without calibration
     - The string keeps equal rppd units in one row, 448 of them, and its 64 taps sit at unit boundaries chosen by ``spice/fp_dac_taps.txt``. ``benches/dac_taps.py`` places them from the sparams and cascade runs at the five corners so that no curve of either product steps by more than its row allows. The schematic (``xschem/fp_dac_sch.py``), the layout script, the model and the tests read the table. Rounding the taps to whole units needed about 450 units rather than the 120 to 200 of the first estimate (``doc/notes/dac_tap_rounding.md``). The buffer's input pair and nMOS mirror have four times their gate area, which halves their share of the offset (``doc/notes/buffer_offset_area.md``).
     - Own rows ``phase_step`` (at most 3 deg, every corner, 2.84 to 2.93 deg), ``cascade_phase_step`` (at most 4 deg, every corner, 3.60 to 3.86 deg) and ``phase_spread_mismatch`` (sigma at most 2 deg over the ten mismatch samples at typical, code 37, 1.16 deg), all in the CI run at dfd7f5e on the extracted core. The ``dac`` bench lists every code's voltage against the table.
   * - 52
     - Committed typical ripple terms were a quarter high; the static-phase row missed them.
     - stale model
     - Refitted with ``make model_params``.
     - Own row ``model_params_committed_ripple`` (at most 2%, typical).
