oscillator_core tank node capacitance at 8 GHz, one node driven, every other node at AC ground

* tank nodes sit at the supply through the inductor centre taps
vsupply vdd 0 {vdd}
vtail vtail 0 0.55
vphase vphase 0 0.55
vcoarse vcoarse 0 0.6
vvar vvar 0 0.95
vbank vbank 0 0.95

* one copy of the core for each tank node; core 1's tail line is set like the others
vp1 drive_p1 0 dc {vdd} ac 1
vn1 drive_n1 0 dc {vdd} ac 1
vp2 drive_p2 0 dc {vdd} ac 1
vn2 drive_n2 0 dc {vdd} ac 1
vp3 drive_p3 0 dc {vdd} ac 1
vn3 drive_n3 0 dc {vdd} ac 1
xp1 drive_p1 vdd vdd vdd vdd vdd vtail vtail vphase vcoarse vvar vbank 0 oscillator_core
xn1 vdd drive_n1 vdd vdd vdd vdd vtail vtail vphase vcoarse vvar vbank 0 oscillator_core
xp2 vdd vdd drive_p2 vdd vdd vdd vtail vtail vphase vcoarse vvar vbank 0 oscillator_core
xn2 vdd vdd vdd drive_n2 vdd vdd vtail vtail vphase vcoarse vvar vbank 0 oscillator_core
xp3 vdd vdd vdd vdd drive_p3 vdd vtail vtail vphase vcoarse vvar vbank 0 oscillator_core
xn3 vdd vdd vdd vdd vdd drive_n3 vtail vtail vphase vcoarse vvar vbank 0 oscillator_core

.control
set num_threads=1
ac lin 1 8g 8g
let omega = 2 * pi * 8e9
let node_p1_ff = -imag(i(vp1)) / omega * 1e15
let node_n1_ff = -imag(i(vn1)) / omega * 1e15
let node_p2_ff = -imag(i(vp2)) / omega * 1e15
let node_n2_ff = -imag(i(vn2)) / omega * 1e15
let node_p3_ff = -imag(i(vp3)) / omega * 1e15
let node_n3_ff = -imag(i(vn3)) / omega * 1e15
let nodes = vector(6)
let nodes[0] = node_p1_ff
let nodes[1] = node_n1_ff
let nodes[2] = node_p2_ff
let nodes[3] = node_n2_ff
let nodes[4] = node_p3_ff
let nodes[5] = node_n3_ff
let spread_ff = vecmax(nodes) - vecmin(nodes)
print node_p1_ff node_n1_ff node_p2_ff node_n2_ff node_p3_ff node_n3_ff spread_ff
.endc
.end
