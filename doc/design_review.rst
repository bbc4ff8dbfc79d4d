Design review
=============

The plan was reviewed before design work by readers who had the requirements and the plan only. Each finding below came with a failing case. The fix is in the design, and the last column names the bench or test that shows it. Where that part is not built yet, the finding is open in ``signoff/pending``.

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
     - Unit cases in the logic bench: 19 + j20.7 ohm gives 129.6 deg and 252 - j87 ohm gives -7.2 deg. Model fitting is open.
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
     - Both benches must instantiate the extracted varactors, buffer and filter inside the schematic top level at every corner once the core is drawn.
     - Not built. The layout rows stand in ``signoff/pending``.
   * - 10
     - An extracted varactor netlist carries geometry but no rfmode, so it simulates lossless and the loss row reads about 3 dB low.
     - blocks loss rows after layout
     - The extracted varactor must simulate with rfmode=1, and the sparams bench must fail when either instance lacks it. Extracted and schematic Q are compared at 60 GHz.
     - Not built. Open in ``signoff/pending``.
   * - 11
     - VGB had a permitted range of 0.8 to 1.08 V. At 0.8 V the C-V transition leaves the control window and the range drops to about 60 deg, while a per-corner VGB would be a trim the chip doesn't have.
     - blocks steering
     - VGB is 1.00 V with a tolerance of 20 mV, the same at every corner.
     - ``vgb`` runs the steering sweep at 0.98 V and 1.02 V and the project's rows ``steer_vgb_low`` and ``steer_vgb_high`` hold it.
   * - 12
     - Codes 0 and 63 alone can't show a bus from the controller to the DAC wired in reverse order.
     - blocks function
     - The step bench drives the DAC through the controller's gate netlist and also loads codes 1, 2, 4, 8, 16 and 32.
     - ``step`` prints ``code_check_errors``, the codes whose settled control voltage misses the DC value by over half an LSB, held to zero by the project's row ``code_map``.
