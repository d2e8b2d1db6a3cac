bias_mirror loop and start-up testbench: follower and tail loops broken at their probes, 1 us and 1 ns supply ramps
.param ramp=1u

* supply and reference current through a PMOS mirror, ramped together
* the dc values set the operating point of op and ac, the ramps start at 0 in tran
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ireference mirror 0 dc 100u pwl(0 0 {ramp} 100u)
xreference mirror mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=2 mm_ok=0
xreference_copy iref mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=2 mm_ok=0

xdut iref vtail_core vtail_core1 vtail_inj vtail_amp vinj vvar vbank vsink vdd 0 bias_mirror

* ac current injection at the driver side of each probe
ibankinject 0 xdut.bankdrain dc 0 ac 0
ivarinject 0 xdut.vardrain dc 0 ac 0
itailinject 0 xdut.bias dc 0 ac 0

* tail copies, every tail on its line, drains held near the real tail nodes
xcore2_copy core_drain vtail_core 0 0 sg13_lv_nmos w=176u l=0.25u ng=176 mm_ok=0
xcore3_copy core_drain vtail_core 0 0 sg13_lv_nmos w=176u l=0.25u ng=176 mm_ok=0
vcore_copy core_drain 0 0.5
xcore1_copy core1_drain vtail_core1 0 0 sg13_lv_nmos w=176u l=0.25u ng=176 mm_ok=0
vcore1_copy core1_drain 0 0.5
xinj1_copy inj_drain vtail_inj 0 0 sg13_lv_nmos w=28u l=0.25u ng=28 mm_ok=0
xinj2_copy inj_drain vtail_inj 0 0 sg13_lv_nmos w=28u l=0.25u ng=28 mm_ok=0
xinj3_copy inj_drain vtail_inj 0 0 sg13_lv_nmos w=28u l=0.25u ng=28 mm_ok=0
vinj_copy inj_drain 0 0.25
xamp1_copy amp_drain vtail_amp 0 0 sg13_lv_nmos w=46u l=0.25u ng=46 mm_ok=0
xamp2_copy amp_drain vtail_amp 0 0 sg13_lv_nmos w=46u l=0.25u ng=46 mm_ok=0
xamp3_copy amp_drain vtail_amp 0 0 sg13_lv_nmos w=46u l=0.25u ng=46 mm_ok=0
vamp_copy amp_drain 0 0.35
xsink_copy sink_drain vsink 0 0 sg13_lv_nmos w=336u l=0.25u ng=168 mm_ok=0
vsink_copy sink_drain 0 0.33

* varactor gate networks of one tank side, tank node at ac ground on vdd
.subckt varactor_gates tank vphase vcoarse vvar vbank vss
xfine_cap tank fine_gate cap_cmim w=6.7e-6 l=14.1e-6 m=1
xfine_feed fine_gate vvar vss rppd w=1e-6 l=18e-6 m=1 b=0
xfine vphase fine_gate vphase vss sg13_lv_nmos w=10.5u l=0.25u ng=7 mm_ok=0
xcoarse_cap tank coarse_gate cap_cmim w=27.0e-6 l=27.0e-6 m=1
xcoarse_feed coarse_gate vbank vss rppd w=1e-6 l=7.5e-6 m=1 b=0
xcoarse vcoarse coarse_gate vcoarse vss sg13_lv_nmos w=120u l=0.25u ng=60 mm_ok=0
.ends varactor_gates

* three cores, two sides each, controls at mid-range
xgates1p vdd vphase vcoarse vvar vbank 0 varactor_gates
xgates1n vdd vphase vcoarse vvar vbank 0 varactor_gates
xgates2p vdd vphase vcoarse vvar vbank 0 varactor_gates
xgates2n vdd vphase vcoarse vvar vbank 0 varactor_gates
xgates3p vdd vphase vcoarse vvar vbank 0 varactor_gates
xgates3n vdd vphase vcoarse vvar vbank 0 varactor_gates
vphase vphase 0 0.4
vcoarse vcoarse 0 0.6

.control
* final currents and feed margin at full supply
op
let tailfeed_margin_v = @n.xdut.xmtailfeed.nsg13_lv_nmos[vds] - @n.xdut.xmtailfeed.nsg13_lv_nmos[vdss]
echo "tailfeed_margin_v = $&tailfeed_margin_v"
let core_final = i(vcore_copy)
let core1_final = i(vcore1_copy)
let inj_final = i(vinj_copy)
let amp_final = i(vamp_copy)
let sink_final = i(vsink_copy)
set final_plot = $curplot

* tian's method: T = (tv ti - 1) / (tv + ti + 2), positive at dc for negative feedback
* tv = -v(driver) / v(gate) with 1 V in the probe, ti = (1 - i(probe)) / i(probe) with 1 A into the driver side
* a scratch run on a two-pole loop of known gain returned that gain with its sign

* follower loops
* a loop gain below 1 at every frequency has no crossover and cannot reach -1
* its margin is then printed as 180, the largest a crossover can have
foreach name bank var
  alter @v.xdut.v{$name}loop[acmag]=1
  ac dec 50 100 10g
  let tv = -v(xdut.{$name}drain) / v(xdut.{$name}shuntgate)
  set voltage_plot = $curplot
  alter @v.xdut.v{$name}loop[acmag]=0
  alter @i{$name}inject[acmag]=1
  ac dec 50 100 10g
  alter @i{$name}inject[acmag]=0
  let ti = (1 - i(v.xdut.v{$name}loop)) / i(v.xdut.v{$name}loop)
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain = abs(loop)
  let phase = 180 / pi * cph(loop)
  let dc_gain = gain[0]
  echo "{$name}_loop_dc_gain = $&dc_gain"
  if vecmax(gain) lt 1
    echo "{$name} loop gain stays below 0 dB, no crossover, margin printed as 180"
    let margin = 180
    echo "{$name}_loop_pm_deg = $&margin"
  else
    if gain[length(gain) - 1] lt 1
      meas ac {$name}_loop_crossover when gain=1 cross=last
      meas ac {$name}_loop_phase find phase at={$name}_loop_crossover
      let margin = 180 + {$name}_loop_phase
      echo "{$name}_loop_pm_deg = $&margin"
    else
      echo "{$name} loop gain is above 0 dB at 10 GHz, no margin printed"
    end
  end
end

* tail loop, positive feedback, so its gain is negative at low frequency
alter @v.xdut.vtailloop[acmag]=1
ac dec 10 100 1meg
let tv = -v(xdut.bias) / v(xdut.feedcascodegate)
set voltage_plot = $curplot
alter @v.xdut.vtailloop[acmag]=0
alter @itailinject[acmag]=1
ac dec 10 100 1meg
alter @itailinject[acmag]=0
let ti = (1 - i(v.xdut.vtailloop)) / i(v.xdut.vtailloop)
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain = abs(loop)
let real_part = real(loop)
meas ac tail_loop_gain find gain at=1k
meas ac tail_loop_real find real_part at=1k

* start-up, every tail as a fraction of its current at full supply
save i(vcore_copy) i(vcore1_copy) i(vinj_copy) i(vamp_copy) i(vsink_copy)
tran 1n 1u 0 2n
let core = i(vcore_copy) / {$final_plot}.core_final
let core1 = i(vcore1_copy) / {$final_plot}.core1_final
let inj = i(vinj_copy) / {$final_plot}.inj_final
let amp = i(vamp_copy) / {$final_plot}.amp_final
let sink = i(vsink_copy) / {$final_plot}.sink_final
meas tran tail_core_slow_ramp find core at=1u
meas tran tail_core1_slow_ramp find core1 at=1u
meas tran tail_inj_slow_ramp find inj at=1u
meas tran tail_amp_slow_ramp find amp at=1u
meas tran tail_sink_slow_ramp find sink at=1u
let fractions = vector(5)
let fractions[0] = tail_core_slow_ramp
let fractions[1] = tail_core1_slow_ramp
let fractions[2] = tail_inj_slow_ramp
let fractions[3] = tail_amp_slow_ramp
let fractions[4] = tail_sink_slow_ramp
let tail_slow_ramp_min = vecmin(fractions)
echo "tail_slow_ramp_min = $&tail_slow_ramp_min"

alterparam ramp=1n
reset
save i(vcore_copy) i(vcore1_copy) i(vinj_copy) i(vamp_copy) i(vsink_copy)
tran 10p 100n 0 20p
let core = i(vcore_copy) / {$final_plot}.core_final
let core1 = i(vcore1_copy) / {$final_plot}.core1_final
let inj = i(vinj_copy) / {$final_plot}.inj_final
let amp = i(vamp_copy) / {$final_plot}.amp_final
let sink = i(vsink_copy) / {$final_plot}.sink_final
meas tran tail_core_fast_ramp find core at=1n
meas tran tail_core1_fast_ramp find core1 at=1n
meas tran tail_inj_fast_ramp find inj at=1n
meas tran tail_amp_fast_ramp find amp at=1n
meas tran tail_sink_fast_ramp find sink at=1n
let fractions = vector(5)
let fractions[0] = tail_core_fast_ramp
let fractions[1] = tail_core1_fast_ramp
let fractions[2] = tail_inj_fast_ramp
let fractions[3] = tail_amp_fast_ramp
let fractions[4] = tail_sink_fast_ramp
let tail_fast_ramp_min = vecmin(fractions)
echo "tail_fast_ramp_min = $&tail_fast_ramp_min"

* time after which each tail stays at 0.9 of its final current or above
* a tail still below 0.9 at 100 ns reads 100
let tail_core_fast_settle_ns = 1e9 * vecmax(time * (core lt 0.9))
let tail_core1_fast_settle_ns = 1e9 * vecmax(time * (core1 lt 0.9))
let tail_inj_fast_settle_ns = 1e9 * vecmax(time * (inj lt 0.9))
let tail_amp_fast_settle_ns = 1e9 * vecmax(time * (amp lt 0.9))
let tail_sink_fast_settle_ns = 1e9 * vecmax(time * (sink lt 0.9))
echo "tail_core_fast_settle_ns = $&tail_core_fast_settle_ns"
echo "tail_core1_fast_settle_ns = $&tail_core1_fast_settle_ns"
echo "tail_inj_fast_settle_ns = $&tail_inj_fast_settle_ns"
echo "tail_amp_fast_settle_ns = $&tail_amp_fast_settle_ns"
echo "tail_sink_fast_settle_ns = $&tail_sink_fast_settle_ns"
.endc
.end
