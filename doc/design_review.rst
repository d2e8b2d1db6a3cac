Design review
=============

The plan was read against the specification for failures in normal operation, at the limits of range and start-up, and against its own budgets. Each finding below was fixed in the plan before the circuit was drawn. The last column names the test or run that covers it and where that stands on the schematic.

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
     - ``phase.pout_min_dbm`` at every corner: met, -11.8 dBm at worst (slow_hot, run on commit 1c1d5c1) with the tuned sum load of the third stage.
   * - R2
     - With one core injected, cores 2 and 3 are held only by the ring. At R = 250 ohm and 0.3 mA of injection the spacing error at 64 % of the lock range is 9.8 degrees and 8 GHz rejection is 13 dB.
     - high
     - I_inj x R / A is held at or below 0.066 (125 ohm ring, 0.16 mA per node), and rejection is budgeted at 95 % of the lock range.
     - ``phase.reject_8g_db`` at every corner: met, 33.2 dB at worst (slow_cold, run on commit 1c1d5c1, extracted core) with the tuned sum load and the injection tail at 0.25 mA. The model's three-phase solve, with its ring coupling measured on the drawn core, gives -2.75 and -3.08 degrees of spacing error at the published ends at tt against -3.41 and -3.67 on the transistors (``model`` bench, ``doc/model.rst``).
   * - R3
     - Points 7 ns apart, entered from an unlocked end, drift more than 1 degree, so a 292 degree span reads 236 degrees.
     - high
     - Two half-sweeps outward from 0.55 V, steps of 0.075 V, 35 ns of settling per step (the injection was halved later, which doubles the lock time constant).
     - ``tests/test_measure.py::test_adler_sweep_locked_range`` (a listed miss: with a 9 ns lock time constant the outermost locked steps are still short and the span reads 7.8 degrees low), then ``phase.range_deg``.
   * - R4
     - Rejection in the mismatch run was measured at 0.10 and 1.00 V, at or past the lock edge, where every sample reads 6 to 16 dB.
     - high
     - Rejection is measured at mid-range and at the trim-table points for plus and minus 120 degrees, each reached from mid-range. An unlocked point prints a failing value.
     - ``test_slipping_set_reads_unlocked`` passes. ``mismatch.reject_8g_db`` and ``mismatch.reject_16g_db`` over 10 samples at every corner are open: 11 of 40 samples do not lock at a published end and read 0 dB, while the locked ones give 32.3 and 35.8 dB at worst (run on commit 1c1d5c1); listed.
   * - R5
     - A signed lock figure held by a lone maximum passes when negative, so a locked circuit fails at half the corners.
     - high
     - The magnitude of the frequency error is printed and listed in ``as_printed``.
     - ``test_frequency_error_of_an_offset_tone`` (30 MHz low reads 30 MHz) and ``test_frequency_error_of_a_small_negative_drift`` pass, and ``lock.frequency_error_mhz`` is met at every corner (0.03 MHz at worst, run on commit 1c1d5c1).
   * - R6
     - With the varactor gate on the tank at vdd, the C-V step moves by about 0.2 V over the corners and the fine reach splits 1 to 4.
     - medium
     - The varactors are AC-coupled through cap_cmim and their gates biased from the master gate plus 0.5 V (iref through 5 kohm), and the coarse tune is trimmed so the ends of the fine range straddle 8 GHz.
     - ``phase.range_deg``: met at every corner (330 degrees at worst, run on commit 1c1d5c1). The project row ``reach_balance`` holds the reach either side of 8 GHz equal within 30 %: met, 0.90 at worst.
   * - R7
     - At fast_hot with vphase = 0.10 V the varactor gate-to-channel voltage reached 1.43 to 1.62 V.
     - medium
     - The same AC coupling and bias. The core's block bench gives at most 1.18 V on the fine bank and 1.28 V on the coarse bank.
     - Project rows ``fine_varactor_stress`` and ``coarse_varactor_stress`` on the core bench's largest gate-to-channel voltages: met at every corner, 0.98 V and 0.57 V at worst (run on commit 1c1d5c1).
   * - R8
     - Tail and swing did not agree, so lock range and injection ratio were sized on different swings.
     - medium
     - Swing budgeted as (2/pi) x I_tail x R_total, 0.3 V per side at 4.4 mA.
     - ``lock`` prints ``swing1_v`` to ``swing3_v``: 0.26, 0.26 and 0.27 V at tt against the budget's 0.3 V (run on commit 1c1d5c1), with 4.3 mA in each tail (bias block bench).
   * - C1
     - The mismatch rows name no corner, yet the trim table held the plus and minus 120 degree controls for typical only. A corner whose lock range differs by 30 % puts those controls at 89 degrees of output or past the lock edge.
     - medium
     - The trim search writes both control points for every corner it is run at, and the mismatch bench reads its own corner's entry.
     - ``make trim`` at each corner, and the mismatch rows draw their samples at all four corners, each reading its own corner's entry.
   * - C2
     - The published control range 0.10 to 1.00 V includes voltages where the output is unlocked, and the phase bench judges only the locked points.
     - medium
     - The datasheet is to publish a guaranteed locked vphase range for each corner, covering at least 240 degrees, and the mismatch run is to check lock at both of its ends.
     - The published range is ``vphase_low`` to ``vphase_high`` in the trim table and the datasheet, and the project row ``locked_span`` checks lock at both ends for every mismatch sample (state under C2 below).

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and probed with short runs of the lock window at tt. The second stage of the design answers each finding. States name the run that gave them: the sign-off run is ``bash .ci/run`` in a fresh clone recorded in ``doc/design_notes.rst``, and block figures come from ``signoff sim`` of the block bench.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - R9
     - A 10 mV supply step unlocked the output at tt, because the coarse bank's gates sat on a supply divider (about 3 GHz/V against a lock range of plus or minus 20 MHz).
     - high
     - Both varactor gate biases are made from the reference and a replica threshold by sunk followers, with no resistive path from vdd, and the tail chain is cascoded. vbank moves 0.07 to 0.19 mV and the tail lines 0.07 to 0.23 mV per 10 mV of supply, against 3.4 mV for vbank in the first cut (DC runs of the block).
     - ``pushing.phase_change_deg`` at every corner, project row ``pushing``: missed, 5.1 to 10.5 degrees for 10 mV with lock kept (run on commit 1c1d5c1, extracted core, tuned output), after three attempts; scratch runs before the tuned output put about 2.7 degrees at tt on the tank's DC level and 1.2 on the amplifiers; listed in ``signoff/pending``
   * - R10
     - At slow_cold the iref pin sat 10 mV above vdd, where a PMOS mirror cannot deliver.
     - high
     - iref enters a 24u/2u diode alone, and the testbench feeds it through a kit PMOS mirror.
     - ``lock.iref_headroom_v``, project row ``iref_headroom``: met, 0.61 V at worst (slow_cold)
   * - R11
     - Mismatch moved a control point to the lock edge in 3 of 10 samples at tt.
     - high
     - The common frequency spread was measured one block at a time (design notes) and cut at its largest sources: npn pairs halved to nx=2, a 36-finger 0.9 mA tail master, and varactor biases from one long replica with 0.7 to 0.8 mV sigma. Core 1's own tail line took out the amplitude step. A 15-finger injection tail widened the lock range but was returned to 10 fingers, because it lowers the 8 GHz rejection at the lock edge (design notes). In lock runs with one block or one class of core device mismatched at a time, the cores' own pairs and coarse varactors led the spacing error, through the kit's single length draw on each merged transistor, and the extracted core now keeps each transistor as four groups of fingers (design notes).
     - ``mismatch`` at every corner and the project row ``locked_span``: missed on the extracted core, sample 8 unlocked at the lower published end at every corner reads 0 degrees while the other samples span 252 to 270 degrees; ``spacing_sigma`` met, 1.35 degrees at tt (run on commit 0a215e8, four finger groups); listed
   * - R12
     - One trim held lock over about plus or minus 10 C at tt.
     - medium
     - The R9 biases follow the varactor threshold to within 1 mV/K, and the lock range is wider.
     - ``core.freq_drift_mhz_per_k`` at each corner (core block bench); the span of one trim is stated in the datasheet from that figure and the lock range.
   * - R13
     - The rejection rows drew their samples at tt alone.
     - medium
     - The locked rows name all four corners, and the trim table holds every corner's controls.
     - ``mismatch`` at every corner: run at all four corners; both rejection rows missed on sample 8, unlocked at the lower end at every corner, and listed (run on commit 0a215e8)
   * - R14
     - One whole run took 38.5 minutes and 286 CPU minutes.
     - high
     - Each mismatch sample is one run from one power-up with its three points, the tolerance and step were chosen by comparing phase figures, and every run's time is recorded.
     - The CI time and the table of simulated ns per bench in the design notes: 95.5 minutes of wall time and 691.8 CPU minutes in the run on commit 0a215e8 on an otherwise idle machine (68.0 and 474.8 before the core's transistors were kept as four finger groups), over the 30 minute aim and the 200 CPU minute budget of the next stage
   * - R15
     - Block benches quoted in the notes were not in the repository.
     - low
     - Core, output path, injection and bias block benches are plain decks in ``benches/``.
     - Each runs under ``signoff sim`` at every corner; the core bench carries the varactor stress rows.
   * - R16
     - Mismatch at four corners could not fit 30 minutes.
     - high
     - One power-up per sample, settles from the measured lock time constant, reltol 1e-3.
     - Trapezoidal integration at 2 ps, tank noise drawn every 50 ps and locked runs started from the operating point halved the CPU of a run; the mismatch rows are still about 60 % of it (design notes)
   * - R17
     - A sample's locked span had little margin, and an end at x = 0.95 could not read as locked after 15 ns.
     - high
     - Ends at plus and minus 130 degrees from the trim search, and jumps settled for 40 ns.
     - Project row ``locked_span``: missed on the extracted core, samples unlocked at a published end read 0 degrees while the locked samples span 253 to 273 degrees (run on commit 1c1d5c1); listed
   * - R18
     - No headroom for a varactor bias at slow_cold.
     - high
     - Every bias is at most 0.87 V at slow_cold and the fine C-V step sits near vphase = 0.39 to 0.41 V.
     - Bias block bench at every corner (vbank 0.71 to 0.88 V, vvar 0.71 to 0.89 V); ``pushing`` row.
   * - R19
     - A fixed cut of core 1's tail cancels the injection's amplitude step only at mid-range, and a smaller tail in core 1's cell would fail LVS.
     - medium
     - Identical cells, with core 1's tail on its own line at 0.955 of the others, set by one resistor on the extracted core.
     - Project row ``spacing_offset`` at every corner: 0.19, 0.30, 0.56 and 0.29 degree on the extracted core with the tuned output and four finger groups (run on commit 0a215e8), missed at slow_hot and listed. Rejection at both ends in ``mismatch``.
   * - R20
     - The start-up row could not see a coarse bias still settling after the ramp.
     - medium
     - Push-pull bias outputs from a reference that settles apart from the tail master.
     - Bias block bench: vbank within 0.16 mV and vvar within 0.36 mV of their final values 30 ns after the ramp at every corner (compensated vvar loop, design runs on the commit 1c1d5c1 netlists).
   * - C1
     - The trim table held the control points for tt only.
     - medium
     - The trim search writes mid-range and both ends for every corner.
     - ``make trim`` at each corner; ``mismatch`` reads its own corner's entry.
   * - C2
     - The published control range included unlocked voltages.
     - medium
     - The published range is ``vphase_low`` to ``vphase_high`` for each corner, and the mismatch run checks lock at both ends and prints the span.
     - Project row ``locked_span``: missed on the extracted core, samples unlocked at a published end read 0 degrees while the locked samples span 253 to 273 degrees (run on commit 1c1d5c1); listed

Review of the third stage
-------------------------

The plan for a tuned output and a wider lock range was read with the netlists, the sign-off run and the design notes of the drawn-core landing, by hand arithmetic, and the landing itself was read as netlists and waveforms. The tuned output and the bias loops are built; the wider lock range is the next step of the design.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - R21
     - The injected current follows the pair's gm, and the ratio of core tail to swing differs by 1.27 between slow_cold and slow_hot, so 0.28 mA of injection gives about +-76 MHz at slow_cold and +-60 MHz at slow_hot. A 50 to 55 MHz fine bank then puts one end outside the fine range, and a pair wide enough to switch fully loads the 150 fF input capacitor down to 0.11 to 0.14 V.
     - high
     - Fine bank sized for slow_cold with margin (about +-58 MHz), input coupling capacitor of at least 0.6 pF.
     - Built. The injection pair is 28 um on a 0.7 mA tail with a 0.6 pF input capacitor, and the injection bench reads 282 to 296 uA per node at the four corners. The fine bank is 10.5 um with 143 fF coupling capacitors and reaches 56 to 67 MHz either side of 8 GHz (``centre`` bench), and the trim search finds both published ends inside the fine range at every corner (trim table of commit 4de8f47). The single-core bench reads a ring lock range of 83.7, 97.7, 74.5 and 75.7 MHz at tt, slow_cold, slow_hot and fast_hot (``lockrange``, project row ``lock_range`` at 60 MHz or more), and every mismatch sample locks at all three published points (``bash .ci/run`` on commit be2fa85).
   * - R22
     - Tripling the lock range triples the carried detuning and the spacing error at the ends, which costs the tuned load's 16 GHz gain, so 16 GHz would become the binding row.
     - high
     - A series trap at 16 GHz from ``sum`` to vss, and the 24 GHz resonance tuned with it in place.
     - ``output_path`` with one core 3 degrees off: 16 GHz rejection 42.7 to 66.8 dB and 8 GHz 37.4 to 39.0 dB over the corners (40 dB aimed at for each). With the tripled injection the phase bench's worst locked point reads 28.6 to 49.5 dB at 16 GHz and 24.6 to 28.0 dB at 8 GHz over the corners, and the mismatch samples at least 28.1 and 24.8 dB (``bash .ci/run`` on commit be2fa85). 16 GHz did not become the binding row; both rows are met and both stretch rows (30 dB) missed at slow_hot.
   * - R23
     - The follower's sink, mirrored from vdd through a resistor, kept about 2 mA in triode at the 1.08 V corners, so the output cut off near -16 dBm, and a follower driving a capacitive load shows a negative input conductance.
     - medium
     - The sink takes its own gate line from ``bias_mirror``, the amplifier tails are sized for the follower, and the base has a 55 ohm stopper.
     - ``output_path``: sink 3.6 mA at slow_cold with 15 mV of drain margin. ``phase.pout_min_dbm`` -11.8 dBm at worst, project row ``output_power_target`` (-12 dBm) met. Project row ``sum_conductance``: 3.19 mS at worst, met (run on commit 1c1d5c1).
   * - R24
     - About 15 ns of the first settle is core start-up, and reading an end near the lock edge as locked needs about 20 ns, so settling does not fall to a third with the lock range.
     - medium
     - Start the locked benches from a tank initial condition, settle each jump for about 20 ns, and hold a run at 200 CPU minutes.
     - Built. The locked benches start from the tanks' locked waveforms (``signoff/tank_start.toml``), and the settles (30 ns first, 15 ns a sweep step, 20 ns a mismatch jump, 40 ns after the pushing step) were chosen from lock time constants of 2.5 to 3.5 ns (design notes). Met on the machine of the last runs: ``bash .ci/run`` on commits b7ba059 and 5ff8edb took 169.5 and 178.0 CPU minutes (24.5 and 25.8 minutes of wall time on 8 cores), against 200. The same circuit and benches took 379 to 399 CPU minutes on an earlier, slower machine (388.6 on commit be2fa85), where the budget was not met. There one simulated nanosecond of the whole circuit cost 3.4 CPU seconds at the 2 ps step that the trim table rests on, and the 40 mismatch runs alone about 190 CPU minutes (design notes, cost of one simulated nanosecond).
   * - R25
     - The tail loop is positive feedback with a DC gain far below one, so a phase-margin row cannot show it stable, and ``XMtailfeed`` near triode would let the loop set the tails.
     - medium
     - Rows on the tail loop's gain and on ``XMtailfeed``'s saturation margin, phase-margin rows for the two follower loops.
     - ``bias_loops`` at every corner (run on commit 1c1d5c1): tail loop gain 0.037 to 0.056, ``XMtailfeed`` margin 8 to 60 mV (thinnest at fast_hot), vbank loop 66 to 72 degrees and vvar loop 50 to 61 degrees (33 to 46 degrees before the vvar loop was compensated), every tail within 0.4 % of its final current after a 1 us ramp; all met. The 1 ns ramp row misses, because the tails copy a reference that is itself still ramping, and is listed.
   * - R26
     - The sum load's drop forward biases the pair's base-collector junction, down to 0.21 V of collector-emitter voltage at fast_hot.
     - medium
     - The tuned load holds ``sum`` at vdd in DC.
     - Project row ``pair_vce``: 0.37 V at worst (fast_hot), met (run on commit 1c1d5c1).
   * - R27
     - ``reject_8g`` stood in the pending list at 19.7 dB though the first cut met it.
     - high
     - The tuned load and trap; the row leaves the list.
     - ``phase.reject_8g_db``: 33.2 dB at worst (slow_cold), met at every corner and off the pending list (run on commit 1c1d5c1).
   * - R28
     - The mismatch rows' 40 samples are 10 draws repeated at four corners, so they say little about yield.
     - medium
     - Size the lock range for the population, and take the yield from the model's population.
     - ``make population`` on this circuit's parameter files (10,000 samples at each corner, offsets drawn to give the earlier circuit's 5.9 MHz of common spread) puts 100 % of parts at tt and slow_cold and 99.99 % at slow_hot and fast_hot locked at all three published points, every locked part meeting both rejection rows and the span row (``doc/model.rst``, datasheet). The tripled lock range leaves 21 to 36 MHz of common shift between a published end and its lock edge. All 40 transistor samples lock at all three points (``bash .ci/run`` on commit be2fa85). The design notes say that the 40 samples are 10 draws.
   * - R29
     - Documents omitted that the finger merge sets tank frequency, the trim table fits only the merged extraction and locking outlasts start-up, and overstated pair stress margin.
     - medium
     - README and datasheet now say so.
     - Documents only, no run.
