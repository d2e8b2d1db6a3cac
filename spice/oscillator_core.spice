* the tank inductors are not in here. The level above places three
* tank_inductor models with their centre taps on vdd.

.subckt oscillator_core p1 n1 p2 n2 p3 n3 vtail1 vtail vphase vcoarse vvar vbank vss

* cores
* core 1 has its own tail line, so that the injected core can be set to the others' swing
x1 p1 n1 vtail1 vphase vcoarse vvar vbank vss lc_core
x2 p2 n2 vtail vphase vcoarse vvar vbank vss lc_core
x3 p3 n3 vtail vphase vcoarse vvar vbank vss lc_core

* ring
xring p1 n1 p2 n2 p3 n3 vss coupling_ring

.ends oscillator_core
