injection stage block bench: -5 dBm at 8 GHz from 50 ohm, drains held at vdd
.param ref_emf={2 * sqrt(2 * 50 * pow(10, -0.5) * 1e-3)}

* supply and reference current on from the operating point
* after a supply ramp the pair's gate bias takes about 50 ns to charge its 2.4 pF of coupling and ground capacitors
vsupply vdd 0 dc {vdd}
iref vdd iref dc 100u
riref vdd iref 1meg

* 8 GHz reference
vreference refsource 0 sin(0 {ref_emf} 8g)
rreference refsource ref_in 50

* bias
xbias iref vtail_core vtail_core1 vtail_inj vtail_amp vinj vvar vbank vsink vdd 0 bias_mirror

* injection into the six tank nodes
* the centre taps hold every tank node at vdd, and 100 pH passes the drain current with little swing
xinject ref_in p1 n1 p2 n2 p3 n3 vtail_inj vinj 0 injection_stage
ltankp1 vdd p1 100p
ltankn1 vdd n1 100p
ltankp2 vdd p2 100p
ltankn2 vdd n2 100p
ltankp3 vdd p3 100p
ltankn3 vdd n3 100p

* estimated wire load, as in phase_shifter
cwire_ref_in ref_in 0 10f

.control
save ref_in ltankp1#branch ltankn1#branch

tran 1p 30n 0 1p

* spectrum over the last 5 ns, 40 whole cycles of 8 GHz
* linearize puts the samples on a 1 ps grid, so the window is indices 25000 to 29999
linearize ref_in ltankp1#branch ltankn1#branch
let first = 25000
let last = 29999
let t = time[first,last]
let cosine = cos(2 * pi * 8e9 * t)
let sine = sin(2 * pi * 8e9 * t)

* core 1 current
* half the difference of the two drains, so the common-mode part stays out
let core1 = (ltankn1#branch[first,last] - ltankp1#branch[first,last]) / 2
let iinj_ua = 2 * sqrt(mean(core1 * cosine)^2 + mean(core1 * sine)^2) * 1e6

* return loss
* the wave reflected at ref_in is its voltage less the incident half of the emf
let incident = @vreference[sin][1] / 2
let reflected_cos = 2 * mean(ref_in[first,last] * cosine)
let reflected_sin = 2 * mean(ref_in[first,last] * sine) - incident
let s11_db = 20 * log10(sqrt(reflected_cos^2 + reflected_sin^2) / incident)

print iinj_ua s11_db
.endc
.end
