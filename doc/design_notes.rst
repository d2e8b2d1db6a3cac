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
   With gear integration the free-running frequency reads 25 MHz low at a 2 ps step against 0.5 ps, and about 5 MHz low at 1 ps, which is a good part of a lock range. Every bench and the trim search therefore run the same testbench with a 1 ps maximum step, so the trim table holds for them.

Core block bench was trimmed with 20 fF of estimated load
   In the whole circuit each tank node carries 46 fF of amplifier input, the injection pair's drain and 8 fF of wiring, so the first whole-circuit run with the block's coarse setting ran at 7.61 GHz. The coarse tune is searched again on the whole circuit (``make trim``), which moved it from 0.58 V to 0.67 V at tt.

Bias
----

Tail lines settled in 40 ns
   The master diode (100 uA) charges about 6 pF of tail gates with a time constant C/gm of 5 ns or more, and the first start-up pull-up let go at two thirds of the final gate voltage. The core tails were still 3 % low 40 ns after power-up, which moved amplitude and frequency slowly and kept the injected core from reading as locked. The mirror unit was changed from 2u/0.5u fingers to 1u/0.25u (the same W/L with a quarter of the gate area), the gate lines were given 100 ohm and 0.15 pF in place of 500 ohm and 0.6 pF, and the sense device was made weaker so that the pull-up holds longer. The core tail current now reaches 96 % of its final value 20 ns after the supply ramp at tt and 94 % at slow_cold (bias block bench with the real tail loads).

Varactor bias from a supply-fed replica missed at fast_hot
   A replica diode stacked on a diode and fed from vdd gave the varactor gates 1.06 V at fast_hot where 0.90 V centres the fine C-V step, because the stack's current rises with vdd. The gates now sit at the master gate plus iref through 4.2 kohm rppd, which follows the threshold as the core block bench asked (within 60 mV at the four corners). The iref pin therefore sits at 0.87 to 1.09 V, and at slow_cold the reference current source must deliver 100 uA to a node 10 mV above vdd. That is a constraint on the source of iref and is listed as open.

Output path
-----------

24 GHz output far below the hand budget
   The first amplifier (20 um pair, 0.2 pF coupling, 4-emitter follower) gave -29 dBm. At 0.3 V per side the 0.13 um pair only half limits (0.25 mA of 24 GHz current against 0.57 mA for a square wave), the tail's capacitance at 16 GHz takes more, and the pair drains put 24.5 fF each on the sum node, so only 0.11 mA per amplifier reaches the 100 ohm load. The follower's emitter resistance leaves a gain of 0.62. With 0.94 pF coupling, a 40 um pair and a 10-emitter follower the block bench gives -23.0 dBm at tt and -26.5 dBm at slow_hot. The floor of -20 dBm is not met; the next step is a 24 GHz resonant sum load (a 0.46 nH lumped inductor gave -18.6 dBm at tt on the block bench) together with more tank swing.

Dummy load of the amplifier unbalanced the tank
   A 100 ohm copy of the sum load on the unused drain swings 0.19 V at 8 GHz while the sum node carries none, so the Miller capacitance differed by 11 fF between the two tank nodes. The dummy is 33 ohm, which balances them within 1 fF.

8 GHz rejection is sensitive to spacing error
   With one core 3 degrees off, the block bench reads 10 to 12 dB of 8 GHz rejection and 20 to 21 dB at 16 GHz, because a half-limiting pair carries far more fundamental than third harmonic, and the sum node's pole favours 8 GHz over 24 GHz. The plan's budget assumed a third harmonic of a quarter of the fundamental.
