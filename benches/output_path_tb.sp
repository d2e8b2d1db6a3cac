output path block bench: three amplifiers and the output stage driven at 8 GHz, 120 degrees apart
* tank_impedance stands for the tank as seen at 24 GHz (about 18 ohm per side)
.param swing=0.27 tank_impedance=20 error_deg=0

* supplies and reference current ramp together
* the bias mirror has its own supply, so that amp_supply_ma is the output path alone
vsupply vdd 0 pwl(0 0 1n {vdd})
vbiassupply vddbias 0 pwl(0 0 1n {vdd})
iref vddbias iref pwl(0 0 1n 100u)
riref vddbias iref 1meg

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

* bias
xbias iref vtail_core vtail_core1 vtail_inj vtail_amp vinj vvar vbank vddbias 0 bias_mirror

* output path
xamp1 p1 n1 sum vtail_amp vdd 0 output_amplifier
xamp2 p2 n2 sum vtail_amp vdd 0 output_amplifier
xamp3 p3 n3 sum vtail_amp vdd 0 output_amplifier
xoutput sum out vdd 0 output_stage
rload out 0 50

* estimated wire loads, as in phase_shifter
cwire_sum sum 0 20f
cwire_out out 0 15f

.control
save out vsupply#branch

* spectrum over the last 5 ns, 40 whole cycles of 8 GHz
* the AC-coupled bases settle slowly, and at slow_cold the 16 GHz rejection still rises
* by 2 dB after 30 ns, so the window starts at 35 ns
* linearize puts the samples on a 1 ps grid, so the window is indices 35000 to 39999
let first = 35000
let last = 39999

* spacing exactly 120 degrees
tran 1p 40n 0 1p
linearize out vsupply#branch
let t = time[first,last]
let w = out[first,last]
let c24 = mean(w * cos(2 * pi * 24e9 * t))
let s24 = mean(w * sin(2 * pi * 24e9 * t))
let amplitude24 = 2 * sqrt(c24^2 + s24^2)
let pout_dbm = 10 * log10(amplitude24^2 / 2 / 50 / 1e-3)
let amp_supply_ma = -mean(vsupply#branch[first,last]) * 1e3
print pout_dbm amp_supply_ma

* core 3 off by 3 degrees
alterparam error_deg=3
reset
tran 1p 40n 0 1p
linearize out vsupply#branch
let t = time[first,last]
let w = out[first,last]
let c8 = mean(w * cos(2 * pi * 8e9 * t))
let s8 = mean(w * sin(2 * pi * 8e9 * t))
let c16 = mean(w * cos(2 * pi * 16e9 * t))
let s16 = mean(w * sin(2 * pi * 16e9 * t))
let c24 = mean(w * cos(2 * pi * 24e9 * t))
let s24 = mean(w * sin(2 * pi * 24e9 * t))
let reject_8g_db = 10 * log10((c24^2 + s24^2) / (c8^2 + s8^2))
let reject_16g_db = 10 * log10((c24^2 + s24^2) / (c16^2 + s16^2))
let pout_3deg_dbm = 10 * log10((2 * sqrt(c24^2 + s24^2))^2 / 2 / 50 / 1e-3)
print reject_8g_db reject_16g_db pout_3deg_dbm
.endc
.end
