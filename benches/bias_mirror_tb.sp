bias_mirror testbench: real tail and varactor loads, reference through a PMOS mirror, 1 ns supply ramp, 10 mV supply step
.include "$ROOT/spice/tank_inductor.spice"
.include "$ROOT/spice/output_path.spice"
.options method=gear reltol=1e-4

* supply ramp, then 10 mV up at 50 ns
vsupply vdd 0 pwl(0 0 1n {vdd} 50n {vdd} 51n {vdd+0.01})

* reference current through a PMOS mirror
* the mirror devices carry no mismatch, so that samples vary the block alone
ireference mirror 0 pwl(0 0 1n 100u)
xreference mirror mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=2 mm_ok=0
xreference_copy iref mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=2 mm_ok=0

* block under test, its own supply current through vblock
xdut iref vtail_core vtail_core1 vtail_inj vtail_amp vinj vvar vbank vsink vblock 0 bias_mirror
vblock vdd vblock 0

* cores, tanks and ring
x1 p1 n1 vtail_core1 vphase vcoarse vvar vbank 0 lc_core
x2 p2 n2 vtail_core vphase vcoarse vvar vbank 0 lc_core
x3 p3 n3 vtail_core vphase vcoarse vvar vbank 0 lc_core
xtank1 p1 n1 vdd 0 tank_inductor
xtank2 p2 n2 vdd 0 tank_inductor
xtank3 p3 n3 vdd 0 tank_inductor
xring p1 n1 p2 n2 p3 n3 0 coupling_ring

* injection and output path
rreference ref_in 0 50
xinject ref_in p1 n1 p2 n2 p3 n3 vtail_inj vinj 0 injection_stage
xpath p1 n1 p2 n2 p3 n3 out vtail_amp vsink vdd 0 output_path
rload out 0 50

* controls at mid-range
vphase phasesource 0 0.4
rphase phasesource vphase 1k
vcoarse coarsesource 0 0.6
rcoarse coarsesource vcoarse 1k

* tail line copies
* nominal devices with their drains held near the real tail nodes, so that each
* current reads the gate line alone
xcore_copy core_drain vtail_core 0 0 sg13_lv_nmos w=176u l=0.25u ng=176 mm_ok=0
vcore_copy core_drain 0 0.5
xcore1_copy core1_drain vtail_core1 0 0 sg13_lv_nmos w=176u l=0.25u ng=176 mm_ok=0
vcore1_copy core1_drain 0 0.5
xinj_copy inj_drain vtail_inj 0 0 sg13_lv_nmos w=10u l=0.25u ng=10 mm_ok=0
vinj_copy inj_drain 0 0.25
xamp_copy amp_drain vtail_amp 0 0 sg13_lv_nmos w=46u l=0.25u ng=46 mm_ok=0
vamp_copy amp_drain 0 0.35
xsink_copy sink_drain vsink 0 0 sg13_lv_nmos w=336u l=0.25u ng=168 mm_ok=0
vsink_copy sink_drain 0 0.3

.control
save v(vdd) v(iref) v(vvar) v(vbank) v(vinj) v(vtail_core) v(vtail_core1) v(vtail_inj) v(vtail_amp) i(vblock) i(vcore_copy) i(vcore1_copy) i(vinj_copy) i(vamp_copy) i(vsink_copy)
tran 1p 80n 0 1p

* final values over the 5 ns before the step, settling over 1 ns around 30 ns
meas tran vdd_final avg v(vdd) from=45n to=50n
meas tran pin_final avg v(iref) from=45n to=50n
meas tran vvar_final avg v(vvar) from=45n to=50n
meas tran vbank_final avg v(vbank) from=45n to=50n
meas tran vvar_30ns avg v(vvar) from=29.5n to=30.5n
meas tran vbank_30ns avg v(vbank) from=29.5n to=30.5n
meas tran vinj_final avg v(vinj) from=45n to=50n
meas tran vtail_core_final avg v(vtail_core) from=45n to=50n
meas tran vtail_core1_final avg v(vtail_core1) from=45n to=50n
meas tran vtail_inj_final avg v(vtail_inj) from=45n to=50n
meas tran vtail_amp_final avg v(vtail_amp) from=45n to=50n
meas tran core_final avg i(vcore_copy) from=45n to=50n
meas tran core1_final avg i(vcore1_copy) from=45n to=50n
meas tran inj_final avg i(vinj_copy) from=45n to=50n
meas tran amp_final avg i(vamp_copy) from=45n to=50n
meas tran sink_final avg i(vsink_copy) from=45n to=50n
meas tran block_final avg i(vblock) from=45n to=50n

* every line again over 5 ns, 24 ns after the supply step
* a line that is still settling at 50 ns adds its drift to its push, as vinj does
meas tran vvar_pushed avg v(vvar) from=75n to=80n
meas tran vbank_pushed avg v(vbank) from=75n to=80n
meas tran vinj_pushed avg v(vinj) from=75n to=80n
meas tran vtail_core_pushed avg v(vtail_core) from=75n to=80n
meas tran vtail_core1_pushed avg v(vtail_core1) from=75n to=80n
meas tran vtail_inj_pushed avg v(vtail_inj) from=75n to=80n
meas tran vtail_amp_pushed avg v(vtail_amp) from=75n to=80n

let iref_headroom_v = vdd_final - pin_final
let vvar_v = vvar_final
let vbank_v = vbank_final
let vvar_settle_mv = 1e3 * abs(vvar_30ns - vvar_final)
let vbank_settle_mv = 1e3 * abs(vbank_30ns - vbank_final)
let vinj_v = vinj_final
let itail_core_ma = -1e3 * core_final
let itail_core1_ma = -1e3 * core1_final
let core1_ratio = core1_final / core_final
let itail_inj_ma = -1e3 * inj_final
let itail_amp_ma = -1e3 * amp_final
let isink_ma = -1e3 * sink_final
let bias_supply_ma = 1e3 * block_final
let vvar_push_mv = 1e3 * (vvar_pushed - vvar_final)
let vbank_push_mv = 1e3 * (vbank_pushed - vbank_final)
let vinj_push_mv = 1e3 * (vinj_pushed - vinj_final)
let vtail_core_push_mv = 1e3 * (vtail_core_pushed - vtail_core_final)
let vtail_core1_push_mv = 1e3 * (vtail_core1_pushed - vtail_core1_final)
let vtail_inj_push_mv = 1e3 * (vtail_inj_pushed - vtail_inj_final)
let vtail_amp_push_mv = 1e3 * (vtail_amp_pushed - vtail_amp_final)
echo "iref_headroom_v = $&iref_headroom_v"
echo "vvar_v = $&vvar_v"
echo "vbank_v = $&vbank_v"
echo "vvar_settle_mv = $&vvar_settle_mv"
echo "vbank_settle_mv = $&vbank_settle_mv"
echo "vinj_v = $&vinj_v"
echo "itail_core_ma = $&itail_core_ma"
echo "itail_core1_ma = $&itail_core1_ma"
echo "core1_ratio = $&core1_ratio"
echo "itail_inj_ma = $&itail_inj_ma"
echo "itail_amp_ma = $&itail_amp_ma"
echo "isink_ma = $&isink_ma"
echo "bias_supply_ma = $&bias_supply_ma"
echo "vvar_push_mv = $&vvar_push_mv"
echo "vbank_push_mv = $&vbank_push_mv"
echo "vinj_push_mv = $&vinj_push_mv"
echo "vtail_core_push_mv = $&vtail_core_push_mv"
echo "vtail_core1_push_mv = $&vtail_core1_push_mv"
echo "vtail_inj_push_mv = $&vtail_inj_push_mv"
echo "vtail_amp_push_mv = $&vtail_amp_push_mv"
.endc
.end
