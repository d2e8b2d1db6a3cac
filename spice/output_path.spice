* the three amplifiers, the output stage and the spirals of the sum node
.include "output_inductor.spice"

.subckt output_path p1 n1 p2 n2 p3 n3 out vtail_amp vsink vdd vss
xamp1 p1 n1 sum vtail_amp vdd vss output_amplifier
xamp2 p2 n2 sum vtail_amp vdd vss output_amplifier
xamp3 p3 n3 sum vtail_amp vdd vss output_amplifier
xoutput sum trap out vsink vdd vss output_stage

* sum load, resonant at 24 GHz with the node and the trap
xload vdd sum vss output_inductor inductance=0.82n quality=15 frequency=24g cwinding=10f

* trap to vss through ctrap in output_stage, resonant at 16 GHz
xtrap trap vss vss output_inductor inductance=4.5n quality=15 frequency=16g cwinding=4f

* estimated wire load, removed once drawn
cwire_sum sum vss 20f
.ends output_path
