Design notes
============

Each note records a failure met while designing, with its cause and the fix. Figures name the run that gave them and come from the schematic unless a note says otherwise.

Oscillator core
---------------

First core ran at 6.2 GHz
   The cross-coupled pair at 64 um loaded each node with 183 fF (Cgs, four times Cgd and the junctions), and with a 152 fF fixed capacitor the tank was far over its 400 fF budget. The pair was narrowed to 48 um and the fixed capacitor cut to 18 fF across the tank.

Coarse varactor gates recovered slowly from power-up
   The supply ramp lifts the tank nodes, and through the 1.1 pF coupling capacitors it lifts the coarse varactor gates by about 0.9 V. With 4.7 kohm of bias resistance they took 6 ns per time constant to return, and amplitude and frequency drifted for 30 ns. The coarse gate resistors were cut to 2 kohm, which costs about 0.3 mS of tank loss per node.

Frequency depends on the time step
   With gear integration the free-running frequency reads 25 MHz low at a 2 ps step against 0.5 ps, and about 5 MHz low at 1 ps, which is a good part of a lock range. Every bench and the trim search therefore run the same testbench with the same integration and maximum step, so the trim table holds for them.

Core block bench was trimmed with 20 fF of estimated load
   In the whole circuit each tank node carries 46 fF of amplifier input, the injection pair's drain and 8 fF of wiring, so the first whole-circuit run with the block's coarse setting ran at 7.61 GHz. The coarse tune is searched again on the whole circuit (``make trim``), which moved it from 0.58 V to 0.67 V at tt.

Core 1 swung 5 % above the others
   The injection adds in-phase current to core 1 alone, which lifted its swing to 0.268 V per side against 0.255 V and turned the ring's currents into a spacing error of -3.0 degrees at mid-range (lock bench at tt). In scratch runs a 6 mV lower gate on core 1's tail brought the swings within 0.4 % and the error to -0.4 degree. The three ``lc_core`` cells stay identical, and core 1's tail takes its own gate line from ``bias_mirror``, 25 uA through ``Rtrim`` below the others' (0.95 of their current).

Fine reach fell with the replica bias
   With the fine gates biased from the replica (``vvar`` 0.84 V at tt in place of about 0.97 V) the 3 um fine bank moved the cores only 28 MHz between vphase 0.30 and 0.70 V and about 17 MHz between 0.10 and 1.00 V (trim search at tt), so the locked output could not turn 260 degrees. The bank was widened to 5 um varactors with 67 fF coupling capacitors, the same ratio of coupling to varactor capacitance.

Fine bank at 11 um overshot its reach
   For the tripled injection the fine bank must reach about 58 to 65 MHz either side of 8 GHz at tt and slow_cold. A series estimate from the varactor's small-signal C-V gave 2.25 times the 5 um bank's reach for 11 um varactors with 150 fF coupling capacitors. The core bench read 126.5 MHz at tt and 131.2 MHz at slow_cold over vphase 0.10 to 1.00 V (vcoarse 0.565 V), 2.3 times the 5 um bank's 54.4 and 57.2 MHz, which puts slow_cold at about +-66 MHz once centred. The bank was scaled to 10.5 um with 143 fF, which reads 122.6 and 125.7 MHz centred on 8 GHz (core bench, vcoarse 0.5905 and 0.5902 V). A first layout with 10 fingers failed M2.b, because the vphase drop's pad on the finger bar left a 0.2 um notch beside the next finger column. The drop now sits midway between two columns, which needs an odd finger count (7 fingers of 1.5 um).

Coarse bank ran out of range under the wider injection pair
   The 28 um injection pair and the 10.5 um fine bank added about 25 fF per tank node. The trim search on the whole circuit then drove vcoarse from 0.65 to 0.85 V at tt and to 1.16 V at slow_cold while the mean of the two ends of the fine range rose only from 7.940 to 7.965 GHz, because the coarse varactors were already near their smallest capacitance (``signoff sim ... trim`` with ``TRIM_ONLY=coarse``, extracted core). The fixed capacitor across each tank was cut from 3.4 to 2.4 um square, which puts the mean of the ends at 8.03 GHz at vcoarse 0.56 V at tt, where the coarse bank moves it by about 1.4 MHz/mV.

Core 1 swung 8 to 10 % above the others with the tripled injection
   With the injection at 0.28 mA per node and ``Rtrim`` at 3 um, core 1 swung 0.253 V per side against 0.230 V at slow_cold and 0.307 V against 0.283 V at fast_hot, and the lock bench read a mid-range spacing error of -6.3 and -5.5 degrees (``signoff sim ... lock``, 5 um fine bank, coarse tune searched again for the new injection). ``Rtrim`` was lengthened, and the lock bench run at the four corners at each length:

   .. list-table::
      :header-rows: 1

      * - ``Rtrim`` length
        - tt
        - slow_cold
        - slow_hot
        - fast_hot
      * - 8.4 um
        - -0.61 deg, core 1 +1.0 %
        - +0.48 deg, +0.6 %
        - -2.11 deg, +3.2 %
        - -1.50 deg, +2.4 %
      * - 10.4 um
        - +1.15 deg, -1.7 %
        - +1.74 deg, -2.7 %
        - -0.46 deg, +0.6 %
        - +0.21 deg, +0.1 %

   The error is not zero at equal swings, and the swing at which it is zero differs between corners by about 1.2 % of swing, the error being about 1.7 degrees higher at slow_cold than at slow_hot for the same length. One core-1 ratio therefore cannot hold the error within 0.5 degree at all four corners. Interpolating the two lengths, 9.5 um gives about +0.4, +1.2, -1.2 and -0.5 degree at tt, slow_cold, slow_hot and fast_hot, the smallest worst case, and was taken. With the 10.5 um fine bank, the smaller fixed capacitor and the trim table searched for both, the lock bench read -0.83, -0.98, +2.06 and +1.38 degrees instead (``signoff run`` on commit 4de8f47). Core 3 now swings 1.3 to 2.3 % above core 2 at tt, slow_hot and fast_hot, where the two were within 0.5 % before, so the term that differs between corners is not core 1's swing alone. Its cause was not isolated.

Free-running start-up missed at slow_cold with the lower core 1 tail
   With ``Rtrim`` at 9.5 um the start-up bench at slow_cold never settled: without the reference core 1 swung 18 % below cores 2 and 3 (0.39 against 0.47 V peak across the tank at 38 ns), and the spacings held at -114.4 and -131.6 degrees, outside the row's 10 degree band (``signoff sim ... startup``, 40 ns). ``Rtrim`` was shortened to 6.5 um, and the start-up bench settles in 18.0, 24.8, 20.7 and 18.9 ns at tt, slow_cold, slow_hot and fast_hot. The lock bench then reads a mid-range spacing error of -2.23, -2.33, -3.56 and -2.77 degrees, and pushing at slow_hot 2.97 degrees against 2.94 at 9.5 um. One core 1 tail line cannot serve both the locked and the free-running state, so the ``spacing_offset`` row stays listed. A second trim that tracks it (such as a frequency offset of core 1, or a correction taken from the injection current) would be needed to meet the ``spacing_offset`` row.

Which spacing carries the mid-range error
   The lock bench prints each core's phase against the reference, so the three spacing errors can be read apart: e12, e23 and e31, each spacing's size less 120 degrees, which sum to zero. They split into two patterns, a times (-1, +2, -1), core 1 against the other two, and b times (0, -1, +1), core 3 displaced between its neighbours. At ``Rtrim`` 6.5 um (lock bench of the run on commit 7042efd) a is -0.43, -0.53, -0.19 and -0.32 degree and b +1.37, +1.27, +3.18 and +2.13 degrees at tt, slow_cold, slow_hot and fast_hot, core 1 swinging 2.3 to 3.5 % above the mean of the three, core 2 1.9 to 3.0 % below and core 3 0.4 to 0.5 % below. With ``Rtrim`` at 7.5 um (scratch copy of the whole circuit, same trim table, lock bench at the four corners) a comes to +0.01 to +0.21 degree, and b stays at +1.39, +1.28, +3.16 and +2.18 degrees: core 1's tail line moves a alone, by 0.38 to 0.54 degree per um. A 1 fF capacitor to vss on both nodes of one core (ideal capacitors in scratch copies, lock bench at tt, vcoarse raised 2.9 mV for the common shift) moves a by -1.08, +0.07 and -0.54 degree and b by -2.07, -0.43 and -0.46 degree for core 1, core 2 and core 3; at the four corners the core 1 capacitor moved the reported error, that of the furthest spacing e23, by -0.03 to -0.13 degree.

   A fixed detuning of one core therefore cancels b at one corner only, and b differs by 1.9 degrees between slow_cold and slow_hot, against a row of 0.5 degree either side. b grows with the swing (0.24 V per side at slow_cold, 0.31 V at slow_hot), more than in proportion, which points at the swing's pull on each core's frequency through the varactors and the pair rather than at the phase of the injection. A knob that follows the swing, such as a level loop that holds the three swings equal, was not tried. This is the fourth attempt recorded on the row with the tripled injection; ``spacing_offset`` and ``spacing_sigma``, which the same b makes bimodal, stay listed.

The two patterns read again: core 1's swing and a carried detuning
   The split into a and b above mixes two causes. Scratch lock runs at the four corners (a scratch copy of the whole circuit at ``Rtrim`` 6.5 um with bench-only elements, table of the run on commit be2fa85) took 50 uA from core 1's tail node or added 50 uA to core 2's or core 3's, or moved ``vphase`` 10 mV either side of mid-range. Moving ``vphase`` turned e12 and e31 in opposite senses by 0.55 to 0.57 degree per 10 mV and left e23 within 0.1 degree: a detuning carried by the ring moves core 1 against cores 2 and 3, d = (e31 - e12) / 2, which is b / 2 above. e23 instead followed core 1's swing against the mean of the three, -0.49 to -0.51 degree per percent at every corner (core 1 2.30, 2.38, 3.50 and 2.82 % above the mean, e23 -2.23, -2.33, -3.56 and -2.77 degrees at tt, slow_cold, slow_hot and fast_hot), and each 50 uA taken from core 1's tail moved e23 by +0.69 to +0.88 degree (50 uA added to core 2 or core 3 moved it by +0.32 to +0.55). Cancelling e23 would have taken a further 132 uA (slow_cold) to 222 uA (slow_hot) from core 1's tail, so no fixed cut serves the four corners: the in-phase current that the injection adds follows the injection pair's gm rather than the core tail (R21). And at the table's mid-range, the free-running 8 GHz point, the locked ring still carried a detuning, d being +0.64 to +1.59 degrees, because free-running core 1 swung 5.6 % below the others (0.251 against 0.266 V, note on the model under Adler model) with its tail cut, and its frequency with it.

   In a scratch copy with an ideal level loop (a squarer on each core's differential voltage into a 0.2 ns low-pass, an integrator of core 1's mean square less the mean of cores 2 and 3, and a current taken from core 1's tail node in proportion), searched again for the free-running 8 GHz point at each corner, the lock bench read e23 within 0.12 degree and the three swings within 0.08 %, and d was -0.43 to -0.52 degree at every corner. With the drawn level loop below, d at the free-running 8 GHz point was -1.06 to -1.62 degrees (first lock run of each corner in the first trim search with the loop, before the change in the next note but one), and a ``vphase`` 15 to 25 mV lower cancels it.

Level loop on core 1 and mid-range searched locked (fifth attempt, not taken in)
   A ``level_loop`` block, drawn as an xschem leaf in a working copy and not committed, held core 1's swing at the mean of cores 2 and 3, free-running and locked. Each output amplifier's common emitter follows the higher of its bases, so its mean rises 0.63 V per volt of tank swing per side (0.514 V at 0.27 V, amplifier alone at tt); the three emitters were the loop's detectors and added no load to the tanks. Two 10 kohm rppd in parallel carry core 1's emitter to a 0.1 pF capacitor, and one from each of cores 2 and 3 to a second, so both sides saw 5 kohm and 0.5 ns. A PMOS pair in weak inversion (20 um by 1 um, its tail mirrored from one 1 um unit on the master's line), PMOS because the emitters sit a base-emitter voltage below vdd (0.51 V at tt with the cores swinging), drove a mirror load, and its output node with 0.3 pF was the integrator. An NMOS there sank the trim current from ``bias_mirror``'s core-1 gate line through ``Rtrim`` (452 ohm, unchanged); in place of ``Mtrim`` and its fixed 25 uA. The trim search of that copy took mid-range as the ``vphase`` at which core 1, locked, sits midway between cores 3 and 2 (``core1_offset_deg`` within 0.05 degree, a secant on lock runs started from the free-running 8 GHz point), and searched the published ends from there.

   The copy's last table was searched (``make trim`` at the four corners, three lock runs each for mid-range) with ``Msource`` in place and ``Mtrim`` six load devices wide (note below). Mid-range moved from 0.3925 to 0.3639 V at tt, 20 to 43 mV below the free-running 8 GHz point at the four corners, and the coarse tune rose 4.3 to 9.1 mV, because free-running core 1 then swung as the others do. At six devices the pair's finite gain left locked core 1 0.6 to 0.8 % high and the spacing error at -0.65 degree at slow_hot, so ``Mtrim`` was widened to nine, which puts the locked state near the pair's balance. With that circuit and the same table the lock bench read a worst spacing error of +0.29, +0.35, +0.16 and +0.20 degree at tt, slow_cold, slow_hot and fast_hot, ``core1_offset_deg`` -0.06 to -0.15 degree, and the three swings within 0.8 % of each other (``signoff sim ... lock`` at each corner, extracted core, other blocks on the schematic); the tank start table was copied from those runs.

Level loop without a standing trim current settled slowly towards free-running
   In the first cut ``Mtrim`` alone sank the trim current, about 40 uA with the pair balanced. Free-running, core 1 needs no cut, so the loop had to take ``Mtrim`` towards zero current, where its gm and with it the loop gain vanish. After a powered start core 1 swung 5.6 % below the others at 20 ns and 3.9 % at 60 ns (free-running curve of the trim search at tt). ``signoff run signoff/phase_shifter.toml`` on that circuit (working tree, table searched with it, not committed) failed where the loop had to move far: the model bench at tt read 31.3 degrees of disagreement (free-running core 1 4.3 % low in its parameter runs), and 3 of 10 mismatch samples at slow_hot lost lock at the upper published end, where the injection's in-phase current and so the needed cut are smallest; every other row it ran held (``spacing_offset`` 0.23 to 0.33 degree, start-up 17.2 to 19.8 ns, pushing 0.88 to 2.50 degrees). ``Msource`` then fed three times the pair's tail (about 84 uA) into the trim line, so that ``Mtrim`` kept its gain in both states. With ``Mtrim`` six load devices wide, free-running core 1 came within 0.6 % of the others 8 ns after a powered start and stayed there (scratch copy, free-running curve at tt), and the table was searched again.

The level loop's detectors set the spacing sigma
   The mismatch samples of that run read a spacing sigma of 2.53 degrees at tt (mean +0.32 degree, no longer bimodal). Read core by core from the samples' waveforms, core 1 swung -3.7 to +3.2 % from the mean of the three while the loop held its emitter level at the others' mean, and in the four samples furthest out the worst spacing was e23, the one that core 1's swing sets. With the loop's PMOS pair at twice the length and its load at four times the area (scratch copy, same draws) e23 moved by 0.8 degree or less in every sample and the sigma read 2.63 degrees, so the pair is not the source. The amplifiers' npn pairs are: the kit draws an area mismatch of about 10 % on every npn13G2 whatever its size (comment on the pair in ``xschem/output_amplifier.sch``), about 2.5 mV of base-emitter voltage, so by hand the emitter level of one amplifier against the mean of the other two carries about 2.2 mV, some 1.3 % of swing at 0.63 V per volt of swing, before the amplifier tails' own mismatch. A detector that the kit draws more closely (MOS followers on the tank nodes, which add tank capacitance to be trimmed out) was not tried. ``spacing_sigma`` stays listed.

Why the level loop was not taken in
   With ``Msource`` and the nine-device ``Mtrim``, and the table searched as above, the rows that the loop had to move far still failed, and both had passed on the committed circuit: the model bench at tt read 36.8 degrees of disagreement (transistors 124.7, -104.4 and -5.5 degrees of output phase at mid-range, the upper and the lower end, model 94.5, -141.2 and -29.9; free-running core 1 1.2 % below the others in its parameter runs), and 2 of the first 8 mismatch samples at slow_hot lost lock at one published end (``signoff sim ... model --corner tt`` and ``mismatch --corner slow_hot --samples 10``, stopped after 8 samples). Mid-range searched locked lies 20 to 43 mV below the free-running 8 GHz point, which is where the model centres its lock range and where the published ends sat before, so the loop's gain for ``spacing_offset`` comes with a mid-range that the model and the lock margins were not built for. Which of the two moves the model by 30 degrees was not isolated. The circuit stays that of commit c5d1717 and ``spacing_offset`` and ``spacing_sigma`` stay listed, with this as the fifth recorded attempt on them with the tripled injection. The lock bench now prints ``core1_offset_deg``, d above, so that the two causes can be read apart in every run. The next attempt needs a detector with less mismatch than the npn pairs, and either a model and published ends centred on the locked mid-range or a way to cut core 1's swing that leaves its frequency where it was.

Bias
----

Tail lines settled in 40 ns
   The master diode (100 uA) charges about 6 pF of tail gates with a time constant C/gm of 5 ns or more, and the first start-up pull-up let go at two thirds of the final gate voltage. The core tails were still 3 % low 40 ns after power-up, which moved amplitude and frequency slowly and kept the injected core from reading as locked. The mirror unit was changed from 2u/0.5u fingers to 1u/0.25u (the same W/L with a quarter of the gate area), the gate lines were given 100 ohm and 0.15 pF in place of 500 ohm and 0.6 pF, and the sense device was made weaker so that the pull-up holds longer. The core tail current now reaches 96 % of its final value 20 ns after the supply ramp at tt and 94 % at slow_cold (bias block bench with the real tail loads).

Varactor bias from a supply-fed replica missed at fast_hot
   A replica diode stacked on a diode and fed from vdd gave the varactor gates 1.06 V at fast_hot where 0.90 V centres the fine C-V step, because the stack's current rises with vdd. The gates now sit at the master gate plus iref through 4.2 kohm rppd, which follows the threshold as the core block bench asked (within 60 mV at the four corners). The iref pin therefore sits at 0.87 to 1.09 V, and at slow_cold the reference current source must deliver 100 uA to a node 10 mV above vdd. That is a constraint on the source of iref and is listed as open.

Reference pin above the supply at slow_cold
   The first cut fed the varactor gates from the iref pin, so the pin sat at 0.87 to 1.09 V and at slow_cold 10 mV above vdd, where no PMOS mirror can deliver. ``iref`` now enters a 24u/2u NMOS diode alone, and the pin sits at 0.39 to 0.47 V, 0.61 V or more below vdd at every corner (bias block bench). The testbench delivers iref through a kit PMOS mirror off vdd.

Tail master too small to match
   The 4u/0.25u master moved every core tail together by a few percent under mismatch. Master and tails must share the 0.25 um length to track, so the master's matching is bought with current: 36 unit fingers at 0.9 mA, fed by a PMOS copy of the reference, give a common tail sigma of 0.75 % over 10 samples at tt. A 1.2 mA master took the block past its current budget.

No room for a complementary bias output
   An NMOS pull-up follower for the varactor biases needs its gate near 1.4 V at slow_cold, above the 1.08 V supply. Each bias output is therefore a PMOS follower that sinks, with a PMOS copy that sources a fixed current, so it is push-pull only in the sinking direction.

Varactor biases slow and spread under mismatch
   In the first version of the replica biases V_mid was a current copy through 10 kohm, so every 0.25 % of copy error moved the bias by 1 mV: over 10 samples at tt ``vvar`` spread 7.3 mV and ``vbank`` 9.3 mV sigma, which through the coarse bank's 4 GHz/V is some 37 MHz of common frequency error. The reference node also settled with an 8 ns time constant, so ``vbank`` was still 1.5 to 3.3 mV from its final value 30 ns after the supply ramp.

Tail current moves over the corners
   With the first bias block the core tails carried 3.85 mA at slow_cold and 4.69 mA at fast_hot against 4.29 mA at tt, because the NMOS feed and the PMOS copy of the master sat at drain voltages unlike their diodes'. The cascoded tail chain of the third pushing attempt (note under Open misses) gives 4.03, 4.15 and 4.54 mA at slow_cold, slow_hot and fast_hot (bias block bench), and its common tail sigma over 10 samples at tt is 1.13 % against 0.75 %, because the PMOS mirror diode has less gate area.

Bias bench stopped without the ring
   Without ``coupling_ring`` in the bias block bench an amplifier npn13G2 stopped the run with 'timestep too small' at 41 ns. The bench carries the ring.

vvar loop had 33 degrees of phase margin
   The loop bench (``benches/bias_loops_tb.sp``) breaks each follower loop at its drain node by Tian's method. The vbank loop had 66 to 72 degrees, but the vvar loop only 33, 36, 40 and 46 degrees at tt, slow_cold, slow_hot and fast_hot, with its crossover at 160 to 200 MHz. Its dominant pole is at ``vardrain``, and the second, 0.4 mS of follower gm against the follower's gate capacitance and the six fine gate feeds, falls near the crossover. A plain 0.5 pF cmim on ``vardrain`` gave 57 to 63 degrees, but it held ``vardrain`` low at power-up, and ``vvar`` was still 0.18 to 20.5 mV from its final value 30 ns after the ramp (bias block bench), against 0.04 to 0.30 mV. A narrower shunt (4u/1u) gave 38 to 44 degrees, and 2 kohm between the follower's node and the ``vvar`` port alone gave 44 to 59 degrees (5 kohm gave less, because the feeds' resistance also damped the loop). The block now has both the 2 kohm (``Rvariso``) and a 4.5 by 4.5 um cmim on ``vardrain``: 50, 54, 57 and 61 degrees. ``vvar`` carries no DC current, so its level is unchanged.

Tails cannot follow a 1 ns ramp
   With the supply and the reference ramped together in 1 ns, every tail is still at zero current when the ramp ends (-0.007 to -0.001 of its final value, the small negative part being the gate lines' feedthrough into the held drains). The reference current is itself ramped in the testbench and has delivered only 50 fC by then, while the ``iref`` pin alone carries 2.0 to 2.2 pF of feed and sink gates, so no tail that copies the reference can be at 0.9 of its current at 1 ns. The pin comes within 10 mV of its final value 12.7 to 14.6 ns after the start, and the tails stay above 0.9 of their final current from 13.8 to 15.3 ns (the sink) and 17.0 to 19.7 ns (the tails) on (loop bench at the four corners). After a 1 us ramp every tail is within 0.4 % of its final current. The fast-ramp row stays listed.

Injection
---------

Injection bench read the gate bias still charging
   The injection was tripled by widening the pair to 28 um and its tail copy to 28 unit fingers (0.7 mA), with the input coupling capacitor grown from 0.15 to 0.6 pF so that the wider gate keeps most of the reference swing, and the dummy pairs of cores 2 and 3 grown to match. The single-core bench then read 280 to 294 uA per node of core 1 and a ring lock range I / (6 C A) of 80, 91, 72 and 73 MHz at tt, slow_cold, slow_hot and fast_hot (``signoff sim ... lockrange``, against 27, 31, 24 and 25 MHz before), while the injection bench read 84 uA at tt and 61 uA at slow_hot. The pair's gate bias ``vinj`` charges the 0.6 pF decoupling capacitor and, through the 3.3 kohm feeds, the four 0.6 pF gate capacitors from a 50 uA diode branch, so after the 1 ns supply ramp it was still rising at the bench's 25 to 30 ns window (0.41 V of its final 0.77 V, scratch copy of the bench run to 80 ns, where the current reached 275 uA). A 30 ns window after a ramp therefore reads the power-up and not the stage. The bench now starts from the operating point and reads 282, 282, 296 and 282 uA at the four corners. Lock is reached about 50 ns after power-up rather than 20 ns, which no row bounds. The bias bench's ``vinj_push_mv`` reads the same charging (82 mV at ff, 85 C and 1.08 V) and not the supply step.

Output path
-----------

24 GHz output far below the hand budget
   The first amplifier (20 um NMOS pair, 0.2 pF coupling, 4-emitter follower) gave -29 dBm. At 0.3 V per side the 0.13 um pair only half limits (0.25 mA of 24 GHz current against 0.57 mA for a square wave), the tail's capacitance at 16 GHz takes more, and the pair drains put 24.5 fF each on the sum node, so only 0.11 mA per amplifier reached the 100 ohm load. Widening the pair to 40 um and the follower to 10 emitters reached -23.0 dBm at tt and -26.5 dBm at slow_hot, short of the -20 dBm floor. The pair is now an npn13G2 pair (4 emitters each side, 4 mA tail) with its bases biased from vdd, which switches fully at 0.27 V per side and puts 13 fF on the sum node. The sum load is 57 ohm so that the pair's base-collector junction stays below 0.62 V forward, and the follower's emitter is pulled down by an NMOS sink in place of a 60 ohm resistor. The output block bench gives -13.5 dBm at tt and -15.6 dBm at slow_hot with 0.27 V per side.

Dummy load of the amplifier unbalanced the tank
   The unused collector's load swings at 8 GHz while the sum node carries none, so its Miller capacitance differed from the summing side. A 100 ohm dummy gave 11 fF of imbalance with the NMOS pair, and 33 ohm gave 2.2 fF with the npn pair at slow_cold. A 14 ohm rsil dummy balances the two inputs within 0.6 fF.

Capacitor on the pair's common emitter
   A 0.3 to 2 pF capacitor on the npn pair's emitters raised the 24 GHz current by 1.5 dB, but turned the pair into a pulser with three times more 16 GHz in its collectors, so 16 GHz rejection with one core 3 degrees off fell from 29 to 19 dB. It was left out.

Block bench drove the amplifier from 100 ohm
   The tank holds each node at about 18 ohm at 24 GHz, but the first amplifier bench drove the bases through 100 ohm, where 24 GHz from the sum node coupled back through the base-collector capacitance and made the emitter capacitor above read as a loss. The block bench now drives through 20 ohm.

Pair saturated with a large sum drop
   With more than 0.45 V across the sum load the npn pair saturates, the inputs split 30 to 24 fF and current is lost. The 57 ohm load keeps the drop at 0.33 V.

8 GHz rejection is sensitive to spacing error
   With one core 3 degrees off, the NMOS amplifiers gave 10 to 12 dB of 8 GHz rejection and 20 to 21 dB at 16 GHz, because a half-limiting pair carries far more fundamental than third harmonic and the sum node's pole favours 8 GHz over 24 GHz. The plan's budget assumed a third harmonic of a quarter of the fundamental. The fully switching npn pair and a 0.25 pF output DC block (a 13 GHz high-pass into 50 ohm, 2.7 dB more 8 GHz rejection for 0.8 dB of 24 GHz) give 23.6 dB at 8 GHz and 28.5 dB at 16 GHz in the same test at the worst corner.

Fine tuning against the lock range
   The core's fine bank reached +-53 MHz on the whole circuit at tt, so each 0.075 V step of the phase sweep moved the output by 92 degrees and only two steps either side of mid-range stayed locked. Halving the bank (4 um varactors) overshot: the MOS varactor's C-V step is only about 0.3 V wide, so the reach saturated at +-25 MHz and the output phase flattened at +-115 to 130 degrees, 244 degrees in all at tt. A 6 um bank (+-40 MHz) gave 465 degrees at tt, 450 at slow_cold, 334 at slow_hot and 444 at fast_hot (trim search sweeps).

8 GHz rejection fell at the ends of the sweep
   With 0.5 mA in the injection tail the phase bench at tt read 24.8 dB of 8 GHz rejection at mid-range, 21 dB at plus and minus 130 degrees and 18.8 dB at 235 degrees, where the row asks 20 dB. The spacing error comes from the injection, which lifts core 1 to 0.274 V per side against 0.255 V on the others and turns the ring currents (4.6 degrees at mid-range), and it grows with the detuning. It scales with I_inj R / A, so the injection tail was halved to 0.25 mA and the fine bank halved with it (3 um varactors, 40 fF) to keep the same phase per step. The lock time constant doubles, so each step of the phase sweep now settles for 35 ns in place of 25 ns.

Tuned output
------------

The figures of this section come from the output path bench (``signoff sim signoff/phase_shifter.toml output_path --corner C``) and the whole-circuit benches on the extracted core, each at the four corners, unless a note names a scratch run.

Resistive sum load passed 8 and 16 GHz alike
   The 57 ohm rppd load kept every 8 and 16 GHz residual that the cores make, so rejection followed the spacing error alone, and the injection, which sets the spacing error at the ends of the sweep, had been halved to hold it. The load is now a 0.82 nH spiral from vdd to ``sum`` (a model in ``spice/output_inductor.spice``, Q 15 at 24 GHz), resonant with the node's own capacitance, a 533 ohm rppd in parallel and a 16 GHz trap (22 fF in series with a 4.5 nH spiral) to vss. ``sum`` sits at vdd in DC, which ends the base-collector forward bias of the pair. The node reads 299 ohm at 24 GHz against 49 ohm at 8 GHz and 39 ohm at 16 GHz at tt, with a loaded Q of 3.5 to 3.9 and its resonance at 23.6 to 25.5 GHz over the corners.

Trap pulled a parallel resonance towards 8 GHz
   The first tuned load, a 1.4 nH load spiral with a trap of 2 nH and 49 fF, peaked at 22.6 GHz with 217 ohm, but read 109 ohm at 8 GHz, only 5.4 dB of selectivity. Below its series resonance the trap is a capacitor, which resonates with the load spiral somewhere between 8 and 16 GHz. A trap of higher impedance (4.5 nH, 22 fF) moves that resonance up towards 16 GHz, and the load spiral is then smaller (0.82 nH) for the same 24 GHz peak. The trap's depth at 16 GHz is set by its series loss (30 ohm at Q 15), so a larger trap spiral trades 16 GHz for 8 GHz. The chosen pair gives 38.9 dB of 8 GHz and 51.3 dB of 16 GHz rejection at tt with one core 3 degrees off, against 25.3 and 31.6 dB with the resistive load.

Trap detuned by the capacitor corners
   The kit's MIM capacitance moves by 10 % between corners, which moves the trap by 5 %, outside its notch at Q 15. At slow_cold and slow_hot the node reads 54 and 57 ohm at 16 GHz against 39 ohm at tt, and 16 GHz rejection with one core 3 degrees off is 44.3 and 42.6 dB against 51.3 dB at tt and 62.6 dB at fast_hot. 8 GHz rejection in the same test is 37.6 to 39.2 dB over the corners, 0.8 to 2.4 dB short of the 40 dB aimed at. A larger trap spiral would give back 16 GHz for less than 1 dB at 8 GHz (hand model of the node), and a smaller DC block would cost output power at slow_hot, so the balance was left there.

Output bench read rejection before the bases settled
   The output path bench first ran 20 ns from the operating point and read its spectrum over the last 5 ns. The amplifiers' AC-coupled bases drift for some 30 ns as the drive rectifies at their junctions, and the 16 GHz residual with one core 3 degrees off moves with them: at slow_cold it read 32.4 dB at 20 ns, 41.2 dB at 30 ns, 44.3 dB at 40 ns and 45.1 dB at 60 ns (8 GHz 36.8, 38.0, 38.2 and 38.2 dB). The bench now runs 40 ns.

Ten-emitter follower loaded the sum node
   With the tuned load the follower passed only 0.78 of the base swing to its emitter at tt (nx=10 at 3.9 mA, 0.25 pF DC block). Its input was a large share of the node. In one step the follower went to nx=6, its stopper to 55 ohm, its sink to 336 um and the load resistor from 3.2 to 3.6 um, and the node's Q rose from 3.6 to 5.2 and its resonance from 24.2 to 25.6 GHz, far more than the resistor's 12 % accounts for. The load resistor and spiral were then set again. The follower still passes only 0.63 of the base swing at slow_hot, because about 0.2 pF of sink drain and overlap capacitance sits on the emitter. The DC block was raised from 0.25 to 0.6 pF (11 ohm at 24 GHz), and the bench's 8 GHz rejection at tt fell from 40.1 to 37.5 dB with it (20 ns runs, see the note on settling below), because the smaller block was also a high-pass into 50 ohm.

Sink at the tail density had no headroom at slow_cold
   The follower's emitter sits at about 0.17 V at slow_cold. A sink at the tail density (25 uA per um at 0.25 um) saturates at 0.19 V there (operating point of a 1u/0.25u diode), and the first cut's sink, mirrored from vdd through a resistor, kept about 2 mA in triode. ``bias_mirror`` now gives the sink its own gate line, 100 uA into eight 1u/0.25u fingers (12.5 uA per um), and the 336u/0.25u sink carries 3.6 mA at slow_cold with 15 mV of drain margin, 3.9 mA at slow_hot, 4.5 mA at tt and 5.2 mA at fast_hot.

Follower input conductance
   A scratch deck of the follower alone at fast_hot (nx=6 into the 0.6 pF block and 50 ohm, base fed through an ideal choke) read a negative input conductance from 1 to 100 GHz without a base stopper, -1.2 mS at 24 GHz and -3.8 mS at 70 GHz. With a 55 ohm rppd stopper it is negative only below about 40 GHz (-0.6 mS at 24 GHz) and rises to 11.8 mS at 100 GHz. The sum node's own conductance stays at 3.2 mS or more from 1 to 100 GHz at every corner (``sum_conductance_min_ms``).

Output at slow_hot needed more than 0.1 V at sum
   Amplifier tails of 0.5 mA gave 0.07 V of 24 GHz at ``sum`` and -16.7 dBm at tt. Because the follower passes about 0.6 of the node's swing at slow_hot, where the spiral's loss and the npn's speed also lower the gain, the tails were raised to 1.1 mA (44 unit fingers) and the amplifier pairs halved to nx=1. The bench gives 0.17 V at ``sum`` and -9.2 dBm at tt and -11.8 dBm at slow_hot. The sum-side npn then keeps 0.37 V of collector-emitter voltage at fast_hot, where the swing at ``sum`` is largest.

Free-running frequency rose with the lighter amplifiers
   The nx=1 pairs at 1.1 mA put less diffusion capacitance on the tanks than the nx=2 pairs at 4 mA, and the first whole-circuit run with the tuned output ran free 67 MHz above the trim table's centre at tt (centre bench), three times the lock range, so it did not lock. The trim table was searched again at the four corners (``signoff sim ... trim`` with ``TRIM_START`` 17 mV below each old value), which lowered ``vcoarse`` by 24 to 34 mV.

Output at the far end of the sweep fell below the target
   With the tripled injection the phase sweep stays locked out to 180 to 200 degrees from mid-range, and core 1's swing changes along it with the in-phase part of the injected current, so the output ripple grew from 0.06 to 0.10 dB to 0.38 to 0.74 dB. The lowest point, at the far end of the sweep, read -12.08 dBm at slow_cold and -12.15 dBm at slow_hot against the -12 dBm target (``signoff run`` on commit 4de8f47), while within the published range the output kept -11.9 dBm or more. The amplifier tails were raised from 44 to 46 unit fingers (1.15 mA), which reads -11.91 dBm at slow_hot, 0.367 V of pair collector-emitter voltage at fast_hot (at least 0.35 V) and a centre error of 2.58 MHz at tt with the trim table unchanged (``signoff sim ... phase``, ``output_path`` and ``centre``).

Benches
-------

A recovered operating point failed a mismatch sample
   In the runs of ``bash .ci/run`` on commits 7042efd and d5b68c8 (the same circuit and benches), mismatch sample 6 at slow_cold printed no figures, so ``locked_span`` had no value there and the sign-off failed. ngspice had met a singular matrix at ``xdut.vvar`` on the operating point's first Newton step, completed the operating point by dynamic gmin stepping, and then ran the whole 85 ns transient (47,665 rows written). The bench took any line with 'singular matrix' as a failed run. The operating point it reached put ``vvar`` at 0.8872 V, ``vbank`` at 0.8808 V and the core tail line at 0.6283 V, against 0.8866, 0.8804 and 0.6298 V in sample 5 and 0.8864, 0.8795 and 0.6296 V in sample 7 (the runs' operating point prints). The node is held only by gates and by the follower's source, which the all-zero start of Newton leaves off, so the start, not the circuit, was singular. The bench now takes a singular matrix as recovered only when ngspice's note that gmin or source stepping completed follows it, and any later singular matrix, 'timestep too small', an error line or an abort still fails the run (``shifter.bench.ngspice_errors``, unit tests with the recovered and four failing logs).

Planted ring fault stopped ngspice instead of failing the start-up row
   With the ring wired straight the in-phase mode wins and swings about 0.9 V per side, which drives the amplifier bases from 0.25 to 1.92 V while their collectors fall to 0.21 V. At a 1 ps maximum step ngspice stopped at 26 ns with 'timestep too small' in an npn13G2 of the amplifier, and a run that stops is no catch. Tighter iteration limits, a shunt resistance and trapezoidal integration did not help; reltol 1e-3 or a 0.5 ps maximum step did. The start-up bench now runs at 0.5 ps, and the other benches stay at 1 ps, because the trim table holds only for the step that it was searched with.

Control points of the mismatch run were not settled
   The mismatch run jumps from mid-range straight to the plus and minus 120 degree points. With 35 ns of settling, as a sweep step, 7 of 10 samples read one point as unlocked, because the core phase was still approaching its lock point with a time constant of 8 to 10 ns (sample 1 moved from -167 to -121 degrees over the 35 ns and was still 1.5 degrees short). The jumps now settle for 60 ns, which leaves 3 of 10 samples unlocked (next note).

Half-sweeps run to the end of their staircase
   Each half-sweep of the phase bench is one ngspice run with a vphase staircase out to 0.10 V or 1.00 V, rather than a run that stops one step past the first unlocked point. The figures are taken over the contiguous locked points either side of mid-range, so they are the same. In the README's run every point from 0.10 to 1.00 V read as locked at all four corners on nominal devices.

Coarse bank bias followed the supply
   In the first cut the coarse varactor gates sat at 0.82 vdd, so the free-running frequency moved with the supply through the coarse bank at about 3 GHz/V and 10 mV of supply unlocked the output at tt. Both varactor biases now come from the reference and a replica threshold, and the ``pushing`` bench holds the output phase change for a 10 mV step.

Free-running frequencies read while the bias settled
   The first trim search with the replica biases read the free-running frequency 25 ns after the supply ramp, while ``vbank`` was still a few mV from its final value, and the curve against vphase came out non-monotonic. Free-running frequencies were then read from 45 ns on, which was still too early (note on the drift 45 ns after the ramp below).

Simulator tolerance
   The lock window at tt was run at mid-range and at the first cut's +120 degree control point with three settings (scratch runs of the same testbench, the first cut's circuit). The output phase turned between the two points by 125.0 degrees at a 1 ps step and reltol 1e-4, 123.8 degrees at reltol 1e-3 (a third less CPU) and 113.5 degrees at a 2 ps step, where gear's numerical frequency error of about 25 MHz moves the operating point. Spacing error, rejection and output power agreed within 0.05 degree, 0.2 dB and 0.01 dB at reltol 1e-3. The benches run at 1 ps and reltol 1e-3.

Whole-circuit runs cost twice what they needed
   The run of ``bash .ci/run`` before this change took 83 to 94 minutes, against the 60 minute limit. Three costs were cut, each compared in scratch runs of the same testbench at tt against the committed settings (copies of the project, not committed).

   - The tank noise sources drew every 10 ps, and every draw is a breakpoint: a 90 ns lock run held 117,005 time points against 92,705 with 100 ps draws, took 282 s against 234 s, and printed the same figures to five digits. They now draw every 50 ps, with the rms current scaled to keep the noise density.
   - Trapezoidal integration at a 2 ps maximum step puts the free-running frequency where gear does at 1 ps (centre bench: mean of the two ends 7998.25 against 7998.10 MHz at tt, centre error 2.04 against 1.96 MHz at slow_hot), so the trim table, searched with gear at 1 ps, still holds. Gear at 0.5 ps reads 8003.06 MHz, and gear of order 3 at 2 ps 7979.6 MHz, so order 3 was not taken. On two mismatch samples at tt the two settings agreed within 0.03 degree of spacing error, 0.2 dB of rejection and 0.8 degree of output phase at the published ends, and the trapezoidal run took 0.6 of the CPU. The start-up bench stays on gear at 0.5 ps (note on the planted ring fault below).
   - The lock, phase, mismatch and pushing benches start from the operating point with vdd and iref on, where the bias has settled and the reference starts core 1 at once, rather than from a 1 ns supply ramp. The output phase came within 1 degree of its final value at 42 ns and within 0.1 degree at 54 ns, against 66 and 86 ns after a ramp, so the first settle was cut from 80 to 55 ns. The start-up bench keeps the ramp.

Published ends at fast_hot read from the sweep by hand
   The trim search at fast_hot stopped because the sweep point past -130 degrees (0.288 V) drifted 1.31 degrees in its window against the 1 degree lock test, still settling near the lock edge. Its ends were interpolated from that sweep (-112 degrees at 0.328 V, and +97 and +146 degrees at 0.488 and 0.528 V) to 0.316 and 0.515 V, and the entry is marked as an estimate in the trim table.

Control edges on the noise grid stopped ngspice
   Every corner's trim sweep stopped at 245 ns with 'timestep too small' in an amplifier npn13G2, at a vphase edge that fell on a 10 ps breakpoint of the tanks' trrandom noise sources a rounding error away. Control and supply edges now start 3 ps after the window they follow.

More injection traded against rejection at the lock edge
   With the injection tail at 15 unit fingers the trim sweep at tt was still locked 0.10 V below mid-range at -102 degrees, a lock range near plus or minus 33 MHz against 22 MHz at 10 fingers. The spacing error grows with the detuning that the ring must carry to cores 2 and 3. In the first cut 4 degrees of error at the +120 degree point gave 25.9 dB of 8 GHz rejection and 20 dB corresponds to about 8 degrees, so at 0.95 of a 33 MHz lock range the phase sweep's outermost locked points would read about 18 dB (estimate scaled from those lock-window runs, not simulated). The tail went back to 10 fingers and core 1's trim device back to 6 um.

Node initial condition drove 80 mA through the windings
   An ``.ic`` on the six tank nodes at vdd plus and minus the settled swing does not start the tanks on their waveforms. In the operating point each half winding is a short from its tank node to vdd, so the held swing drove 80.6 mA through the 3.35 ohm loss of each of core 1's windings, and core 1 rang to 1.24 V peak across its tank 71 ps after the release. The voltages alone also cannot tell cores 2 and 3 apart (cos 120 degrees equals cos -120 degrees), and the two ran in phase for the first 2 ns (scratch copy of the lock testbench at tt, 2 ns).

Tank start on the locked waveforms
   Every powered run of the whole-circuit testbench starts its tanks on their locked waveforms: lock, phase, mismatch and pushing, the free-running runs of the centre bench and the trim search, and the model bench's runs. After the operating point a 1 S clamp across each tank (``bstart1`` to ``bstart3``) holds its differential voltage at zero, and from the core's first voltage peak on at its settled waveform, until 10 ps after the last core's peak. At its voltage peak a tank's winding carries only its DC current, which the operating point has already set, so the clamp sets no winding current, and the common mode, the varactor gates and the amplifier bases start from their own operating point. Edges of the clamp that would fall within 1 ps of the noise grid are moved on by whole periods. The start-up bench keeps its supply ramp and has no start.

   The swing per side and the phase of each core against the reference source come from ``signoff/tank_start.toml``, and a missing corner, a row that is not three numbers, a swing outside 0.05 to 1.0 V or phases not spaced 120 degrees apart in one rotation stop the bench. The lock bench prints both (``swing1_v`` to ``swing3_v``, ``phase1_deg`` to ``phase3_deg``) for the table. The entries for tt and slow_hot come from lock runs with the noise start and a coarse-only trim search (vcoarse 0.598 and 0.6559 V, vphase_mid 0.3982 and 0.4356 V), and those for slow_cold and fast_hot from lock runs at an estimated coarse tune (0.598 V and 0.615 V, vphase 0.40 and 0.405 V), which were not searched. An error in the table only lengthens the settling, and the table should be taken again from the lock bench once the trim table has been searched.

Free-running frequency still drifting 45 ns after the ramp
   The free-running runs ramped the supply and read vphase 0.10 V over 45 to 50 ns and 1.00 V 12 ns later. With the present bias block the frequency was still falling there by 0.2 to 0.4 MHz per ns. At tt and vcoarse 0.5964 V a ramped run read 7971.98 MHz at 45 ns, 7967.78 MHz at 94 ns and 7967.37 MHz at 146 ns, while a powered run with the tank start read 7967.69 MHz over 2 to 6 ns and 7967.32 +- 0.04 MHz from 8 to 46 ns, and after the step to 1.00 V 8022.70 MHz 6 ns after the step and 8022.74 MHz from 7 ns on (scratch runs of the centre run's schedule). The ramped reading was therefore 4.6 MHz high at 0.10 V and 2.0 MHz high at 1.00 V, and the centre it gives 3.3 MHz high. The free-running runs now start powered with the tank start and the reference at zero amplitude, read 0.10 V over 10 to 15 ns and 1.00 V over 10 to 15 ns after the step (30 ns in place of 67 ns), and the trim search's curve starts its staircase 10 ns after the start in place of 45 ns. At tt with vcoarse 0.598 V the centre bench reads 7969.19 and 8024.36 MHz against 7973.87 and 8026.64 MHz with the ramp (trim search run), a centre error of 3.23 MHz against 0.26 MHz. The trim table was searched with the ramped runs, so its coarse tunes sit about 3 mV low, and a new search with this bench will move them up.

Lock time constant with the tripled injection
   The output phase was followed in sub-windows of 0.5 ns after vphase steps of 0.03 V from mid-range and after a start at mid-range phases with vcoarse moved so that the lock point lies near the lock edge (scratch runs of the lock testbench with the tank start, trim table of the coarse-only search). The fine bank reaches only about 0.35 of the present lock range, so the point near the edge was set with vcoarse.

   .. list-table::
      :header-rows: 1

      * - corner
        - lock point
        - disturbance
        - time constant (ns)
        - within 0.5 degree after (ns)
      * - tt
        - mid-range
        - vphase step of 0.03 V, 11.6 degrees of output
        - 2.5
        - 8
      * - tt
        - 0.8 of the lock range (vcoarse -34 mV, output 158 degrees from mid-range)
        - start at the mid-range phases
        - 3.5
        - 21
      * - tt
        - 0.8 of the lock range
        - vphase step of 0.03 V, 17 degrees
        - 3.3 to 3.8
        - 11 to 14
      * - slow_hot
        - mid-range
        - vphase step of 0.03 V, 10.9 degrees
        - 2.8
        - 9
      * - slow_hot
        - 0.7 of the lock range (vcoarse -32 mV, output 133 degrees from mid-range)
        - start at the mid-range phases
        - 3.5
        - 19
      * - slow_hot
        - 0.7 of the lock range
        - vphase step of 0.03 V, 14 degrees
        - 3.3 to 3.9
        - 11 to 13

   With the noise start the powered lock bench reaches full swing in about 3 ns, because the reference drives core 1 at once. The output phase then came within 0.5 degree of its final value after 12.3 ns at tt and 13.2 ns at slow_hot, and with the tank start after 9 ns at both corners (lock runs, the tank start shows a first excursion of 3.5 degrees at 2 ns). The tank start therefore saves the locked benches only about 3 ns, and the settles follow the lock time constant.

Locked benches started 15 ns before the first step
   With a first settle of 15 ns the lock bench agreed with the long run (below), but the mismatch bench read both published ends 1.0 degree lower against mid-range (``high_deg`` 28.87 against 29.86 and ``low_deg`` -31.44 against -30.45 degrees at tt, ``span_deg`` within 0.01 degree), and the pushing bench, with 20 ns after its supply step, turned by -0.33 degree against +0.47 degree at tt. The jump itself is not the cause, because a run with 55 ns before the first jump and 20 ns jumps read the ends within 0.06 degree of the long run, so some part of the circuit is still settling 20 ns after the start in a way that the mid-range phase does not show. The cause was not found. With 30 ns before the first jump the ends agreed within 0.02 degree (mismatch bench at tt, nominal devices, ``--samples 0``). The pushing bench with 15 ns before and 20 ns after its supply step also stopped ngspice at slow_hot with 'timestep too small' in ``xamp3`` at 21.003 ns, the end of the supply edge, where the same step after 55 ns ran through.

Settles
   The settles follow a lock time constant of 2.5 to 3.5 ns. The first settle before any step is 30 ns (note above). A 0.05 V step of the phase sweep moves the output by up to 20 degrees at tt and settles for 15 ns, about five time constants. A mismatch jump settles for 20 ns, which brings a jump of 130 to 160 degrees to a lock point at 0.7 to 0.8 of the lock range within 0.5 degree and a jump of twice that within about 1 degree by the end of its window. The supply step of the pushing bench settles for 40 ns as before, because its output still moved by 0.2 degree between 20 and 40 ns after the step (pushing bench at tt). The figures of the benches with these settles against runs with the earlier settles (55 ns first, 35 ns a sweep step, 40 ns a jump or after the supply step, from the same trim table) are:

   .. list-table::
      :header-rows: 1

      * - bench and corner
        - figure
        - earlier settles
        - present settles
      * - ``lock``, tt
        - output phase, spacing error, 8 and 16 GHz rejection, power
        - 123.14 deg, -5.514 deg, 36.83 dB, 44.18 dB, -9.136 dBm
        - 123.18 deg, -5.516 deg, 36.83 dB, 44.18 dB, -9.136 dBm
      * - ``mismatch``, tt, nominal devices
        - ``high_deg``, ``low_deg``, ``span_deg``
        - 29.864, -30.447, 60.311 deg
        - 29.845, -30.432, 60.277 deg
      * - ``mismatch``, tt, nominal devices
        - spacing error, 8 and 16 GHz rejection at worst
        - -5.512 deg, 35.703 dB, 43.519 dB
        - -5.510 deg, 35.703 dB, 43.519 dB
      * - ``phase``, tt, upper half-sweep, seven points from 0.398 to 0.698 V
        - output phase at each point
        - 123.15 to -172.58 deg
        - within 0.06 degree at the first six points, 1.02 degree higher at 0.698 V
      * - ``phase``, tt, upper half-sweep
        - 8 and 16 GHz rejection, power, at each point
        - 36.01 to 37.09 dB, 42.22 to 44.18 dB, -9.136 to -9.154 dBm
        - within 0.05 dB at the first six points, 0.05 and 0.17 dB at 0.698 V, power within 0.005 dB
      * - ``pushing``, slow_hot
        - ``phase_change_deg``
        - 0.516 deg
        - 0.540 deg

   The earlier lock and mismatch runs started from noise, the others from the tank start. Each sweep run holds the upper half-sweep alone (scratch command of the phase bench's ``half_sweep``). The last point of the sweep sits where the fine curve has flattened (about 0.4 MHz from 0.65 to 0.70 V), and the run with the earlier settles moved by only 0.45 degree over that step against 1.41 degrees with the present ones, about 1.2 degrees being expected from the free-running curve. Which of the two is short was not found.

   The Adler sweep test (``test_adler_sweep_locked_range``) reads the phase bench's settle, and with its 9 ns lock time constant and 15 ns of settling it reads 3 of the 9 locked points and a span of 59.9 degrees against 326.5 degrees, so it still fails as listed.

Drawn core
----------

The figures in this section are from the drawn core: Magic's C-only extraction, merged as the first note describes, unless a note names the per-finger netlist. The centre runs are ``signoff sim signoff/phase_shifter.toml centre --corner tt``, with vcoarse set in a working copy of the trim table for each run.

Extracted core too slow for the whole circuit
   Magic extracts every finger of the drawn core as a transistor of its own, 1,062 in place of the schematic's 21 (each core has 176 tail fingers, 60 in each coarse varactor, 24 in each side of the pair and 5 in each fine varactor). A whole-circuit free-running run of 67 ns did not finish in 20 minutes on that netlist. ``make extracted`` takes Magic's extraction from ``signoff extract`` and merges, with ``layout/merge_fingers.py``, the fingers that share model, length, gate, bulk and pair of diffusion nets into one transistor with their summed width and finger count. Each finger's drain and source area and perimeter are added to the side of the merged transistor that its net is on, and every wiring capacitor is kept. The main configuration names the result as the core's ``extracted`` netlist. The centre bench at tt then took 235 s of wall time (233 s of CPU) against 208 s (206 s) on the schematic core, the two runs side by side.

Magic's own merge miscounts the junctions
   ``ext2spice merge aggressive`` writes one line for each group of fingers, with ``M`` set to their count and the areas of the first finger. Magic puts the whole diffusion of a net on one finger (207 um2 and 1.6 mm of perimeter of the vcoarse diffusion on one coarse varactor finger), so that line carried the junction 60 times over, and the groups whose first finger had no area fell back on the kit's own estimate. ``layout/merge_fingers.py`` adds the areas up instead. Where drain and source are one net (the varactors) it splits the sum evenly between them, because the kit model takes a source area of zero as not given and then estimates both sides itself.

Per-finger netlist loaded each tank node with 65 fF too much
   The kit divides the outer fringe capacitance of an sg13_lv transistor by its finger count (``cfrw`` in ``sg13g2_moslv_parm.lib``), so a transistor extracted as single fingers carries that fringe once for every finger. The tank capacitance deck (``benches/oscillator_core_caps.sp``) at tt read 383.8 fF per node on Magic's per-finger netlist of the first layout and 318.9 fF on the same netlist merged, and splitting the merged transistors back into equal single fingers gave 383.8 fF again. The schematic core reads 267.6 fF in the same deck. The 70 fF of wiring per node is real, but the per-finger netlist added another 65 fF of device fringe that the kit's model of the drawn multi-finger transistors does not have. The ``tank_cap_spread`` row of ``signoff/oscillator_core.toml`` still runs on the per-finger netlist, which does not change the spread it measures.

One length draw for a whole merged transistor
   The kit draws a transistor's length error (2 nm sigma) once for each instance, whatever its width or finger count, while its threshold error scales with the gate area. Merged into one instance, each side of the 24-finger pair and each 60-finger coarse varactor carried one finger's length error on all its fingers, where the fingers of the drawn device vary on their own. In the small-signal capacitance across one core's tank at 8 GHz (a scratch deck of ``lc_core`` with one device type mismatched, 48 samples at tt), the pair read 0.54 fF sigma as one instance, 0.36 fF as four and 0.20 fF as twelve, and the coarse varactor 0.38, 0.22 and 0.14 fF. A pair side 2 nm longer adds 0.43 fF, and a threshold 1.56 mV higher (its one-sigma shift) 0.02 fF, so the length term leads. ``layout/merge_fingers.py`` now keeps each transistor as four interleaved groups of fingers (84 instances in place of 21), with the transistor's diffusion shared out by width. Each extra instance carries one more outer fringe that the drawn device does not have, so the tank capacitance deck reads 332.1 fF per node against 326.3 fF, and the trim search moved vcoarse up by 31 to 37 mV at the four corners. Per-finger draws would divide the length term by the square root of the finger count, but the per-finger netlist carries 65 fF of extra fringe per node (note above), so four groups is a compromise that still overstates the length spread.

Tank wiring
   Each tank node carried 70.7 fF of wiring in the first layout. Of that, 18.9 fF is drain to source inside the pair, between the first-metal strips over the finger contacts (0.63 fF for each gap, so it follows the pair's width and not its finger count). About 24 fF is the rest of the core (the cross-coupling wires, the tank spine and the feeds of the capacitor plates), and 27.8 fF is the routing channel. The six M3 tracks alone gave 26.6 fF there, roughly half of it to their neighbours, a quarter to the substrate and the rest at the crossings with the trunks and ring leads. The tracks ran 176 um, out to the vss drop at the left. They now end 1.5 um past the outer trunks and sit on a 2.5 um pitch in place of 2 um, which gives 67.1 fF per node. The tank capacitance deck reads 315.3 fF per node at tt on the merged netlist, and the ``tank_cap_spread`` row 0.16 fF at tt and 0.18 fF at slow_cold (``signoff run signoff/oscillator_core.toml``). A 4 um pitch gave 68.1 fF, because the leads and trunks that cross the channel grow longer. Tracks of 0.6 um (65.6 fF) were left out, because the C-only extraction does not see the resistance they add in series with the 125 ohm ring resistors.

Ring fault no longer reached the simulated core
   Once the extracted core is simulated, the schematic's ``coupling_ring`` is no longer in the whole circuit, so the planted fault that wired only the schematic's ring straight could not reach the start-up bench, and signoff refuses to simulate an extraction that does not match the patched schematic. The fault now wires the ring straight in ``xschem/coupling_ring.sch`` and in ``layout/oscillator_core.tcl`` alike, and its build runs ``make netlists layout extracted``. In a patched copy the start-up bench at tt read 40 ns (never settled) against 19.6 ns on the clean extracted core.

Coarse tune on the extracted core
   With the committed trim table (vcoarse 0.4204 V) the centre bench at tt read 7.724 and 7.776 GHz at vphase 0.10 and 1.00 V on the extracted core, 250 MHz low, against 8.046 and 8.117 GHz on the schematic core, which no longer carries the 8 fF estimates. Runs at 0.358 and 0.340 V went the wrong way (7.539 and 7.482 GHz mean), because the trim search's docstring said that the frequency rises as vcoarse falls. It rises with vcoarse, by 3.1 to 3.4 GHz/V here, and the docstring is corrected. Runs at 0.485 and 0.500 V gave centre errors of -32.5 and +13.9 MHz, and 0.4955 V, interpolated between them, gave 7.972 and 8.029 GHz, a centre error of 0.17 MHz and a reach balance of 0.99. The fine reach over the control range is 56.8 MHz against 71.0 MHz on the schematic core, because the extracted tank is heavier and each fine varactor gate carries 5.6 fF of wiring. The trim table has not been searched again on the extracted core.

Unequal coupling between the ring-linked tank nodes
   On the extracted core the lock bench read a spacing error of -1.82 degrees at tt, -1.96 at slow_cold, -1.54 at slow_hot and +1.40 at fast_hot (the first ``bash .ci/run`` on the extracted core), against 0.39 to 0.74 degree on the schematic, and core 3 swung 1.3 % above core 2 (0.2686 against 0.2651 V at tt). The rejection at the outermost locked points of the phase sweep fell with it, to 15.7 dB at 8 GHz and 19.3 dB at 16 GHz at slow_hot. The extraction holds a wiring capacitance between each pair of tank nodes that a ring resistor joins, and the three links differ: 1.50 and 6.39 fF on the link from core 1 to core 2 (p1 to n2 and n1 to p2), 2.40 and 6.40 fF from core 2 to core 3, and 2.41 and 2.11 fF on the wrap from core 3 to core 1. In the 120 degree mode half of such a capacitance acts to ground and the other half as a quadrature coupling, so each link couples its cores differently. In a scratch copy of the extracted netlist with the six capacitances set to their mean for each polarity, and each node's capacitance to ground corrected to hold its effective load, the lock bench at tt read +0.85 degree, and cores 2 and 3 swung within 0.2 %. The large two are the neighbouring tracks of the routing channel, which runs the six M3 tracks in the order p1, n1, p2, n2, p3, n3 (``layout/oscillator_core.tcl``), so that n1 lies beside p2 and n2 beside p3 for the whole channel length while the wrap's pairs are never neighbours. In a scratch copy of the layout with a vss shield between every two tracks, the extraction alone (not simulated) gave 5.3, 6.4 and 5.4 fF on the three links in place of 7.9, 8.8 and 4.5 fF, at 72 fF of wiring per node, so the shields take out most of the difference and the rest lies in the leads of the resistor row.

   The layout now runs a vss shield on either side of every track, and a vss wire on M2 and on M4 between every two resistors of the row, because the row is a line and not a ring, so its middle link had the most neighbouring leads. With those alone the links read 3.26, 3.29 and 2.71 fF, and the rest came from the facing halves of neighbouring cores (n1 beside p2 and n2 beside p3, 2 um apart). The cores now sit 8 um apart (a 72 um pitch), and the three links read 2.70, 2.73 and 2.71 fF, each node carrying 78.1 fF of wiring (extraction of ``make extracted``, read by summing the wiring capacitors between each pair of tank nodes). DRC, LVS and the block's rows pass (``signoff run signoff/oscillator_core.toml``). The extra 11 fF per node lowered the free-running frequency by about 1.7 %, and the trim search on the new extraction moved vcoarse up by 32 to 42 mV at the four corners. With that table the lock bench read a spacing error of +0.37, +0.45, +0.51 and -0.28 degree at tt, slow_cold, slow_hot and fast_hot (``signoff sim ... lock`` at each corner), the swings of the three cores within 0.9 % of each other at every corner. The phase bench at slow_hot stayed locked from -170 to +165 degrees about mid-range and read 20.3 dB of 8 GHz and 24.0 dB of 16 GHz rejection at the outermost locked points, against 15.7 and 19.3 dB with the unequal links.

Substrate ties beyond the reach of LU.b
   Rule LU.b of the kit's layout rules holds every part of N+Activ outside NWell within 20 um of a substrate tie. With ties only down the two sides of each core (x = -31.5 and +31.5 um), 24 parts lay further: the middle of each side of the cross-coupled pair, of both tail rows and of the inner ends of both coarse varactor rows, up to about 31 um away. The kit's KLayout deck, which signoff's DRC runs, flags an N+Activ shape only when no part of it lies within that reach, so it passed them. Each core now has a tie between its two tail rows, under the vss bar from side tap to side tap, and one down its middle from y = 72 um up to the vss bus, between the two coarse bias resistors. ``make latchup`` (``layout/latchup.py``, which measures each part) reads every part within 15.40 um, the furthest being the middle of each coarse varactor row. A tie between the two coarse varactor rows, tried first, lay beside the varactors' gate ends and added 4.8 fF from each coarse gate to vss, in series with the coarse capacitor across the tank, so it is drawn down the middle instead. In the extraction the ties as drawn add 13 fF to each core's vtail line and 0.05 fF to each pair's common source, and leave the tank nodes as they were; DRC, LVS and the block's rows pass (``signoff run signoff/oscillator_core.toml``). The lock bench at tt (``signoff sim signoff/phase_shifter.toml lock --corner tt``, extracted core) read a spacing offset of 2.243 degrees, a frequency error of 0.0035 MHz and 29.85 mW, against 2.230 degrees, 0.0040 MHz and 29.85 mW on the core without them, run the same way. In ``bash .ci/run`` on commit fa049a5 every row kept its state. The phase bench at tt read one more contiguous locked step at its edge than the run on commit be2fa85 (411 against 381 degrees), and with that step the worst rejection at tt reads 25.1 dB at 8 GHz and 36.0 dB at 16 GHz against 26.3 and 37.4, and the ripple 0.53 dB against 0.39; start-up at slow_cold read 19.7 ns against 24.8, and the other figures of the README's table moved by at most 0.4 MHz, 0.06 degree, 0.2 dB or 0.01 in the spacing sigma.

Common frequency spread
-----------------------

The three cores share one free-running frequency, and whatever moves it under mismatch moves both ends of the published range by the same fraction of the lock range. ``make spread`` (``shifter/spread.py`` through ``signoff sim ... spread --samples 4`` at tt) runs the cores free at mid-range with the kit's mismatch models and gives ``mm_ok=0`` to every device outside one block, so that only that block mismatches. Capacitors keep their nominal model in the per-block runs, because cap_cmim takes ``mm_ok`` only as a local parameter. The table gives the sigma over the same four seeds of the common frequency shift and of the mid-range spacing error, free-running.

.. list-table::
   :header-rows: 1

   * - block mismatched
     - common shift sigma (MHz)
     - spacing error sigma (deg)
   * - every block (capacitors too)
     - 5.7
     - 1.0
   * - ``lc_core`` (three cells)
     - 4.1
     - 0.9
   * - ``output_amplifier`` (three), npn nx=4
     - 8.1
     - 2.0
   * - ``output_amplifier`` (three), npn nx=2
     - 4.0
     - 0.9
   * - ``bias_mirror`` of the first cut
     - 4.5
     - 0.01
   * - ``coupling_ring``, ``injection_stage``, ``output_stage``
     - 0.02 or less
     - 0.3 or less

Four samples give each sigma to about plus or minus 40 %, so the table ranks the sources and no more. The output amplifiers led. The kit draws the area of every npn13G2 with a 10 % sigma whatever its size, and the pair's junction and diffusion capacitance reach the tank through the 0.94 pF coupling capacitor, so each npn moves its tank node by about 2 fF. Halving the pair to nx=2 halves that and costs 0.4 dB of output. In the cores the largest term is the 2 nm sigma of gate length in the 0.13 um pair, which moves each node's gate capacitance by about 0.8 fF whatever the pair's length. The first cut's bias moved every tail and both varactor biases together (a 4u/0.25u master and a resistive coarse-bank divider).

Crossed corners
---------------

The four named corners do not cover every combination that the specification's ranges allow. Slow and cold (ss, -20 C, 1.08 V, wcs passives) is the ``slow_cold`` corner itself. The other crossings are fast and hot at low supply (``x_fast_low``: ff, 85 C, 1.08 V, bcs passives and npn) and the passives against the transistors (``x_ss_bcs``: ss with bcs passives and npn, and ``x_ff_wcs``: ff with wcs passives and npn, both at 27 C and 1.2 V). Each block bench was run once at each crossing with the replica-referenced bias and the 5 um fine bank, by ``signoff sim`` on the schematic and outside CI. The scratch configuration adds the three corners to a copy of the limits file and is not committed. The same benches were run at tt from that configuration for comparison. Core amplitudes come from a scratch copy of the core bench that also measures the tank swings, which leaves the deck's figures unchanged.

.. list-table:: Bias block bench (``bias``), schematic, scratch configuration outside CI
   :header-rows: 1

   * - corner
     - ``iref_headroom_v`` (V)
     - ``vvar_v`` (V)
     - ``vbank_v`` (V)
     - settling of vvar and vbank at 30 ns (mV)
     - core tail (mA)
     - core 1 tail (mA)
     - injection tail (mA)
     - amplifier tail (mA)
   * - tt
     - 0.769
     - 0.804
     - 0.797
     - 0.07, 0.08
     - 4.29
     - 4.09 (0.952)
     - 0.210
     - 3.61
   * - ``x_fast_low``
     - 0.692
     - 0.718
     - 0.709
     - 0.01, 0.06
     - 4.40
     - 4.23 (0.962)
     - 0.214
     - 3.70
   * - ``x_ss_bcs``
     - 0.728
     - 0.896
     - 0.889
     - 0.02, 0.05
     - 4.07
     - 3.89 (0.957)
     - 0.199
     - 3.42
   * - ``x_ff_wcs``
     - 0.808
     - 0.712
     - 0.706
     - 0.04, 0.08
     - 4.54
     - 4.30 (0.948)
     - 0.222
     - 3.82

The core bench was run first with the coarse tune that a part at the crossing would carry from its named corner, fast_hot's 0.4392 V at ``x_fast_low`` and tt's 0.4204 V at the other two. The value that centres the fine range on 8 GHz again was interpolated from that run and a second one, and a third run confirmed it (``centre_offset_mhz`` within 0.15 MHz).

.. list-table:: Core block bench (``core``), schematic, scratch configuration outside CI
   :header-rows: 1

   * - corner
     - vcoarse (V)
     - free-running frequency at vphase 0.10, 0.40, 0.70 and 1.00 V (GHz)
     - reach below and above 8 GHz (MHz)
     - fine and coarse varactor stress (V)
     - amplitude per side, core 1 (V)
   * - tt
     - 0.4204 (trim table)
     - 7.968, 7.997, 8.028, 8.030
     - 31.8, 29.6
     - 0.89, 0.57
     - 0.246
   * - ``x_fast_low``
     - 0.4392 (fast_hot)
     - 8.038, 8.065, 8.096, 8.097
     - none, the range starts 38 MHz above 8 GHz
     - 0.79, 0.45
     - 0.232
   * - ``x_fast_low``
     - 0.4232 (centred)
     - 7.971, 7.997, 8.028, 8.029
     - 29.0, 29.2
     - 0.79, 0.46
     - 0.231
   * - ``x_ss_bcs``
     - 0.4204 (tt)
     - 7.922, 7.943, 7.980, 7.981
     - none, the range ends 19 MHz below 8 GHz
     - 0.93, 0.61
     - 0.179
   * - ``x_ss_bcs``
     - 0.4297 (centred)
     - 7.970, 7.991, 8.029, 8.030
     - 30.2, 29.9
     - 0.93, 0.60
     - 0.179
   * - ``x_ff_wcs``
     - 0.4204 (tt)
     - 7.919, 7.953, 7.980, 7.982
     - none, the range ends 18 MHz below 8 GHz
     - 0.84, 0.59
     - 0.303
   * - ``x_ff_wcs``
     - 0.4342 (centred)
     - 7.968, 8.002, 8.030, 8.032
     - 32.1, 31.8
     - 0.84, 0.58
     - 0.304

Amplitudes are read at the end of the stepped run (44 to 48 ns, vphase 1.00 V), where the cores have settled. Cores 2 and 3 swing 6 % more than core 1 at tt and 9 % more at ``x_ss_bcs``. The temperature drift at mid-range is -0.9 MHz/K at tt and ``x_ss_bcs`` and -1.4 MHz/K at the other two crossings.

.. list-table:: Output path block bench (``output_path``), schematic, scratch configuration outside CI
   :header-rows: 1

   * - corner
     - 24 GHz power (dBm)
     - 8 and 16 GHz rejection, core 3 off by 3 degrees (dB)
     - drive at the core bench's swing: swing per side (V), power (dBm), rejection (dB)
   * - tt
     - -14.2
     - 25.3, 31.6
     - 0.26, -14.2, 25.3 and 31.8
   * - ``x_fast_low``
     - -15.3
     - 25.8, 31.6
     - 0.245, -15.3, 25.8 and 32.2
   * - ``x_ss_bcs``
     - -14.2
     - 26.5, 31.2
     - 0.195, -15.0, 26.2 and 33.2
   * - ``x_ff_wcs``
     - -14.8
     - 23.7, 31.6
     - 0.32, -15.4, 23.2 and 29.9

The bench drives the amplifiers with 0.27 V per side. The last column repeats it with ``swing`` set to the settled swing of cores 2 and 3 in the core bench at that corner, measured at tt and ``x_ss_bcs`` and scaled from core 1 at the other two.

.. list-table:: Injection block bench (``injection``), schematic, scratch configuration outside CI
   :header-rows: 1

   * - corner
     - injection current per node (uA)
     - ``s11_db``
   * - tt
     - 92.6
     - -29.8
   * - ``x_fast_low``
     - 90.6 (-2 % against tt)
     - -29.6
   * - ``x_ss_bcs``
     - 84.6 (-9 %)
     - -21.8
   * - ``x_ff_wcs``
     - 102.6 (+11 %)
     - -23.4

All four blocks work at the three crossings, and all figures meet their rows. The iref pin keeps 0.69 V of headroom or more (at least 0.25 V), the varactors see at most 0.93 V (at most 1.32 V), the output path gives -15.4 dBm or more (at least -20 dBm) and 23.2 dB of rejection or more (at least 20 dB), and both varactor biases settle within 0.1 mV by 30 ns. The whole-circuit benches (lock, phase, startup) were not run at the crossings.

With the replica-referenced biases a crossing moves the free-running frequency by 49 to 68 MHz from its named corner's coarse tune, against 0.35 to 0.55 GHz with the first cut's bias. That still leaves 8 GHz outside the whole fine range at each crossing, against a lock range of about 22 MHz. The coarse tune is therefore a trim for each part rather than for each corner, and that case is listed in ``signoff/pending``. The values that centre the crossings (0.423 to 0.434 V) lie within the span of the named corners' values (0.417 to 0.439 V), and once centred the fine range reaches 29 to 32 MHz either side of 8 GHz, as at tt.

``x_fast_low`` has the supply and temperature of ``slow_hot``, so ``vcoarse_trim`` in ``build/trim.spice`` returns slow_hot's 0.4318 V there without an error. A run at that crossing must pass ``vcoarse``, as above.

The core amplitude is lowest at ``x_ss_bcs``, 0.18 V per side against 0.25 V at tt. Scratch runs of the core with vphase held at 0.40 V, at 27 C and 1.2 V with one corner changed at a time, place most of it on the kit's resistor corner. Core 1 swings 0.197 V with bcs resistors alone, 0.226 V with ss MOS alone, and 0.246 to 0.247 V with bcs capacitors or npn alone, as at tt. With the cores 120 degrees apart, the two ring resistors on each tank node (``rsil``, about 120 ohm each) load it like one resistor of about 120 ohm to AC ground, against 754 ohm for the winding loss, so the ring is the largest tank load. At bcs ``rsil`` falls by 14 % and ``rppd`` by 10 %. Re-centring vcoarse and vphase for the shifted varactor biases did not recover the swing. The output path still gives -15.0 dBm and 26.2 dB of 8 GHz rejection at that swing.

The bench's ``reach_low_mhz`` and ``reach_high_mhz`` should not be read as the fine curve's shape, because they are taken against ``freq_mid_ghz``, which is read at 20 to 24 ns while the cores are still settling. With vphase held at 0.40 V (a scratch copy of the deck) the frequency falls by 20 MHz at tt and 27 MHz at ``x_fast_low`` between the 20 ns and the 44 ns window, while the core tail gate rises by 5 and 8 mV. ``reach_high_mhz`` therefore reads 6 to 18 MHz at the centred crossings, while the stepped points rise by 29 to 39 MHz from 0.40 to 1.00 V. The 0.10 V point, read at 26 to 30 ns, is still 6 to 9 MHz high from the same settling, so ``centre_offset_mhz`` reads 3 to 4 MHz high and each centring value is about 1 mV low.

Crossings with the tripled injection
   The crossings were run again once the injection was tripled, the fine bank widened to 10.5 um and the fixed capacitor cut, with the trim table searched for those changes (scratch configuration as above, outside CI, extracted core, the other blocks on the schematic). The core bench took the coarse tune of the named corner, fast_hot's 0.5688 V at ``x_fast_low`` and tt's 0.5467 V at the other two, and was not re-centred.

   .. list-table::
      :header-rows: 1

      * - crossing
        - injection per node (uA), ``s11_db``
        - ``XMtailfeed`` margin (mV), loop margins (deg)
        - iref headroom (V), vvar and vbank settling at 30 ns (mV)
        - output path: dBm, 8 and 16 GHz rejection (dB), pair vce (V)
        - core: ``centre_offset_mhz``, ``fine_reach_mhz``, fine stress (V)
      * - ``x_fast_low``
        - 274.0, -26.0
        - 37 (-0.1 before the wider feed cascode), 73.7 and 75.8
        - 0.69, 0.38 and 0.18
        - -10.3, 38.2, 59.3, 0.39
        - +3.7, 117.4, 0.78
      * - ``x_ss_bcs``
        - 260.1, -20.8
        - 77, 65.1 and 59.5
        - 0.73, 0.35 and 0.17
        - -9.5, 38.6, 63.9, 0.43
        - +8.2, 115.7, 0.93
      * - ``x_ff_wcs``
        - 310.9, -22.3
        - 59, 66.4 and 57.8
        - 0.81, 0.07 and 0.01
        - -9.3, 38.7, 45.6, 0.46
        - -48.7, 119.2, 0.82

   The tail feed ``XMtailfeed`` sat 0.1 mV below saturation at ``x_fast_low`` with the 80 um feed cascode. The cascode was widened to 160 um, which leaves 37 mV there and 46 to 87 mV at the four corners (``bias_loops``). The 1 ns ramp row misses at the crossings as at every corner, for the reason given in ``signoff/pending``. Every other block figure meets its row. At ``x_ff_wcs`` the named corner's coarse tune leaves the centre of the fine range 48.7 MHz below 8 GHz, so the -130 degree end would lie about 100 MHz below the free-running frequency, past a lock range of about 75 MHz. The coarse tune stays a trim for each part. The whole-circuit benches were not run at the crossings.

Adler model
-----------

The model (``shifter/model.py``) holds one phase equation for each core in the frame of the reference: the core's own detuning, the pull of its two ring neighbours through the sine of their phase difference plus 180 degrees, and for core 1 the pull of the injected current. The ``model`` bench (``shifter/parameters.py``) takes every parameter from block simulations at its own corner and then runs the whole circuit at mid-range and at both published ends. The notes below record where a first choice of parameter failed.

Free-running frequency still moving 3 ns after a control step
   The first free-running curve stepped ``vphase`` through nine levels with 3 ns of settling and 4 ns of window. The frequency in the second half of a window differed from the first half by up to 0.45 MHz (3.4 MHz after the jump from 1.00 to 0.10 V), because a ``vphase`` step pulls the varactor bias lines through the varactor capacitance and their follower loops settle in about 10 ns. At the published ends 0.45 MHz is some 4 degrees of output. The curve now settles 12 ns after each step, and the halves agree within 0.06 MHz at the three published points (model bench at tt).

A single core cannot be locked on its own
   A core alone with its tank, its loads and two ring resistors across it as the 120 degree mode's load, free-running at the trim table's ``vcoarse``, ran at 8.71 GHz at tt against 8.00 GHz in the ring, because the schematic ``lc_core`` has none of the drawn core's wiring. That is past any single-core lock range, so the injection strength cannot be read from its locked phase. The block bench instead drives the injection stage from the -5 dBm source with its core 1 drains held at ``vdd`` through 100 pH, takes the injected current per node and its phase against ``ref_in`` (97.7 uA and 168.4 degrees at tt), takes the tank's effective capacitance per node from an ``.ac`` run of ``tank_inductor`` (half the slope of its susceptance less its susceptance over omega, 392 fF at 8 GHz), and forms the single-core half range I / (2 C A).

Core 1 swings 6 % less free-running
   Free-running, core 1 swings 0.251 V per side against 0.266 V for the other two, because its tail line is set for the in-phase part of the injected current that lifts it when locked. The model refers the injection to core 1's locked swing, taken as the mean of the other two, which is what its own tail line is set to give (``spacing_offset`` row). With the free-running swing the lock range would read 6 % high.

The ring resistors overstate the ring's stiffness 2.4 times
   With the coupling taken as 1 / (2 R C) from the ring's 125.8 ohm and the tank's 392 fF (1.61 GHz) the model agreed with the transistors within 4.3 degrees of output phase, but its spacing error at the published ends was -1.04 and -1.38 degrees against -3.41 and -3.67, and its 8 GHz rejection 49.1 and 46.7 dB against 40.5 and 38.9 dB (model bench at tt). Scratch lock runs had already shown the ring carry twice the spacing error of the hand formula for a common detuning (0.15 degree per MHz against 0.071, note on the spacing error sigma under Open misses), and in the spread table 5.7 MHz of common spread came with 1.0 degree of free-running spacing sigma, where the hand formula gives about 0.25 degree for per-core offsets of that size. A 1 fF probe on each node of core 2 in the free-running drawn core lowers the common frequency by a third of core 2's own shift and turns the two spacings beside core 2 by 2 delta / (3 K), which reads K / 2 pi = 0.67 GHz at tt. The cause is not isolated. The amplitude of a core follows the in-phase part of its ring currents, and its frequency follows its amplitude through the varactors and the pair's capacitance, which the phase equations do not hold. With the measured coupling the spacing errors at the ends read -2.75 and -3.08 degrees and the 8 GHz rejection 40.8 and 39.8 dB, within 0.7 degree and 1 dB of the transistors. The model takes the measured coupling.

Model phase moves 4 % less than the transistors' between the ends
   With the measured coupling the output phase agrees within 1.7 degrees at mid-range and 7.7 degrees at the upper end (model bench at tt), inside the specification's 10 degrees but with little to spare. The model's phase moves less than the transistors' towards both ends, as a lock range about 4 % too large or a fine reach about 2 % too small would. The reference's load on the tank while it drives the injection pair is not modelled. Nor is the drain swing: with core 1's drains driven at 0.266 V per side in the phase of lock at mid-range, in place of held at ``vdd``, the injected current reads 104.1 uA against 97.6 uA (scratch copy of the injection half of the single-core deck at tt, the current taken as the difference of runs with and without the tone). That would make the lock range 6.6 % larger and move the model's ends further from the transistors', so some of today's agreement comes from errors that cancel. The model keeps the held drains, the bench as it stands. This stays open.

Noise factor of 25 against the inductor's loss
   ``benches/core_noise_tb.sp`` shorts each core's tank at AC and reads core 1's short-circuit noise current at 8 GHz at the operating point. Against the tank inductor's own loss the noise factor is 24.7 at tt and 17.0 at slow_hot. Half of it is the four ring resistors on core 1's nodes and most of the rest the cross-coupled pair, whose gm at the balanced point is 15.7 mS per side. Taken against every resistive loss (inductor, ring and feeds) the factor would be about 1.8. Leeson's formula is evaluated with the inductor's Q and loss, so that the three stay consistent. The figure is an estimate: the pair switches over the cycle, the tail's noise is common mode under the short and is left out, and ngspice has no periodic noise analysis.

Open misses
-----------

Rejection and span at the published ends under mismatch
   Attempt 1 (first cut, 0.5 mA injection) and attempt 2 (0.25 mA, plus and minus 120 degree points) are above in this file: 3 of 10 samples at tt did not lock at a control point. Attempt 3 is the second stage: the biases without a supply path and with 0.7 to 0.8 mV sigma, npn pairs at nx=2, core 1's own tail line, ends at plus and minus 130 degrees, and every corner sampled. In the final run 3 of 10 samples at tt, slow_hot and fast_hot and 2 of 10 at slow_cold did not lock at one published end (usually the upper one), so both rejection rows and the span row read 0 there. The locked samples spanned 251 to 290 degrees and gave at least 16.3 dB of 8 GHz and 18.2 dB of 16 GHz rejection (slow_cold and slow_hot). The common frequency spread that remains (cores and amplifiers, about 4 MHz sigma each in the spread table) is a third of the lock range of about 22 MHz, so a sample's end lands near the lock edge in roughly one case in five. More lock range would hold those samples but raises the spacing error at the outermost locked points of the phase sweep, where 8 GHz rejection on nominal devices is already 20.3 dB at slow_hot. On the extracted core (first run on it) 5 of 10 samples at tt, slow_hot and fast_hot and 3 of 10 at slow_cold did not lock at a published end, and the locked samples gave at least 15.6 dB of 8 GHz and 19.1 dB of 16 GHz rejection, with the systematic spacing error of the note on unequal ring-link coupling added.

   Attempt 4 is the extracted core with the ring links drawn equal, the supply-rejecting bias block and its trim table (``bash .ci/run`` on commit 9e9aca5). 18 of 40 samples still did not lock at a published end (5 of 10 at tt and fast_hot, 7 at slow_hot, 1 at slow_cold), the locked ones spanned 255 to 285 degrees and gave at least 17.4 dB of 8 GHz and 18.7 dB of 16 GHz rejection (slow_cold). The spacing sigma fell to 1.61 degrees at tt, within its row. A scratch run of the same core with the first bias block had 4 of 10 unlocked at tt, and the new block's common tail sigma is 1.13 % against 0.75 %, so the block may have added to the spread. What limits the ends is the ratio of the common spread to the lock range. Both scale alike with the tank: the lock range is the injected current over the tank current, times the tank bandwidth, and a capacitance step moves the frequency by its share of the tank capacitance, so their ratio is the capacitance step times the swing times the angular frequency over the injected current, whatever the inductance. Only more injection or less device spread helps. More injection widens the sweep past the published ends, where the nominal 8 GHz rejection at slow_cold is already 19.7 dB, so it needs stronger ring coupling at the same time.

   With the tuned output (run on commit 1c1d5c1) 11 of 40 samples do not lock at a published end (samples 1, 8 and 10 at tt, slow_hot and fast_hot, 1 and 10 at slow_cold), against 18 before, and the locked samples span 253 to 273 degrees and give at least 32.3 dB of 8 GHz and 35.8 dB of 16 GHz rejection, so only the lock range stands between these rows and the specification. The 40 samples are 10 draws, each at the four corners, because sample k is seeded with k at every corner.

   Attempt 5 keeps each transistor of the extracted core as four groups of fingers (note under Drawn core) with the trim searched again (``bash .ci/run`` on commit 0a215e8). Only sample 8 does not lock, at the lower published end at all four corners (4 of 40). The locked samples span 252 to 270 degrees and give at least 33.0 dB of 8 GHz and 33.8 dB of 16 GHz rejection (slow_cold and slow_hot). Sample 8 locks at mid-range and at the upper end (124 degrees from mid-range at tt, against 130 on nominal devices) but not at the lower end, so its cores run together off 8 GHz by a good part of the lock range, which only a wider lock range holds.

Spacing error sigma at mid-range
   Attempts 1 and 2 gave a systematic -4.6 and -3.0 degrees and a sigma of 2.34 degrees. With core 1's own tail line the systematic error is 0.42 to 0.56 degree at the four corners (lock bench), but the sigma over 10 samples at tt is 2.37 degrees (final run): a sample whose cores run together some MHz off 8 GHz sits off the middle of the lock range at mid-range control, and the ring then carries that detuning to cores 2 and 3 with the same spacing error as at the ends (about 4 degrees for 13 MHz). On the extracted core the sigma was 2.56 degrees (first run on it), and 1.61 degrees with the ring links drawn equal (run on commit 9e9aca5), which meets the row. With the tuned output (run on commit 1c1d5c1) it read 2.0017 degrees, a regression on a row that the previous landing met. The new devices of the output path and of ``bias_mirror`` change the order of the kit's mismatch draws, so those 10 samples were new draws rather than the old ones moved. Two scratch runs were tried and not taken in: the bias block's devices given ``mm_ok=0`` (1.76 degrees, on draws that the filter itself reshuffles), and twice the width in the ``vbank`` replica diodes and in ``Mrefdiode`` (1.62 degrees, but ``vbank`` moved by 2 mV and ``vvar`` was 3.2 mV from its final value 30 ns after the ramp at slow_cold).

   The common spread turned out not to be the main cause. Scratch copies of the lock bench at tt with ``vcoarse`` 2 mV either side of the trim (about 6 MHz of common detuning at 3.2 GHz/V) read -1.29 and -0.98 degrees against -0.17, about 0.15 degree per MHz, so a common spread of 4.9 MHz accounts for some 0.7 degree. Scratch copies of the lock bench with 10 samples at tt, with ``mm_ok=0`` on every device outside one block or one class of core device (the filter of ``make spread``), gave the sigma of the mid-range spacing error below. The samples differ between lines, so each figure is good to about 25 %.

   .. list-table::
      :header-rows: 1

      * - mismatched
        - spacing error sigma (deg)
      * - every block
        - 2.00
      * - cores and ring
        - 1.97
      * - cross-coupled pairs
        - 1.70
      * - coarse varactors
        - 1.14
      * - core tails
        - 0.61
      * - ``bias_mirror``
        - 0.69
      * - ``output_amplifier``
        - 0.66

   In the bias block the reference diode ``Mpin`` sets most of the ``vbank`` spread (0.62 of 0.67 mV sigma in a DC scratch deck, 16 samples at tt), because every copy follows its threshold, but a 48u/4u diode in place of 24u/2u left the 2 um copies 13 % short of current and ``vbank`` 13 mV low at tt. With those copies lengthened as well the tails came back within 2 %, but ``vbank`` stayed 10 to 16 mV low over the corners and the pin would carry about 5 pF more (by hand), so neither was kept. The pairs and the coarse varactors lead, through the kit's single length draw on each merged transistor (note under Drawn core). With the core's transistors kept as four groups of fingers and the trim searched again, the mismatch bench at tt (``signoff sim signoff/phase_shifter.toml mismatch --corner tt --samples 10``) read 1.35 degrees, and 1 of the 10 samples did not lock at a published end, against 3. The sign-off run on commit 0a215e8 reads the same 1.35 degrees, and the row is met again.

8 GHz rejection at the lock edge, slow_cold
   The first cut met the nominal rejection row at every corner (23.5 dB at slow_cold). In the final run the phase sweep at slow_cold stayed locked out to -210 and +201 degrees from mid-range, and those two outermost points, near the lock edge, read 19.6 and 19.8 dB, while every point within the published range read 23 dB or more. Core 1's tail line is set to match the swings at mid-range, where the injection adds the most in-phase current, so towards the lock edge core 1 swings below the others and adds to the spacing error that the detuning causes. A ratio nearer 0.97 would trade mid-range offset for edge rejection. The row is a regression and is listed with its figure. On the extracted core the row misses at tt (19.6 dB), slow_cold (17.7 dB) and slow_hot (15.7 dB), at the outermost points of sweeps that stay locked out to +270 degrees, and 16 GHz rejection misses at slow_hot (19.3 dB), because the unequal ring-link coupling adds its own spacing error. With the links drawn equal (run on commit 9e9aca5) the row reads 23.7, 19.7, 20.7 and 24.0 dB at tt, slow_cold, slow_hot and fast_hot and 16 GHz rejection 22.7 dB at worst, so 8 GHz misses at slow_cold alone, again at the outermost locked point of a sweep that stays locked out past 200 degrees from mid-range. Two attempts are recorded. The tuned sum load and trap (section Tuned output) mend it: the row reads 36.2, 33.2, 34.8 and 37.7 dB at tt, slow_cold, slow_hot and fast_hot and 16 GHz rejection 39.3 dB at worst (run on commit 1c1d5c1), and it has left the pending list.

Supply pushing
   The ``pushing`` bench steps vdd by 10 mV once the output has locked at mid-range. With the committed bias block every output follows the supply, because the bank pull-up is a plain PMOS current source and the tail feed and the PMOS copy of the master sit at drains that follow vdd.

   Attempt 2 gave each varactor bias a follower that drains into a degenerated NMOS sink set from the iref pin, with an NMOS shunt that takes the rest of the pull-up current, took the replica current from ``vbank`` through a 121.5u/1u copy of the bank follower, and cascoded the pull-up line's feed from ``bias``. It cut the step of ``vbank`` and ``vvar`` sevenfold. Runs of the pushing bench with block outputs replaced by ideal sources at their levels split what was left at tt into 5.1 degrees from the tail lines, 1.6 from ``vbank`` and ``vvar`` and none from ``vinj``, and 3.05 degrees reach the output with every output held (0.25 degree on the schematic core with the earlier bench settings). Its ``vvar`` was still 0.43 mV from its final value 30 ns after the ramp at slow_cold (bias block bench).

   Attempt 3 keeps attempt 2's varactor biases and cascodes the tail chain. The feed is cascoded from ``bias``, and a small device gated from the pin keeps the feed conducting while ``bias`` is low, so that the loop has no zero-current state. The PMOS mirror (29.1u and 288u, both 0.5 um long) is cascoded on both sides. The cascode gate sits one Vsg and the drop of 100 uA in 7 um of rppd below vdd, and a 30 by 30 um MIM capacitor holds it low at the ramp. The tail diode's own capacitor was cut to 20 by 20 um, because at 30 by 30 um the tails overshot at the ramp and ``vvar`` was still 0.66 mV off 30 ns after it at slow_cold. The tail step falls fourfold at tt and twofold at slow_hot. Of the 0.090 mV left at tt, 0.057 mV comes from the testbench's PMOS reference mirror, which raises iref by about 0.1 % for 10 mV, and that mirror also gives most of what is left on ``vbank`` and ``vvar``. The pushing bench now reads 5.8 to 14.2 degrees with lock kept at every corner (table). At tt that is the 3.05 degrees with every output held, 1.6 from ``vbank`` and ``vvar`` and, by difference, 1.2 from the tail lines. At slow_hot the 14.2 degrees split into 5.35 with every output held, 3.6 from ``vbank`` and ``vvar`` and 5.3 from the tail lines and ``vinj`` (scratch runs with held outputs, extracted core). The row therefore cannot be met by the bias block alone, because 3.05 to 5.35 degrees reach the output with every output held and the testbench's reference mirror, which stays as it is, gives most of what is left on the bias lines.

   .. list-table:: Step of each output for 10 mV of supply at tt, slow_cold, slow_hot and fast_hot, mV (DC runs of the block with the bias bench's tail copies and reference mirror, schematic)
      :header-rows: 1

      * - output
        - committed block
        - attempt 2
        - attempt 3
      * - tail lines (within 0.006 mV of each other)
        - 0.37, 0.49, 0.54, 0.30
        - 0.37, 0.49, 0.54, 0.30
        - 0.090, 0.143, 0.234, 0.074
      * - tail lines, ideal reference
        - 0.32, 0.42, 0.42, 0.26
        - 0.32, 0.42, 0.42, 0.26
        - 0.033, 0.058, 0.110, 0.032
      * - ``vbank``
        - 0.50, 0.80, 1.27, 0.45
        - 0.070, 0.110, 0.189, 0.067
        - 0.070, 0.109, 0.187, 0.065
      * - ``vvar``
        - 0.51, 0.85, 1.37, 0.46
        - 0.068, 0.106, 0.188, 0.074
        - 0.067, 0.106, 0.186, 0.072
      * - ``vinj``
        - 1.28, 2.15, 1.92, 0.86
        - 1.28, 2.15, 1.92, 0.86
        - 1.28, 2.15, 1.92, 0.86

   .. list-table:: Magnitude of the output phase change of the ``pushing`` bench for +10 mV, degrees, lock kept in every run (every run of attempts 2 and 3 and every held run turned the output the same way)
      :header-rows: 1

      * - block and run
        - tt
        - slow_cold
        - slow_hot
        - fast_hot
      * - committed, schematic core (committed benches)
        - 17.8
        - 24.0
        - 36.4
        - 21.9
      * - committed, extracted core (first run on it)
        - 18.4
        - 22.4
        - 35.3
        - 21.7
      * - attempt 2, schematic core, gear at 1 ps and power-up from a ramp
        - 5.5
        - not run
        - 8.4 (scratch trim table)
        - not run
      * - attempt 2, extracted core (scratch run)
        - 9.7
        - not run
        - not run
        - not run
      * - attempt 3, extracted core, trim table moved by the level shift
        - 5.8
        - 6.1
        - 14.2
        - 7.7
      * - attempt 3 with core 1 at 0.955, shielded channel, trim table searched again (committed)
        - 6.3
        - 6.0
        - 12.5
        - 7.8
      * - every output held ideal, extracted core (scratch runs)
        - 3.05
        - not run
        - 5.35
        - not run

   The bias block bench prints the same steps 24 ns after the step. Its tail figures carry up to 0.4 mV of drift that is still settling at 50 ns, and ``vinj`` has not settled by then in any of the three blocks (its bench figure is 4 to 24 mV, against 0.9 to 2.1 mV in DC), which did not matter to the output because holding ``vinj`` ideal changed nothing. In the bias block bench attempt 3 holds the tails at tt within 0.1 % and core 1's ratio at 0.9525, settles ``vbank`` and ``vvar`` within 0.17 mV at 30 ns at every corner and leaves the pin 0.60 V or more below vdd. The block takes 2.11 mA at tt, against 1.79 mA committed and 2.02 mA in attempt 2. Over 10 samples at tt ``vvar`` spreads 0.94 mV and ``vbank`` 0.85 mV sigma, against 0.83 and 0.92 mV in attempt 2 (same seeds), but the core tail spreads 1.13 % against 0.75 %, because the mirror's diode has 14.6 um2 of gate against 32. A mirror of twice the width, or a 200 uA feed into a diode of twice the width, restores that area, but in five runs at slow_cold these left ``vvar`` 0.49 to 9.6 mV off 30 ns after the ramp. The start of the cores falls near 30 ns there, and attempt 2's ``vvar`` output rings for about 10 ns after a disturbance (scratch runs with a current step into the output). The supply no longer sets the tail currents between corners, so they move by +4.8 % at slow_cold, +5.6 % at slow_hot and -3.3 % at fast_hot against the committed block. Attempts 2 and 3 put ``vbank`` and ``vvar`` 12 to 13 mV higher at the 1.08 V corners and 15 to 17 mV lower at fast_hot. About half of that is the committed block's own supply dependence (in DC runs its ``vbank`` falls 7.1 mV from 1.2 to 1.08 V at tt, against 1.0 mV in attempt 2) and the rest is the sinks' process dependence (+6, +3 and -10 mV at 1.2 V for slow cold, slow hot and fast hot).

   Attempt 3 is taken into the committed block. The trim table was searched again for its levels on the shielded core (note under Drawn core), and the pushing bench at each corner then gave the committed row of the table (``signoff sim ... pushing`` at each corner). Not run: the pushing bench at slow_cold and fast_hot with attempt 2, and the held-output runs at slow_cold and fast_hot. The 3.05 to 5.35 degrees that reach the output with every bias held can only come in through the supply itself, at the inductor centre taps that set the tank nodes' DC level and at the amplifiers and output stage. The junction capacitance of the core's own drains is not that path: a scratch copy of the tank capacitance deck (``benches/oscillator_core_caps.sp``) with every supply-level node 10 mV higher read +0.008 fF per tank node on the extracted core and -0.022 fF on the schematic core at tt (391.1 and 267.6 fF), worth about 0.6 degree at the output at most. Two scratch copies of the whole circuit at tt, each with one group of supply pins held at 1.2 V by an ideal source while the rest took the step, separate the paths. With the three inductor centre taps held the pushing bench read 3.6 degrees, and with the three amplifiers and the output stage held 5.1 degrees, against 6.3 with nothing held. The tank's DC level therefore carries about 2.7 degrees and the amplifiers about 1.2. As the node capacitance hardly moves with that level, the likely mechanism is the core tail's drain, which follows the tank level through the pair, so that the tail current and with it the swing and the varactors' mean capacitance follow the supply. A cascoded or longer core tail is the next step, and it was not tried. The 0.25 degree on the schematic core was read with the earlier bench settings, so it does not show that the drawn core is the cause. No bias block can remove it, and the row is listed with the committed figures after three attempts.

Spacing offset at mid-range
   Core 1's tail line was set at tt (0.95 of the others), which left 0.47 degree of spacing error at tt and 0.42 at slow_hot, but 0.52 at slow_cold and 0.56 at fast_hot against the 0.5 degree row. With the present benches the schematic reads 0.39, 0.41, 0.40 and 0.74 degree (lock bench at each corner). At fast_hot the swings of cores 2 and 3 differ by 1.2 % while core 1 sits between them, so a ratio tuned per corner would not remove it. On the extracted core the row read 1.82, 1.96, 1.54 and 1.40 degrees, mostly from the unequal ring-link coupling of the drawn routing (note under Drawn core).

   Attempt 2 made the three links equal in the layout and set core 1's tail on the extracted core with the third pushing attempt's bias block. Lock bench runs at the four corners (tt, slow_cold, slow_hot, fast_hot, ``signoff sim ... lock``, trim table searched for that block) gave, for three lengths of ``Rtrim``:

   .. list-table:: Spacing error at mid-range, degrees, extracted core
      :header-rows: 1

      * - ``Rtrim`` length (core 1 ratio at tt)
        - tt
        - slow_cold
        - slow_hot
        - fast_hot
      * - 3.2 um (0.9523), first bias block with its own trim table
        - +0.37
        - +0.45
        - +0.51
        - -0.28
      * - 3.0 um (0.9552), committed
        - +0.19
        - +0.30
        - +0.55
        - +0.32
      * - 2.93 um
        - +0.13
        - +0.22
        - +0.59
        - +0.35
      * - 2.85 um (0.9573)
        - -0.07
        - +0.13
        - -0.63
        - +0.38

   tt and slow_cold move smoothly with the ratio, about -0.5 degree for +0.2 %, but slow_hot jumps between about +0.57 and -0.63 degree, and no length in between was found that lands there inside the row. In every run at slow_hot core 2 swung 1.0 to 1.2 % below cores 1 and 3, which the other corners do not show, so the ratio of core 1 cannot remove it. The row stays listed with 0.55 degree at slow_hot after two attempts.

CPU rate and run times
----------------------

The run of ``bash .ci/run`` on commit 1c1d5c1 (tuned output, compensated bias block, fresh clone, empty HOME, a copy of the shared folder beside it, machine otherwise idle) took 68.0 minutes of wall time and 474.8 CPU minutes on 8 cores (``time``: 472.0 user and 2.8 system). It ended SIGNOFF PASS for ``oscillator_core`` and SIGNOFF FAIL for ``phase_shifter`` on ``spacing_sigma`` alone (note under Open misses), with the ring fault caught; every other failing row was listed. The spec check took 60.6 minutes. Its benches' wall time, from the run folders' file times: ``mismatch`` 40 runs of 409 s on average (273 minutes in all), ``phase`` 4 runs of 1,160 s, ``core`` 379 s, ``pushing`` 292 s, ``lock`` 279 s, ``startup`` 267 s, ``output_path`` 184 s, ``centre`` 161 s and ``bias_loops`` 12 s a run. The CPU is 2.4 times the 200 CPU minutes that a 2-core machine allows within CI's 120 minutes.

The run of ``bash .ci/run`` on commit 0a215e8 (the extracted core kept as four finger groups a transistor, trim searched again, fresh clone, empty HOME, a copy of the shared folder beside it, machine otherwise idle) took 95.5 minutes of wall time and 691.8 CPU minutes on 8 cores (``time``: 688.8 user and 3.0 system). It ended SIGNOFF PASS for ``oscillator_core`` and SIGNOFF OPEN for ``phase_shifter``, every failing row listed, with the ring fault caught. The spec check took 87.1 minutes. The core's 84 transistor instances in place of 21 cost the runs of the whole circuit about half as much again: from the run folders' file times, ``mismatch`` took 40 runs of 628 s on average (419 minutes in all), ``phase`` 4 runs of 1,784 s, ``core`` 454 s, ``lock`` 444 s, ``startup`` 379 s, ``pushing`` 353 s, ``centre`` 199 s, ``output_path`` 148 s and ``bias_loops`` 10 s a run. The CPU is 3.5 times the 200 CPU minutes that a 2-core machine allows within CI's 120 minutes, and the wall time leaves 25 minutes of CI's 120 on this machine.

The run of ``bash .ci/run`` on commit a8b9cd4 (the Adler model with its bench at tt and the single-core bench at the four corners, fresh clone, empty HOME, a copy of the shared folder beside it, and on the machine only single-process model runs of a few seconds besides) took 67.2 minutes of wall time and 484.7 CPU minutes on 8 cores (``time``: 482.9 user and 1.9 system). It ended SIGNOFF PASS for ``oscillator_core`` and SIGNOFF OPEN for ``phase_shifter``, every failing row listed, with both circuit faults caught (``faults`` 4.8 minutes) and LVS catching the layout fault. The spec check took 61.8 minutes. From the run folders' file times, ``mismatch`` took 40 runs of 415 s on average, ``phase`` 4 runs of 1,160 s, ``core`` 367 s, ``startup`` 311 s, ``pushing`` 268 s, ``lock`` 266 s, ``centre`` 202 s, ``output_path`` 109 s, ``lockrange`` 45 s and ``bias_loops`` 8 s a run, and ``model`` 445 s at tt. Every figure that the run on 0a215e8 also printed came out the same, on the same netlists, yet its whole-circuit runs took about two thirds of the time (628 s a mismatch run there), so that run's 95.5 minutes and 691.8 CPU minutes were probably inflated by a load that was not seen. The CPU is 2.4 times the 200 CPU minutes that a 2-core machine allows within CI's 120 minutes.

The run of ``bash .ci/run`` on commit b7f7887 (the documents and the plot script of the figures above, the same circuit and benches, fresh clone, empty HOME, a copy of the shared folder beside it, machine otherwise idle) took 64.3 minutes of wall time and 467.3 CPU minutes (``time``: 465.4 user and 1.9 system), with the spec check 59.1 minutes and the faults 4.6 minutes. It ended as the run on a8b9cd4 did, with the same figures, SIGNOFF PASS for ``oscillator_core``, SIGNOFF OPEN for ``phase_shifter`` and every fault caught.

The run of ``bash .ci/run`` on commit 35753eb (the stiffness probe run through the free-running curve's code, the same simulations, fresh clone, empty HOME, a copy of the shared folder beside it, machine otherwise idle) took 62.4 minutes of wall time and 455.3 CPU minutes (``time``: 453.4 user and 1.9 system), with the spec check 56.7 minutes and the faults 5.0 minutes. Its figures are those of the two runs before it, ``agreement_deg`` 7.69 degrees included, with the same verdicts and every fault caught.

Design runs outside CI for the model, timed with ``time`` on an otherwise idle machine: the ``model`` bench at tt took 6.1 minutes of wall time and 12.2 CPU minutes (the whole circuit's 150 ns from one power-up beside the block simulations), the ``lockrange`` bench 36 s a corner, ``make demo`` 2.7 minutes and 13.6 CPU minutes (ten runs side by side), and ``make model-parameters`` 6.4 minutes and 41.7 CPU minutes for the four corners side by side. On the model, a dense sweep of 901 points takes about 1 s and a population of 10,000 samples about 25 CPU seconds.

Design runs outside CI for the finger groups, wall time from the run folders (CPU was not timed separately): the trim search took 44 to 55 minutes a corner with the four corners side by side, the mismatch bench with 10 samples at tt 23 minutes with four lock runs beside it, and each set of 10 lock runs of the block-by-block spacing table 14 to 17 minutes with a second set beside it.

Design runs outside CI for the tuned output, wall time from the run folders (CPU was not timed separately): the trim search took 25 to 35 minutes a corner with the four corners side by side and up to four more ngspice runs beside them, the lock, pushing, start-up, centre, core and phase benches at the four corners took 35 minutes together with about 24 runs sharing the 8 cores, an output path bench 1.5 to 3 minutes a corner, a loop bench 10 to 15 seconds, and the mismatch bench with 10 samples at tt 15 to 20 minutes.

The run of ``bash .ci/run`` before the changes of the note "Whole-circuit runs cost twice what they needed" took 94 minutes of wall time and 692 CPU minutes on 8 cores (fresh clone, empty HOME, a copy of the shared folder beside it), and its landing run took 83 minutes. The first run with those changes and the extracted core, in the same kind of clone, took 80.8 minutes of wall time and 412 CPU minutes (``time``: 411.8 user and 2.7 system), while scratch runs of the supply-rejection work on the bias block kept three or four more ngspice runs busy on the same 8 cores for the whole of it, so its wall time is no measure of the run alone. It failed only on ``reject_16g``, which was then listed. The final run, on the commit that listed it, took 59.2 minutes of wall time and 387 CPU minutes (``time``: 384.4 user and 2.5 system) and ended SIGNOFF PASS for ``oscillator_core`` and SIGNOFF OPEN for ``phase_shifter``, with the ring fault caught, the same figures as the first run and the spec check alone 54.5 minutes. Two scratch ngspice runs of the bias block shared the machine for its first 25 minutes. The table gives each bench's simulated time and the wall time of its runs in that run, taken from the run folders' file times. signoff keeps more ngspice runs than cores busy (each phase bench runs its two half-sweeps at once), so a run's wall time is up to twice its CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - simulated time of one run
     - mean wall time of one run (s)
     - wall time of all runs (min)
   * - ``mismatch``
     - 40
     - 150 ns (55 ns to lock at mid-range, two 40 ns jumps, three 5 ns windows)
     - 528
     - 352
   * - ``phase``
     - 4
     - two half-sweeps of 295 ns at once
     - 1,821
     - 121
   * - ``core``
     - 4
     - 48 ns and two of 24 ns, the core and its loads alone, gear at 1 ps
     - 405
     - 27
   * - ``pushing``
     - 4
     - 105 ns
     - 384
     - 26
   * - ``lock``
     - 4
     - 65 ns
     - 380
     - 25
   * - ``startup``
     - 4, and 4 more for the planted ring fault
     - 40 ns, gear at 0.5 ps
     - 331
     - 22
   * - ``centre``
     - 4
     - 67 ns
     - 203
     - 14

The run on commit 9e9aca5 (shielded ring channel, supply-rejecting bias block, fresh clone, empty HOME, shared folder beside it) took 59.0 minutes for the spec check alone, against 54.5 before, while scratch ngspice runs took two to four of the 8 cores for about its first 20 minutes. It was stopped during the ring fault's runs, after the spec check had failed on two pending rows that the circuit now meets (note below), so its whole wall and CPU time were not measured. The rest of a run took about 5 minutes in the run on c2032e9, so with the load of the scratch runs its wall time would have been near 64 minutes, over the 60 minute limit. The run of the next commit, which only removes those two rows, was started with the machine otherwise idle, and its outcome and time are not recorded here.

Pending rows that the circuit meets fail the sign-off
   signoff fails a pending row whose figure passes ("nothing fails under the pending row ... remove the row"), so a change that mends a listed row must take the row off the list in the same commit. The run on commit 9e9aca5 failed for that reason alone on ``reject_16g`` and ``spacing_sigma``, which the shielded core meets.

The mismatch rows are still the largest part. With the tripled injection the lock time constant is 2.5 to 3.5 ns, and every sample now runs 85 ns in place of 150 ns (note on settles under Benches). The table gives each whole-circuit bench's simulated time and the ngspice wall time of one run, from the run folders' file times, while other ngspice runs kept the 8 cores busy, so the times of a row compare with each other but not with a CI run. Runs are at tt on nominal devices unless a row names the corner.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated time, earlier settles
     - wall time (s)
     - simulated time, present settles
     - wall time (s)
   * - ``mismatch``
     - 150 ns
     - 598
     - 85 ns (30 ns to lock at mid-range, two 20 ns jumps, three 5 ns windows)
     - 365
   * - ``phase``, one half-sweep
     - 300 ns
     - 1,226
     - 155 ns
     - 650
   * - ``pushing``, slow_hot, tank start in both
     - 105 ns
     - 433
     - 80 ns
     - 307
   * - ``lock``
     - 65 ns
     - 275
     - 40 ns
     - 167
   * - ``centre``
     - 67 ns after a supply ramp (a free-running run of the trim search)
     - 219
     - 30 ns
     - 137
   * - ``startup``
     - 40 ns, gear at 0.5 ps
     - not run
     - unchanged
     - not run

Each free-running run of the trim search's coarse search now runs 30 ns in place of 67 ns, and its curve 100 ns in place of 135 ns. The coarse-only search at slow_hot with the earlier runs took 24.3 minutes of wall time and 23.9 CPU minutes.

Design runs outside CI for the shielded core and the supply-rejecting bias block, wall time from the run folders (CPU was not timed separately): a trim search took 21 to 32 minutes a corner with four corners and two or three other ngspice runs side by side, a lock or pushing run 6 to 8 minutes with eight runs side by side, and the mismatch bench with 10 samples at tt about 25 minutes while 13 ngspice runs shared the 8 cores.

Design runs outside CI, for scale: ``make spread`` with four samples at tt took 14.4 minutes of wall time and 49.5 CPU minutes before these changes, and the trim search on the extracted core took 26 to 30 minutes a corner with the four corners side by side.

Design runs outside CI for the tripled injection, wall time from the run folders (CPU was not timed separately): the coarse-only trim search took 20 to 25 minutes a corner with the new free-running runs and four corners side by side, the full search 28 minutes a corner, a lock run 3 to 7 minutes and a start-up run 5 to 8 minutes with up to twelve ngspice runs sharing the 8 cores. ``signoff run`` on commit 4de8f47, with ``make model-parameters`` niced beside it, had printed the lock, phase and 38 mismatch runs after 50 minutes and was stopped, and ``make model-parameters`` reached the signoff time-out of its bench (40 minutes) under that load twice. On an otherwise idle machine it ran through (commit 1042d26, the four corners side by side, about 13 minutes of wall time), and ``doc/model/`` now holds this circuit's files. ``bash .ci/run`` on commit c5d1717 (fresh clone, empty HOME, a copy of the shared folder beside it) was stopped after 35 minutes, with 33 of its 40 mismatch runs started, once those runs showed the spacing sigma at tt over its row. The run on commit 7042efd, which lists that row, was stopped unfinished after sample 6 at slow_cold had already failed as below, and a run on commit d5b68c8 (the same circuit and benches, documents changed) failed after 63.4 minutes because mismatch sample 6 at slow_cold printed no figures (note on the recovered operating point under Benches); its CPU minutes were not recorded. An estimate scaled by simulated time from the run on commit 35753eb had put a whole run of this circuit at about 290 CPU minutes; the measured run below took 388.6.

The run of ``bash .ci/run`` on commit be2fa85 (tripled injection, 10.5 um fine bank, ``Rtrim`` 6.5 um, the bench that takes a recovered operating point, fresh clone, empty HOME, a copy of the shared folder beside it, machine otherwise idle) took 56.6 minutes of wall time and 388.6 CPU minutes on 8 cores (``time``: 386.9 user and 1.7 system). It ended SIGNOFF PASS for ``oscillator_core`` and SIGNOFF OPEN for ``phase_shifter``, every failing row listed, with the ring fault and the injection tail fault caught (``faults`` 6.4 minutes) and LVS catching the layout fault; the spec check took 49.2 minutes. ``make signoff`` then handed ``signoff/tank_start.toml`` to ``signoff run`` as a third configuration, because the Makefile took every TOML file in ``signoff/`` but the limits and the trim table, and signoff refused it, so the run exited 2. The Makefile now names the two configurations. From the run folders' file times, ``mismatch`` took 40 runs of 274 s on average, ``phase`` 4 runs of 797 s, ``core`` 476 s, ``startup`` 466 s, ``model`` 362 s at tt, ``pushing`` 257 s, ``lock`` 221 s, ``output_path`` 137 s, ``centre`` 135 s, ``lockrange`` 53 s and ``bias_loops`` 10 s a run. That CPU is 1.9 times the 200 CPU minutes that a 2-core machine allows within CI's 120 minutes (listed then in ``signoff/pending`` as ``ci_cpu_minutes``).

The run of ``bash .ci/run`` on commit bb72da9 (the Makefile naming its two configurations, documents brought to the run above, the same circuit, benches and tables; fresh clone, empty HOME, a copy of the shared folder beside it, machine otherwise idle) is green: SIGNOFF PASS for ``oscillator_core`` and SIGNOFF OPEN for ``phase_shifter``, every failing row listed, the lock equal, all three planted faults caught, and every figure the same as in the run on commit be2fa85. It took 54.9 minutes of wall time and 379.2 CPU minutes on 8 cores (``time``: 377.5 user and 1.7 system); the spec check took 47.5 minutes and the faults 6.6 minutes. ``make demo`` on the same commit took 2.2 minutes of wall time and 14.1 CPU minutes.

The run on commit bc22116 (documents and one pending reason changed since bb72da9) was green as well, with every figure the same, and took 57.2 minutes of wall time and 391.2 CPU minutes (``time``: 389.4 user and 1.8 system), again about twice the 200 CPU minutes. The run on commit 577bdd1 (documents only since bc22116) was green with every figure the same and took 57.9 minutes of wall time and 399.4 CPU minutes. The run on commit b7ba059 (documents only since 577bdd1; fresh clone, empty HOME, a copy of the shared folder beside it, machine otherwise idle) was green with every figure the same, on a machine that ``lscpu`` names an 8-core AMD EPYC (family 25, model 1) under KVM, and took 24.5 minutes of wall time and 169.5 CPU minutes (``time``: 168.7 user and 0.8 system); the spec check took 21.1 minutes and the faults 3.0 minutes. The run on commit 5ff8edb (documents and the pending list changed since b7ba059, same machine and conditions) was green with every figure the same and took 25.8 minutes of wall time and 178.0 CPU minutes (``time``: 177.2 user and 0.8 system). The same circuit and benches therefore cost 379.2 to 399.4 CPU minutes on the machine of the four runs before them, whose processor was not recorded, and 169.5 to 178.0 on this one. On this machine the run is within the 200 CPU minutes, and a 2-core machine of this kind would need about 90 minutes of CI's 120, so ``ci_cpu_minutes`` leaves ``signoff/pending``; a 2-core machine of the slower kind would need about 195 minutes, and the margin of 11 to 15 % is smaller than the spread between the two machines.

The run on commit 78a9bf9 (the lock bench prints ``core1_offset_deg`` and the design notes and pending list changed since 138091f, no circuit, table or row changed; fresh clone, empty HOME, a copy of the shared folder beside it, machine otherwise idle) was green with every figure the same (168 unit tests passed and the listed miss; SIGNOFF PASS for ``oscillator_core``, SIGNOFF OPEN for ``phase_shifter`` with 29 of 32 rows met, the three failing rows listed, both faults caught). It ran on a machine that ``lscpu`` names an 8-core AMD EPYC (family 23) under KVM and took 46.8 minutes of wall time and 329.9 CPU minutes (``time``: 328.8 user and 1.1 system); the spec check took 41.2 minutes. That is 1.65 times the 200 CPU minutes, so ``ci_cpu_minutes`` is listed in ``signoff/pending`` again: the budget holds on the family-25 machine and not on this one or the one before it. Design runs for the level loop on the same machine, outside CI: ``signoff run signoff/phase_shifter.toml`` on the working tree of the first cut took 55.8 minutes of wall time and 378.1 CPU minutes (``time``: 376.9 user and 1.2 system), with a 10-sample mismatch run beside it for its last 15 minutes; each of the two trim searches took 25 to 26 minutes of wall time a corner with the four corners side by side, and a lock run about 2.5 minutes with four beside it (CPU not timed separately).

The run of ``bash .ci/run`` on commit fa049a5 (the drawn core's substrate ties and the latch-up measurement with its tests; fresh clone, empty HOME, a copy of the shared folder beside it, machine otherwise idle) was green: 178 unit tests passed and the listed miss, ``make latchup`` read every part within 15.40 um, SIGNOFF PASS for ``oscillator_core`` and SIGNOFF OPEN for ``phase_shifter`` with 29 of 32 rows met and the three failing rows listed, every fault caught. It ran on an 8-core AMD EPYC that ``lscpu`` names family 25, model 1, under KVM, and took 30.0 minutes of wall time and 204.1 CPU minutes (``time``: 203.2 user and 0.9 system); the spec check took 25.9 minutes and the faults 3.4 minutes. That is over the 200 CPU minutes, and 15 to 20 % over the 169.5 to 178.0 that the runs on b7ba059 and 5ff8edb took on a machine of the same family; the latch-up measurement and its tests take seconds, and what else made the difference was not found. The run on commit 4c62e2f (the tap procedure simplified, the same GDS; same machine and conditions) was green with every figure the same and took 31.2 minutes of wall time and 215.1 CPU minutes (``time``: 214.1 user and 1.0 system), with the spec check 26.9 minutes. The run on commit 08623bd (a docstring of ``layout/latchup.py`` changed; same machine and conditions) was green with every figure the same and took 32.5 minutes of wall time and 220.4 CPU minutes (``time``: 219.4 user and 1.0 system), with the spec check 27.8 minutes. Design runs for the substrate ties, on the same machine outside CI: ``signoff run signoff/oscillator_core.toml`` took 27.7 s of wall time and 1.3 CPU minutes (``time``: 75.2 s user and 5.5 s system), the kit's latch-up table alone (``run_drc.py --table=latchup``) 3.5 s, ``make latchup`` under 1 s, and each of the two lock runs at tt about 2 minutes of wall time as the only ngspice run (CPU not timed separately). The run on commit c4d6ed4 (the tail tie placed from the vss bar, the same GDS, and the fault test building through the Makefile; same machine and conditions) was green with every figure the same and took 28.7 minutes of wall time and 198.8 CPU minutes (``time``: 197.9 user and 0.9 system), with the spec check 24.9 minutes. Four runs of the same circuit on this machine, all with the machine otherwise idle, so read 198.8 to 220.4 CPU minutes, and three of the four lie over the 200; ``ci_cpu_minutes`` stays listed.

Cost of one simulated nanosecond of the whole circuit
   On an idle machine the lock bench at tt (40 ns, trapezoidal at a 2 ps maximum step) took 134.6 s of wall time and 134.7 s of user CPU, 3.4 CPU seconds a simulated nanosecond (``signoff sim ... lock --corner tt`` on commit 7042efd's circuit). A 5 ns copy of that run with ngspice's ``rusage all`` held 2,857 time points and 9,985 Newton iterations, none rejected, and spent 13.3 of its 16.5 s loading the devices: 124 NMOS and 15 PMOS instances (84 of them the core's finger groups), 3 npn, 37 rppd and 40 MIM capacitors. The step sits at its 2 ps bound nearly throughout. With a 3 ps or 4 ps bound the same run held 2,061 or 1,347 time points and took 12.1 or 9.2 s, but trapezoidal integration lowers an LC tank's frequency by about (omega h)^2 / 12, some 6.7 MHz at 2 ps, 15 MHz at 3 ps and 27 MHz at 4 ps at 8 GHz (from the formula, not simulated), and the trim table and every phase hang on that frequency, so the bound stays at 2 ps. The schedules of the rows then set the CPU: the 40 mismatch runs of 85 ns alone come to 3,400 simulated nanoseconds, about 190 CPU minutes, the eight half-sweeps of the phase bench to 1,240 ns, about 70 minutes, and the start-up bench runs gear at a 0.5 ps bound (note on the planted ring fault).

   From the tank start the lock run's output phase read 124.8 degrees at 3 ns, 111.99 at 10 ns, 109.88 at 15 ns and 109.62 at 20 ns, and stayed within 0.06 degree of 109.59 from 20 to 69 ns, while ``vvar`` rose 2.9 mV from its operating point and was within 0.1 mV of its final value from 10 ns on, and every other bias line moved by at most 2.5 mV and was within 0.1 mV of its final value from 5 ns on (scratch copy of the lock run at tt, 70 ns, bias lines saved). A first settle of 20 ns in place of 30 ns would therefore serve the lock bench at tt, and would save about 560 simulated nanoseconds of the CI run; it was not taken, because the mismatch bench's published ends moved by 1.0 degree with a first settle of 15 ns (note on settles) and no mismatch run with 20 ns was made.
