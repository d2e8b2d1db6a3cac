LESTRA 24 GHz LO phase shifter
==============================

LESTRA produces a 24.000 GHz local-oscillator tone, locked to an 8.000 GHz reference, whose phase is set by one analog voltage (``vphase``). It is hard IP in IHP SG13G2 for the receive channels of a radar array. This edition describes the drawn oscillator core in the whole circuit. Every transistor figure is from ngspice, with the core (three oscillators and the coupling ring) simulated from Magic's C-only extraction of its layout and the other blocks from their schematics. Figures from the Adler model are marked as such.

Operation
---------

The reference at ``ref_in`` is terminated in 50 ohm and drives a differential pair with a 0.7 mA tail that injects about 0.28 mA of 8 GHz current into each node of the first of three LC oscillators. That oscillator's own tail runs below the others', so that the injection does not lift its swing above theirs at mid-range. Matched dummy pairs load the other two. A ring of six 126 ohm rsil resistors couples each oscillator's positive node to the next oscillator's negative node, which makes the mode with the three oscillators in phase the lossiest one and holds them 120 degrees apart. ``vphase`` detunes all three oscillators together through MOS varactors. The injected oscillator then moves through its Adler lock characteristic, and the other two follow it. Each oscillator drives an npn13G2 differential pair (nx=1, 1.1 mA). The three collector currents are summed in one load, where the 8 and 16 GHz components cancel and the 24 GHz components add, so the phase moves three times as far at the output as at the oscillators. The load is a 0.82 nH spiral to ``vdd`` with 533 ohm in parallel, resonant at 24 GHz with a loaded Q of 3.5 to 3.9, and a series trap at 16 GHz (22 fF and a 4.5 nH spiral) to ``vss``, so that what the cancellation leaves at 8 and 16 GHz is attenuated again. Both spirals are lumped models with a stated Q and lie outside the drawn blocks, like the tank inductors. An npn13G2 emitter follower (nx=6, 55 ohm base stopper, 3.6 to 5.2 mA sink) drives ``out`` through a 0.6 pF DC block.

``vcoarse`` sets the free-running frequency. It is set on each part so that the fine range is centred on 8 GHz, as ``make trim`` does in simulation. Its simulated value, the mid-range control ``vphase_mid`` at which the oscillators run free at 8 GHz, and the ends ``vphase_low`` and ``vphase_high`` that turn the output by minus and plus 130 degrees on nominal devices are found by ``make trim`` and kept in ``signoff/trim.toml``. The varactor gate biases come from the reference current and a replica of the varactor's threshold, with no resistive path from ``vdd``, so the fine C-V step sits near the same control voltage at every corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - value
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``ref_in``
     - input
     - 8.000 GHz, -5 dBm available from 50 ohm
   * - ``out``
     - output
     - 24.000 GHz into 50 ohm, AC-coupled
   * - ``vphase``
     - input
     - within 0.10 to 1.00 V; operating range ``vphase_low`` to ``vphase_high`` of the corner (below)
   * - ``vcoarse``
     - input
     - static, set on each part to centre the fine range on 8 GHz; the trim table's values, found in simulation, are a starting point for the trim
   * - ``iref``
     - input
     - 100 uA into a diode; the pin sits at 0.39 to 0.47 V, at least 0.6 V below ``vdd``

Published control range
-----------------------

The operating range of ``vphase`` turns the output by minus and plus 130 degrees from mid-range on nominal devices. ``vcoarse`` is set on each part so that the fine range is centred on 8 GHz, as ``make trim`` does. The values below are those that the trim search found at each corner on the core's extraction with the fingers of each transistor merged into four groups. The extra groups carry outer fringe capacitance that the drawn devices do not have, so at these values the drawn devices run free above 8 GHz, and each part takes its own ``vcoarse`` from its trim.

.. list-table::
   :header-rows: 1

   * - corner
     - ``vcoarse`` (V)
     - ``vphase_low`` (V)
     - ``vphase_mid`` (V)
     - ``vphase_high`` (V)
   * - tt
     - 0.547
     - 0.247
     - 0.393
     - 0.539
   * - slow_cold
     - 0.540
     - 0.248
     - 0.395
     - 0.536
   * - slow_hot
     - 0.588
     - 0.268
     - 0.418
     - 0.570
   * - fast_hot
     - 0.569
     - 0.244
     - 0.393
     - 0.548

The output turns about 0.9 degrees per mV of ``vphase`` near mid-range at tt (trim search of commit 4de8f47, extracted core: 34 degrees between 0.393 and 0.430 V, 68 degrees to 0.468 V). The slope falls towards the upper end of the range, where the fine bank's C-V curve flattens.

Performance
-----------

Whole-circuit figures are simulated with the oscillator core from its drawn layout (Magic's C-only extraction, the fingers of each transistor merged into four groups) and every other block from its schematic. The merge also sets the cores' frequency: the kit divides a transistor's outer fringe capacitance by its finger count, so an extraction with every finger a device of its own carries that fringe once for every finger; simulated from it, the cores run free below the reach of the coarse tune and the circuit does not lock. The figures are for the circuit of commit c5d1717 with the drawn core's substrate ties of commit fa049a5. They come from the run of ``bash .ci/run`` on commit fa049a5 (fresh clone, a copy of the shared folder beside it, empty HOME); the commits between c5d1717 and fa049a5 change no other circuit or table, and change the benches only in taking a recovered operating point as such. The single-core bench holds no drawn block.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - source
   * - output frequency error, locked at mid-range (MHz)
     - at most 1
     - 0.004
     - 0.005
     - 0.004
     - 0.004
     - extracted core
   * - output phase range, contiguous locked steps (deg)
     - at least 240
     - 411
     - 358
     - 371
     - 353
     - extracted core
   * - lowest 24 GHz output into 50 ohm (dBm)
     - at least -20
     - -9.4
     - -11.6
     - -11.8
     - -8.2
     - extracted core
   * - output ripple over the range (dB)
     - at most 3
     - 0.53
     - 0.45
     - 0.44
     - 0.28
     - extracted core
   * - 8 GHz rejection, worst locked step (dB)
     - at least 20
     - 25.1
     - 25.0
     - 24.7
     - 28.1
     - extracted core
   * - 16 GHz rejection, worst locked step (dB)
     - at least 20
     - 36.0
     - 31.5
     - 28.7
     - 49.5
     - extracted core
   * - start-up into the 120 degree mode (ns)
     - at most 30
     - 18.0
     - 19.7
     - 20.7
     - 18.9
     - extracted core
   * - supply power (mW)
     - at most 50 at tt
     - 29.9
     - 23.0
     - 24.7
     - 37.4
     - extracted core
   * - spacing error sigma at mid-range, 10 samples (deg)
     - at most 2 at tt
     - 2.64
     -
     -
     -
     - extracted core
   * - samples locked at all three published points
     - every one
     - 10 of 10
     - 10 of 10
     - 10 of 10
     - 10 of 10
     - extracted core
   * - ring lock range, single-core bench (MHz)
     - at least 60 (project)
     - 83.7
     - 97.7
     - 74.5
     - 75.7
     - schematic
   * - model minus transistor output phase, worst published point (deg)
     - at most 10 at tt
     - 3.7
     -
     -
     -
     - model and extracted core

The start-up row is read with the cores running free: with the reference present, lock after power-up, or after ``iref`` returns from an interruption, takes longer, because the injection pair's gate bias ``vinj`` charges slowly through its feeds (0.41 V of its final 0.77 V 25 to 30 ns after a 1 ns supply ramp, injection bench run on to 80 ns outside CI, design notes), and the project has no figure for the time to lock read with a stated criterion, which no row bounds.

The output phase range counts the contiguous steps of 0.05 V that the phase bench reads as locked after 15 ns of settling, the run starting from the tanks' locked waveforms. Beyond about 180 degrees from mid-range at slow_cold and fast_hot the sweep reaches the end of the fine range rather than the lock edge.

Phase, rejection and power against control
------------------------------------------

.. image:: phase_curve.png

Points are the phase bench's steps on the transistors (``bash .ci/run`` on commit fa049a5, extracted core), hollow where the bench reads a step as unlocked, and the lines the model's output phase at 1 mV steps on the parameter files in ``doc/model/`` (commit 1042d26). The rejection panel shows 8 GHz (circles) and 16 GHz (crosses) below the 24 GHz output, and the power panel the 24 GHz output into 50 ohm.

Mismatch
--------

Ten mismatch draws are run at each of the four corners, the same ten draws at every corner (mismatch bench of ``bash .ci/run`` on commit fa049a5). All 40 samples lock at mid-range and at both published ends, with at least 24.8 dB of 8 GHz and 28.2 dB of 16 GHz rejection (slow_hot sample 8), and span 241 to 265 degrees between the ends. The spacing sigma at tt reads 2.64 degrees against 2 (``signoff/pending``): the nominal mid-range error of -2.24 degrees makes the signed error of the furthest spacing bimodal.

The model's population of 10,000 samples at each corner gives the yield (``make population`` on the parameter files of commit 1042d26, ``doc/model.rst``), with the common and per-core frequency spread measured on the transistors of the earlier circuit (commit a8b9cd4, 5.9 MHz of common spread at tt), which was not measured again on this circuit, whose wider fine bank and injection pair add devices of their own. All 10,000 parts lock at all three published points at tt and slow_cold, and 9,999 at slow_hot and fast_hot, where one draw with a common offset of -19.2 MHz loses the lower end. Every part that locks meets both rejection limits (24.2 dB at 8 GHz and 28.8 dB at 16 GHz at worst, slow_hot) and the 240 degree span (250 degrees at worst, slow_cold). The model holds no mid-range spacing offset, so its spacing sigma (1.24 to 1.59 degrees) is not the transistors' figure.

.. image:: population_tt.png

Supply pushing
--------------

A 10 mV step of ``vdd`` at mid-range turns the output by 0.97, 1.00, 2.97 and 0.96 degrees at tt, slow_cold, slow_hot and fast_hot (``pushing`` bench of ``bash .ci/run`` on commit fa049a5), and the output stays locked. The project's limit is 3 degrees.

Temperature span of one trim
----------------------------

The trim table holds one ``vcoarse`` for each corner at that corner's temperature. The core bench reads a free-running drift of -1.136 MHz/K at tt, -0.762 at slow_cold, -1.085 at slow_hot and -1.138 at fast_hot (``core`` bench of ``bash .ci/run`` on commit fa049a5, runs 10 K either side of the corner temperature). The model finds the common shift of the three cores that takes each published point to its lock edge (``python3 -m shifter.model margin doc/model/CORNER.toml --drift-mhz-per-k D``, parameter files of commit 1042d26), and the smaller of the three points' margins, over the drift, gives the span:

.. list-table::
   :header-rows: 1

   * - corner
     - common shift to the nearer lock edge, upper end / lower end (MHz)
     - warmer than the corner (K)
     - colder than the corner (K)
   * - tt
     - 30.5 / 25.0
     - 22.0
     - 26.8
   * - slow_cold
     - 35.7 / 31.2
     - 41.0
     - 46.9
   * - slow_hot
     - 30.1 / 22.0
     - 20.3
     - 27.8
   * - fast_hot
     - 28.7 / 20.8
     - 18.3
     - 25.3

Warming lowers the cores' frequency, which carries the lower end towards its edge first. The span is counted to the model's lock edge with nominal devices and the drift of the free-running core alone; the lock range's own change with temperature is not counted, and a part's mismatch (5.9 MHz of common spread on the earlier circuit, ``doc/model.rst``) shortens it. A part whose temperature moves further must have its coarse tune set again.

Phase noise
-----------

The locked phase noise is an estimate from the model on the parameter files in ``doc/model/`` (``make model-parameters`` on commit 1042d26, this circuit with the drawn core before its substrate ties of commit fa049a5, which were not run through the parameter bench again): Leeson's formula for one free-running core with the noise factor from ``.noise`` at the operating point, and the reference, 9.5 dB up, inside the lock bandwidth of 67 to 82 MHz. The reference is an assumed synthesizer (-110, -125 and -145 dBc/Hz at 100 kHz, 1 MHz and 10 MHz at 8 GHz), since the testbench's source is noiseless (``python3 -m shifter.model noise doc/model/CORNER.toml``, mid-range).

.. list-table::
   :header-rows: 1

   * - offset
     - estimated output phase noise at 24 GHz (dBc/Hz), tt / slow_cold / slow_hot / fast_hot
   * - 100 kHz
     - -100.4 / -100.4 / -100.4 / -100.4
   * - 1 MHz
     - -114.7 / -114.8 / -114.7 / -114.5
   * - 10 MHz
     - -122.2 / -123.0 / -122.6 / -121.5

Layout
------

.. image:: oscillator_core_layout.png

The drawn ``oscillator_core`` holds the three cores side by side in one orientation, with the six ring resistors in one row between dummies. The tank inductors, the output spirals and every other block lie outside it. Substrate ties run down both sides of each core, between its two tail rows and down its middle above the coarse varactors, so that every part of N+Activ lies within 15.40 um of a tie (rule LU.b allows 20 um; ``make latchup``).

Changes from the published design
---------------------------------

The architecture is carried from *Analysis and Design of a New 24 GHz Active Phase Shifter, Integrated in a BiCMOS SiGe:C 0.25 um Technology for Beamforming Applications* (doctoral thesis, University of Poitiers, 2019, French title translated), chapters II and III.

.. list-table::
   :header-rows: 1

   * - item
     - published design
     - this design, and why
   * - supply
     - 3 V
     - 1.2 V (1.08 to 1.32 V), the core supply of SG13G2's thin-oxide devices, so every branch is designed for headroom at 1.08 V and -20 C
   * - injection
     - three phases from a passive polyphase network
     - one oscillator injected, which removes the polyphase network; the ring alone holds the spacing
   * - oscillator devices
     - bipolar core, junction varactors coupled to the neighbours
     - sg13_lv NMOS cross-coupled pairs and AC-coupled sg13_lv NMOS varactors, which the layout extraction handles
   * - tank swing
     - several hundred mV per side at 3 V
     - 0.21 to 0.30 V per side over the corners at about 4.2 mA per core, which keeps the varactors' gate to channel and the pairs' gate to source, gate to drain and drain to source below the 1.32 V stress limit; the pairs' gates and drains reach ``vdd`` plus the swing against the grounded bulk
   * - output stage
     - emitter followers into one node
     - collector currents summed in one load tuned to 24 GHz with a 16 GHz trap, then one follower, because followers on one emitter node select the highest base instead of adding, and the tuned load attenuates the 8 and 16 GHz residuals that the cancellation leaves

Model
-----

The Adler model in ``shifter/model.py`` and its parameters are described in ``doc/model.rst``. Its output phase agrees with the transistors within 3.7 degrees at mid-range and both published ends at tt (``model`` bench of ``bash .ci/run`` on commit fa049a5).
