coupling ring block bench: admittance between the nodes that each resistor joins, near 8 GHz
vsupply vdd 0 {vdd}

* every node held at vdd, p1 driven
vp1 p1 0 dc {vdd} ac 1
vn1 n1 0 dc {vdd}
vp2 p2 0 dc {vdd}
vn2 n2 0 dc {vdd}
vp3 p3 0 dc {vdd}
vn3 n3 0 dc {vdd}
xring p1 n1 p2 n2 p3 n3 0 coupling_ring

.control
ac lin 3 7.99g 8.01g

* p1 reaches n2 through one resistor and n3 through another
let to_n2 = i(vn2)
let to_n3 = i(vn3)
let ring_resistance_ohm = 2 / (real(to_n2[1]) + real(to_n3[1]))
let ring_phase_deg = 180 / pi * atan(imag(to_n2[1]) / real(to_n2[1]))
print ring_resistance_ohm ring_phase_deg
.endc
.end
