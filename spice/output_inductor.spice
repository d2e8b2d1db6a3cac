* lumped model of a spiral of the output network, not a PDK device. The spirals
* are placed outside every drawn block, so their R, L and C are ngspice primitives.

.subckt output_inductor a b vss inductance=1n quality=15 frequency=24g cwinding=10f

* winding and its series loss
* the loss sets the quality factor at frequency and 27 C, and tc1 is that of aluminium and copper
* as in tank_inductor
lwinding a middle {inductance}
rwinding middle b {6.2832 * frequency * inductance / quality} tc1=3.9e-3

* winding capacitance, half at each end
ca a vss {cwinding / 2}
cb b vss {cwinding / 2}

.ends output_inductor
