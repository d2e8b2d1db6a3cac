LESTRA 24 GHz LO phase shifter
==============================

LESTRA produces a 24.000 GHz local-oscillator tone, locked to an 8.000 GHz reference, whose phase is set by one analog voltage (``vphase``). It is hard IP in IHP SG13G2 for the receive channels of a radar array. This edition describes the drawn oscillator core in the whole circuit: every figure is from ngspice, with the core (three oscillators and the coupling ring) simulated from Magic's C-only extraction of its layout and the other blocks from their schematics.

Operation
---------

The reference at ``ref_in`` is terminated in 50 ohm and drives a differential pair with a 0.25 mA tail that injects current into the first of three LC oscillators, whose own tail runs at 0.95 of the others' so that it swings as far as they do. Matched dummy pairs load the other two. A ring of six 126 ohm rsil resistors couples each oscillator's positive node to the next oscillator's negative node, which makes the mode with the three oscillators in phase the lossiest one and holds them 120 degrees apart. ``vphase`` detunes all three oscillators together through MOS varactors. The injected oscillator then moves through its Adler lock characteristic, and the other two follow it. Each oscillator drives an npn13G2 differential pair (nx=1, 1.1 mA). The three collector currents are summed in one load, where the 8 and 16 GHz components cancel and the 24 GHz components add, so the phase moves three times as far at the output as at the oscillators. The load is a 0.82 nH spiral to ``vdd`` with 533 ohm in parallel, resonant at 24 GHz with a loaded Q of 3.5 to 3.9, and a series trap at 16 GHz (22 fF and a 4.5 nH spiral) to ``vss``, so that what the cancellation leaves at 8 and 16 GHz is attenuated again. Both spirals are lumped models with a stated Q and lie outside the drawn blocks, like the tank inductors. An npn13G2 emitter follower (nx=6, 55 ohm base stopper, 3.6 to 5.2 mA sink) drives ``out`` through a 0.6 pF DC block.

``vcoarse`` sets the free-running frequency once for each corner. Its value, the mid-range control ``vphase_mid`` at which the oscillators run free at 8 GHz, and the ends ``vphase_low`` and ``vphase_high`` that turn the output by minus and plus 130 degrees on nominal devices are found by ``make trim`` and kept in ``signoff/trim.toml``. The varactor gate biases come from the reference current and a replica of the varactor's threshold, with no resistive path from ``vdd``, so the fine C-V step sits near the same control voltage at every corner.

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
     - static, from the trim table
   * - ``iref``
     - input
     - 100 uA into a diode; the pin sits at 0.39 to 0.47 V, at least 0.6 V below ``vdd``

Published control range
-----------------------

The operating range of ``vphase`` turns the output by minus and plus 130 degrees from mid-range on nominal devices. The values come from the trim search on the extracted core (``make trim``) at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - ``vcoarse`` (V)
     - ``vphase_low`` (V)
     - ``vphase_mid`` (V)
     - ``vphase_high`` (V)
   * - tt
     - 0.539
     - 0.270
     - 0.388
     - 0.505
   * - slow_cold
     - 0.538
     - 0.267
     - 0.387
     - 0.501
   * - slow_hot
     - 0.588
     - 0.295
     - 0.416
     - 0.541
   * - fast_hot
     - 0.553
     - 0.275
     - 0.394
     - 0.517

The output turns about 1.1 degrees per mV of ``vphase`` near mid-range at tt (phase bench of the sign-off run on commit 0a215e8, extracted core: 107 degrees between 0.340 and 0.438 V).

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
     - 0.21 to 0.30 V per side over the corners at about 4.2 mA per core, which keeps the varactors and pairs below the 1.32 V stress limit
   * - output stage
     - emitter followers into one node
     - collector currents summed in one load tuned to 24 GHz with a 16 GHz trap, then one follower, because followers on one emitter node select the highest base instead of adding, and the tuned load attenuates the 8 and 16 GHz residuals that the cancellation leaves

Results
-------

The results table, with the run that made each figure, is kept in the README.
