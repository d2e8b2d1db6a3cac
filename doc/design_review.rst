Design review
=============

The plan was read against the specification for failures in normal operation, at the limits of range and start-up, and against its own budgets. Each finding below was fixed in the plan before the circuit was drawn. The last column names the test or run that covers it and where that stands on the schematic. States are from the sign-off run recorded in ``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - R1
     - Three followers on one emitter node select the highest base, so only the V_BE step reaches the output at 24 GHz (about -24 to -30 dBm against the -20 dBm floor).
     - high
     - The three amplifier output currents are summed in one rppd load and the sum is AC-coupled into the npn13G2 follower.
     - ``phase.pout_min_dbm`` at every corner: met, -15.9 dBm at worst (slow_hot) with npn13G2 amplifier pairs.
   * - R2
     - With one core injected, cores 2 and 3 are held only by the ring. At R = 250 ohm and 0.3 mA of injection the spacing error at 64 % of the lock range is 9.8 degrees and 8 GHz rejection is 13 dB.
     - high
     - I_inj x R / A is held at or below 0.066 (125 ohm ring, 0.16 mA per node), and rejection is budgeted at 95 % of the lock range.
     - ``phase.reject_8g_db`` at every corner: met, 20.7 dB at worst (slow_hot) with the injection tail at 0.25 mA. The model's three-phase solve is not built yet and is listed in ``signoff/pending``.
   * - R3
     - Points 7 ns apart, entered from an unlocked end, drift more than 1 degree, so a 292 degree span reads 236 degrees.
     - high
     - Two half-sweeps outward from 0.55 V, steps of 0.075 V, 35 ns of settling per step (the injection was halved later, which doubles the lock time constant).
     - ``tests/test_measure.py::test_adler_sweep_locked_range`` (a listed miss: with a 9 ns lock time constant the outermost locked steps are still short and the span reads 7.8 degrees low), then ``phase.range_deg``.
   * - R4
     - Rejection in the mismatch run was measured at 0.10 and 1.00 V, at or past the lock edge, where every sample reads 6 to 16 dB.
     - high
     - Rejection is measured at mid-range and at the trim-table points for plus and minus 120 degrees, each reached from mid-range. An unlocked point prints a failing value.
     - ``test_slipping_set_reads_unlocked`` passes. ``mismatch.reject_8g_db`` and ``mismatch.reject_16g_db`` over 10 samples are open: 3 samples do not lock at a control point (see the design notes).
   * - R5
     - A signed lock figure held by a lone maximum passes when negative, so a locked circuit fails at half the corners.
     - high
     - The magnitude of the frequency error is printed and listed in ``as_printed``.
     - ``test_frequency_error_of_an_offset_tone`` (30 MHz low reads 30 MHz) and ``test_frequency_error_of_a_small_negative_drift`` pass, and ``lock.frequency_error_mhz`` is met at every corner (0.38 MHz at worst).
   * - R6
     - With the varactor gate on the tank at vdd, the C-V step moves by about 0.2 V over the corners and the fine reach splits 1 to 4.
     - medium
     - The varactors are AC-coupled through cap_cmim and their gates biased from the master gate plus 0.5 V (iref through 5 kohm), and the coarse tune is trimmed so the ends of the fine range straddle 8 GHz.
     - ``phase.range_deg``: met at every corner (289 degrees at worst). The project row ``reach_balance`` holds the reach either side of 8 GHz equal within 30 %: met, 0.91 at worst.
   * - R7
     - At fast_hot with vphase = 0.10 V the varactor gate-to-channel voltage reached 1.43 to 1.62 V.
     - medium
     - The same AC coupling and bias. The core's block bench gives at most 1.18 V on the fine bank and 1.28 V on the coarse bank.
     - A project row on the largest gate-to-channel voltage is not built yet and is listed in ``signoff/pending``.
   * - R8
     - Tail and swing did not agree, so lock range and injection ratio were sized on different swings.
     - medium
     - Swing budgeted as (2/pi) x I_tail x R_total, 0.3 V per side at 4.4 mA.
     - ``lock`` prints ``swing1_v`` to ``swing3_v``: 0.27, 0.26 and 0.26 V at tt against the budget's 0.3 V, with 4.2 mA in each tail.
   * - C1
     - The mismatch rows name no corner, yet the trim table held the plus and minus 120 degree controls for typical only. A corner whose lock range differs by 30 % puts those controls at 89 degrees of output or past the lock edge.
     - medium
     - The trim search writes both control points for every corner it is run at, and the mismatch bench reads its own corner's entry.
     - ``make trim`` at each corner. Sign-off draws mismatch samples at the typical corner only, so rejection with mismatch at the other corners is still open and listed.
   * - C2
     - The published control range 0.10 to 1.00 V includes voltages where the output is unlocked, and the phase bench judges only the locked points.
     - medium
     - The datasheet is to publish a guaranteed locked vphase range for each corner, covering at least 240 degrees, and the mismatch run is to check lock at both of its ends.
     - Not built yet, listed in ``signoff/pending``.
