phase shifter testbench: reference from 50 ohm, controls through 1 kohm, 50 ohm load
.include "$ROOT/spice/phase_shifter.spice"

* supply and reference current, ramped together or on from the start
vsupply vdd 0 @SUPPLY@

* reference current through a PMOS mirror, as a reference block would deliver it
* the mirror devices carry no mismatch, so that samples vary the IP alone
.param iref=100u
ireference mirror 0 @IREF@
xreference mirror mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=2 mm_ok=0
xreference_copy iref mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=2 mm_ok=0

* 8 GHz reference, -5 dBm available from 50 ohm
vreference refsource 0 sin(0 {ref_emf} 8g)
rreference refsource ref_in 50

* controls
vphase phasesource 0 @VPHASE@
rphase phasesource vphase 1k
vcoarse coarsesource 0 {vcoarse}
rcoarse coarsesource vcoarse 1k

xdut ref_in out vphase vcoarse iref vdd 0 phase_shifter
rload out 0 50

* bench-only elements of a run, such as a probe load on one core
@EXTRA@

* settled tank state of a powered run, empty for a power-up
@START@

.control
save v(vdd) v(iref) v(ref_in) v(out) v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3) i(vsupply)
tran 1p @STOP@ 0 @STEP@
let ref = v(ref_in)
let core1 = v(xdut.p1) - v(xdut.n1)
let core2 = v(xdut.p2) - v(xdut.n2)
let core3 = v(xdut.p3) - v(xdut.n3)
let out = v(out)
let isupply = -i(vsupply)
let supply = v(vdd)
let irefpin = v(iref)
set wr_singlescale
set wr_vecnames
wrdata @DATA@ ref core1 core2 core3 out isupply supply irefpin
.endc
.end
