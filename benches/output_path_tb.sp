output path block bench: three amplifiers and the output stage driven at 8 GHz, 120 degrees apart
.include "$ROOT/spice/output_path.spice"

* tank_impedance stands for the tank as seen at 24 GHz (about 18 ohm per side)
.param swing=0.27 tank_impedance=20 error_deg=0

* supplies and reference current, on from the start
* the bias mirror has its own supply, so that path_supply_ma is the output path alone
vsupply vdd 0 {vdd}
vbiassupply vddbias 0 {vdd}
iref vddbias iref 100u

* cores
* each side swings swing about vdd, as a tank node does, and core 3 carries the spacing error
vcorep1 drivep1 0 sin({vdd} {swing} 8g 0 0 0)
vcoren1 driven1 0 sin({vdd} {swing} 8g 0 0 180)
vcorep2 drivep2 0 sin({vdd} {swing} 8g 0 0 120)
vcoren2 driven2 0 sin({vdd} {swing} 8g 0 0 300)
vcorep3 drivep3 0 sin({vdd} {swing} 8g 0 0 {240 + error_deg})
vcoren3 driven3 0 sin({vdd} {swing} 8g 0 0 {60 + error_deg})
rcorep1 drivep1 p1 {tank_impedance}
rcoren1 driven1 n1 {tank_impedance}
rcorep2 drivep2 p2 {tank_impedance}
rcoren2 driven2 n2 {tank_impedance}
rcorep3 drivep3 p3 {tank_impedance}
rcoren3 driven3 n3 {tank_impedance}

* bias and the path under test
xbias iref vtail_core vtail_core1 vtail_inj vtail_amp vinj vvar vbank vsink vddbias 0 bias_mirror
xpath p1 n1 p2 n2 p3 n3 out vtail_amp vsink vdd 0 output_path
rload out 0 50
cwire_out out 0 15f

* admittance probe, a 1 A ac current into the sum node
isum 0 xpath.sum dc 0 ac 1

.control
* admittance of the sum node with every device at its operating point
op
let sink_ma = 1e3 * @n.xpath.xoutput.xmsink.nsg13_lv_nmos[ids]
let sink_margin_v = @n.xpath.xoutput.xmsink.nsg13_lv_nmos[vds] - @n.xpath.xoutput.xmsink.nsg13_lv_nmos[vdss]
echo "sink_ma = $&sink_ma"
echo "sink_margin_v = $&sink_margin_v"
ac lin 991 1g 100g
let conductance = real(1 / v(xpath.sum))
let sum_conductance_min_ms = 1e3 * vecmin(conductance)
let magnitude = abs(v(xpath.sum))
meas ac sum_24g_ohm find magnitude at=24g

* resonance and loaded q from the half-power band of the impedance
let peak = vecmax(magnitude)
let inside = magnitude >= peak / sqrt(2)
let sum_resonance_ghz = vecmax(real(frequency) * (magnitude >= peak)) / 1e9
let sum_loaded_q = sum_resonance_ghz * 1e9 / (vecmax(real(frequency) * inside) - vecmin(real(frequency) + 1e12 * (1 - inside)))
meas ac sum_16g_ohm find magnitude at=16g
meas ac sum_8g_ohm find magnitude at=8g
echo "sum_conductance_min_ms = $&sum_conductance_min_ms"
echo "sum_resonance_ghz = $&sum_resonance_ghz"
echo "sum_loaded_q = $&sum_loaded_q"

save out vsupply#branch xpath.sum xpath.xamp1.src xpath.xamp2.src xpath.xamp3.src

* spacing exactly 120 degrees
* the ac-coupled bases drift for some 30 ns after the start, and the 16 GHz residual with them:
* at slow_cold its rejection reads 32 dB at 20 ns, 44 dB at 40 ns and 45 dB at 60 ns
tran 1p 40n 0 1p
linearize out vsupply#branch xpath.sum xpath.xamp1.src xpath.xamp2.src xpath.xamp3.src

* the last 5 ns, 40 whole cycles of 8 GHz, on the 1 ps grid of linearize
let first = 35000
let last = 39999
let t = time[first,last]
let w = out[first,last]
let pout_dbm = 10 * log10((2 * sqrt(mean(w * cos(2 * pi * 24e9 * t))^2 + mean(w * sin(2 * pi * 24e9 * t))^2))^2 / 2 / 50 / 1e-3)
let path_supply_ma = -mean(vsupply#branch[first,last]) * 1e3
let s = v(xpath.sum)[first,last]
let sum_24g_v = 2 * sqrt(mean(s * cos(2 * pi * 24e9 * t))^2 + mean(s * sin(2 * pi * 24e9 * t))^2)

* collector-emitter voltage of the sum-side npn of each amplifier
let vce1 = vecmin(s - v(xpath.xamp1.src)[first,last])
let vce2 = vecmin(s - v(xpath.xamp2.src)[first,last])
let vce3 = vecmin(s - v(xpath.xamp3.src)[first,last])
let pair_vce_min_v = vecmin(vce1 * unitvec(1))
if vce2 < pair_vce_min_v
  let pair_vce_min_v = vce2
end
if vce3 < pair_vce_min_v
  let pair_vce_min_v = vce3
end
echo "pout_dbm = $&pout_dbm"
echo "path_supply_ma = $&path_supply_ma"
echo "sum_24g_v = $&sum_24g_v"
echo "pair_vce_min_v = $&pair_vce_min_v"

* core 3 off by 3 degrees
alterparam error_deg=3
reset
tran 1p 40n 0 1p
linearize out
let first = 35000
let last = 39999
let t = time[first,last]
let w = out[first,last]
let a8 = mean(w * cos(2 * pi * 8e9 * t))^2 + mean(w * sin(2 * pi * 8e9 * t))^2
let a16 = mean(w * cos(2 * pi * 16e9 * t))^2 + mean(w * sin(2 * pi * 16e9 * t))^2
let a24 = mean(w * cos(2 * pi * 24e9 * t))^2 + mean(w * sin(2 * pi * 24e9 * t))^2
let reject_8g_db = 10 * log10(a24 / a8)
let reject_16g_db = 10 * log10(a24 / a16)
let pout_3deg_dbm = 10 * log10(4 * a24 / 2 / 50 / 1e-3)
echo "reject_8g_db = $&reject_8g_db"
echo "reject_16g_db = $&reject_16g_db"
echo "pout_3deg_dbm = $&pout_3deg_dbm"
.endc
.end
