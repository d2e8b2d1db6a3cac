single core block bench: core 1 alone, free-running and loaded as in the ring, and the injection current into held drains
.include "$ROOT/spice/tank_inductor.spice"
.include "$ROOT/spice/output_path.spice"

* supplies on from the start, so the bias is settled at the operating point
vsupply vdd 0 {vdd}
iref vdd iref dc 100u

* controls
vphase phasesource 0 {vphase}
rphase phasesource vphase 1k
vcoarse coarsesource 0 {vcoarse}
rcoarse coarsesource vcoarse 1k

xbias iref vtail_core vtail_core1 vtail_inj vtail_amp vinj vvar vbank vsink vdd 0 bias_mirror

* core 1 with its own tail line
xcore p n vtail_core1 vphase vcoarse vvar vbank 0 lc_core
xtank p n vdd 0 tank_inductor

* ring load
* in the 120 degree mode the two ring resistors at a node draw V/R from it, as two in series across the core do
xringp p ringmid 0 rsil w=2e-6 l=35e-6 m=1 b=0
xringn ringmid n 0 rsil w=2e-6 l=35e-6 m=1 b=0

* injection stage as a load, input terminated and no tone
xinject ref_in p n dummyp2 dummyn2 dummyp3 dummyn3 vtail_inj vinj 0 injection_stage
rreference ref_in 0 50
ldummyp2 vdd dummyp2 100p
ldummyn2 vdd dummyn2 100p
ldummyp3 vdd dummyp3 100p
ldummyn3 vdd dummyn3 100p

* one amplifier and the output stage, the other two amplifier inputs held at vdd
xpath p n vdd vdd vdd vdd out vtail_amp vsink vdd 0 output_path
rload out 0 50
cwire_out out 0 15f
cwire_ref_in ref_in 0 10f

* injection current
* a second injection stage with the 8 GHz tone at -5 dBm, its core 1 drains held at vdd through 100 pH
vtone tonesource 0 sin(0 {ref_emf} 8g)
rtone tonesource tone 50
xtone tone heldp heldn heldp2 heldn2 heldp3 heldn3 vtail_inj vinj 0 injection_stage
lheldp vdd heldp 100p
lheldn vdd heldn 100p
lheldp2 vdd heldp2 100p
lheldn2 vdd heldn2 100p
lheldp3 vdd heldp3 100p
lheldn3 vdd heldn3 100p
cwire_tone tone 0 10f

* tank probe
* one half winding from its centre tap, driven at the node for its susceptance near 8 GHz
xprobe probe probeother vdd 0 tank_inductor
vprobe probe 0 dc {vdd} ac 1

.control
save p n tone lheldp#branch lheldn#branch i(vprobe)
tran 1p @STOP@ 0 @STEP@
let core1 = v(p) - v(n)
let ref = v(tone)
let injected = (lheldn#branch - lheldp#branch) / 2
set wr_singlescale
set wr_vecnames
wrdata @DATA@ core1 ref injected

* effective capacitance of one tank node
* at resonance the node's capacitance cancels the winding's susceptance, so twice the effective C is dB/dw
ac lin 3 7.99g 8.01g
let admittance = -i(vprobe)
let susceptance = imag(admittance)
let omega = 2 * pi * real(frequency)
let slope = (susceptance[2] - susceptance[0]) / (omega[2] - omega[0])
let tank_capacitance_ff = 1e15 * (slope - susceptance[1] / omega[1]) / 2
print tank_capacitance_ff
.endc
.end
