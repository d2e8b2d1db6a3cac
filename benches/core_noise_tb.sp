oscillator core noise bench: core 1 at its operating point, loaded as in the whole circuit, every tank shorted
.include "$ROOT/spice/oscillator_core.spice"
.include "$ROOT/spice/tank_inductor.spice"
.include "$ROOT/spice/output_path.spice"
.include "$ROOT/build/trim.spice"

* a corner may set vcoarse among its params, else the trim table's value for the corner is taken
.param vcoarse=-1 vphase_mid=0.40

* supply and reference current
vsupply vdd 0 {vdd}
iref vdd iref 100u
riref vdd iref 1meg

* coarse tune of this corner, found from vdd and the temperature
bcoarse coarsesource 0 v = {vcoarse} >= 0 ? {vcoarse} : vcoarse_trim({vdd}, temper)
btemperature temperature 0 v = temper

* controls
vphase phasesource 0 {vphase_mid}
rphase phasesource vphase 1k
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

* tank shorts
* each core's p and n are tied, because an open core at this operating point has a negative
* resistance near 8 GHz and its noise gain would mean nothing. DC is balanced, so no DC flows in them.
vshort1 p1 n1 0
vshort2 p2 n2 0
vshort3 p3 n3 0

* core 1 short-circuit current
* hsense gives it as a voltage through 1 ohm. isense is only there because .noise needs an input,
* and as all of it flows in the short, the input-referred density is the same current.
hsense sense 0 vshort1 1
isense p1 n1 dc 0 ac 1

.control
set num_threads=1

* operating point
op
let vcoarse_v = v(coarsesource)
if vcoarse_v >= 0
  print vcoarse_v
else
  echo "Error: no coarse tune for this corner in build/trim.spice, and no vcoarse parameter"
  quit 1
end

* tank inductor at the corner temperature
* the resistor's resistance parameter stays at its nominal value, so the series loss with tc1
* applied is read as voltage over current of xtank1's rp at the operating point
let half_current = 0
let half_current = @r.xtank1.rp[i]
if half_current < 100u
  echo "Error: too little DC current in xtank1 to read its series loss"
  quit 1
end
let series_ohm = (v(xtank1.tp) - v(p1)) / half_current
let omega = 2 * pi * 8e9
let half_henry = @l.xtank1.lp[inductance]
let tank_q = omega * half_henry / series_ohm
let tank_rp_ohm = tank_q * omega * half_henry
let corner_temp = v(temperature)
set op_plot = $curplot

* short-circuit noise
* ngspice has no periodic noise analysis for the oscillator, so the noise factor F of Leeson's
* formula is estimated from .noise at the balanced operating point, as core 1's short-circuit
* noise over the part that comes from its own tank loss. The tail's noise is common mode here
* and drops out, so F leaves out its up-conversion.
* a summary every point keeps each device's contribution in the plot, as a density in V/rtHz
noise v(sense) isense lin 1 8g 8g 1
let tank_q = {$op_plot}.tank_q
let tank_rp_ohm = {$op_plot}.tank_rp_ohm
let corner_temp = {$op_plot}.corner_temp
let short_noise_a2_hz = 0
let tank_noise_a2_hz = 0
let short_noise_a2_hz = onoise_spectrum^2
let tank_noise_a2_hz = onoise_r.xtank1.rp^2 + onoise_r.xtank1.rn^2
if short_noise_a2_hz > 0 and tank_noise_a2_hz > 0
  let noise_factor = short_noise_a2_hz / tank_noise_a2_hz
else
  echo "Error: no short-circuit noise or no tank-loss contribution in the noise plot"
  quit 1
end

* hand check of the tank-loss part
* the short sees both halves in series, so the tank part must be 4kT over 2 Rp. Anything else
* means that core 1's short or the device names are not what this bench expects.
let hand_a2_hz = 4 * boltz * (corner_temp + 273.15) / (2 * tank_rp_ohm)
if abs(tank_noise_a2_hz / hand_a2_hz - 1) < 0.1
  print noise_factor tank_q tank_rp_ohm
  print short_noise_a2_hz tank_noise_a2_hz
else
  echo "Error: tank-loss noise is not 4kT over 2 Rp"
  quit 1
end
.endc
.end
