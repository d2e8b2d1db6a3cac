* 24 GHz injection-locked triple-push LO phase shifter, top level
.include "oscillator_core.spice"
.include "tank_inductor.spice"
.include "output_path.spice"

.subckt phase_shifter ref_in out vphase vcoarse iref vdd vss
xbias iref vtail_core vtail_core1 vtail_inj vtail_amp vinj vvar vbank vsink vdd vss bias_mirror
xcore p1 n1 p2 n2 p3 n3 vtail_core1 vtail_core vphase vcoarse vvar vbank vss oscillator_core
xtank1 p1 n1 vdd vss tank_inductor
xtank2 p2 n2 vdd vss tank_inductor
xtank3 p3 n3 vdd vss tank_inductor
xinject ref_in p1 n1 p2 n2 p3 n3 vtail_inj vinj vss injection_stage
xpath p1 n1 p2 n2 p3 n3 out vtail_amp vsink vdd vss output_path

* estimated wire loads, removed net by net once drawn
cwire_out out vss 15f
cwire_ref_in ref_in vss 10f
.ends
