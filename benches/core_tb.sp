oscillator core block bench: free-running, loaded as in the whole circuit, vphase stepped
.include "$ROOT/spice/oscillator_core.spice"
.include "$ROOT/spice/tank_inductor.spice"
.include "$ROOT/spice/output_path.spice"
.include "$ROOT/build/trim.spice"

* a corner may set vcoarse among its params, else the trim table's value for the corner is taken
.param vcoarse=-1 vphase_mid=0.40

* supply and reference current ramp together
vsupply vdd 0 pwl(0 0 1n {vdd})
iref vdd iref pwl(0 0 1n 100u)
riref vdd iref 1meg

* coarse tune of this corner, found from vdd and the temperature
btrim trim 0 v = vcoarse_trim({vdd}, temper)
btemperature temperature 0 v = temper

* controls
* vphase starts at mid-range, then steps to 0.10, 0.40, 0.70 and 1.00 V
vphase phasesource 0 pwl(0 {vphase_mid} 24n {vphase_mid} 24.1n 0.10 30n 0.10 30.1n 0.40 36n 0.40 36.1n 0.70 42n 0.70 42.1n 1.00)
rphase phasesource vphase 1k
vcoarse coarsesource 0 {vcoarse}
rcoarse coarsesource vcoarse 1k

* bias
xbias iref vtail_core vtail_core1 vtail_inj vtail_amp vinj vvar vbank vsink vdd 0 bias_mirror

* core and tanks
xcore p1 n1 p2 n2 p3 n3 vtail_core1 vtail_core vphase vcoarse vvar vbank 0 oscillator_core
xtank1 p1 n1 vdd 0 tank_inductor
xtank2 p2 n2 vdd 0 tank_inductor
xtank3 p3 n3 vdd 0 tank_inductor

* loads of the tank nodes
* injection with its input terminated and no tone
xinject ref_in p1 n1 p2 n2 p3 n3 vtail_inj vinj 0 injection_stage
rreference ref_in 0 50
xpath p1 n1 p2 n2 p3 n3 out vtail_amp vsink vdd 0 output_path
rload out 0 50

* estimated wire loads, as in phase_shifter
cwire_out out 0 15f
cwire_ref_in ref_in 0 10f

.control
save trim temperature p1 n1 vphase vcoarse xcore.x1.fine_gate_p xcore.x1.fine_gate_n xcore.x1.coarse_gate_p xcore.x1.coarse_gate_n

* coarse tune
* the supplies are at zero at time 0, so this operating point only evaluates the sources
op
let corner_temp = v(temperature)
set corner_temp = $&corner_temp
let vcoarse_v = @vcoarse[dc]
if vcoarse_v < 0
  let vcoarse_v = v(trim)
end
if vcoarse_v < 0
  echo "Error: no coarse tune for this corner in build/trim.spice, and no vcoarse parameter"
  quit 1
end
alter vcoarse dc = $&vcoarse_v
print vcoarse_v

* vphase sweep
* 1 ps maximum step, as in every bench, because gear's frequency depends on the step
tran 1p 48n 0 1p
let core = v(p1) - v(n1)
* 26 cycles from the first rising crossing of each 4 ns window, so a core down to 6.7 GHz still fits
meas tran period_mid trig core val=0 rise=1 td=20n targ core val=0 rise=27 td=20n
meas tran period_low trig core val=0 rise=1 td=26n targ core val=0 rise=27 td=26n
meas tran period_040 trig core val=0 rise=1 td=32n targ core val=0 rise=27 td=32n
meas tran period_070 trig core val=0 rise=1 td=38n targ core val=0 rise=27 td=38n
meas tran period_high trig core val=0 rise=1 td=44n targ core val=0 rise=27 td=44n
let freq_mid_ghz = 26 / period_mid / 1e9
let freq_low_ghz = 26 / period_low / 1e9
let freq_040_ghz = 26 / period_040 / 1e9
let freq_070_ghz = 26 / period_070 / 1e9
let freq_high_ghz = 26 / period_high / 1e9
let fine_reach_mhz = (freq_high_ghz - freq_low_ghz) * 1e3
let reach_low_mhz = (freq_mid_ghz - freq_low_ghz) * 1e3
let reach_high_mhz = (freq_high_ghz - freq_mid_ghz) * 1e3
let centre_offset_mhz = ((freq_low_ghz + freq_high_ghz) / 2 - 8) * 1e3

* varactor stress
* gate to channel over the whole run, both sides of core 1, the coarse channel being vcoarse
let fine_p = vecmax(abs(v(xcore.x1.fine_gate_p) - v(vphase)))
let fine_n = vecmax(abs(v(xcore.x1.fine_gate_n) - v(vphase)))
let coarse_p = vecmax(abs(v(xcore.x1.coarse_gate_p) - v(vcoarse)))
let coarse_n = vecmax(abs(v(xcore.x1.coarse_gate_n) - v(vcoarse)))
let fine_vgc_max_v = (fine_p + fine_n + abs(fine_p - fine_n)) / 2
let coarse_vgc_max_v = (coarse_p + coarse_n + abs(coarse_p - coarse_n)) / 2

print freq_low_ghz freq_040_ghz freq_mid_ghz freq_070_ghz freq_high_ghz
print fine_reach_mhz reach_low_mhz reach_high_mhz centre_offset_mhz
print fine_vgc_max_v coarse_vgc_max_v

* drift at mid-range
* two short runs 10 K either side, each read in the same window as freq_mid_ghz
let cold = $corner_temp - 10
option temp = $&cold
tran 1p 24n 0 1p
let core = v(p1) - v(n1)
meas tran period_cold trig core val=0 rise=1 td=20n targ core val=0 rise=27 td=20n
let freq_cold_ghz = 26 / period_cold / 1e9
set freq_cold = $&freq_cold_ghz
let hot = $corner_temp + 10
option temp = $&hot
tran 1p 24n 0 1p
let core = v(p1) - v(n1)
meas tran period_hot trig core val=0 rise=1 td=20n targ core val=0 rise=27 td=20n
let freq_hot_ghz = 26 / period_hot / 1e9
let freq_drift_mhz_per_k = (freq_hot_ghz - $freq_cold) * 1e3 / 20
print freq_drift_mhz_per_k
.endc
.end
