output path harmonics bench: one amplifier driven at 8 GHz, the other two held, for the harmonics one path carries to out
.include "$ROOT/spice/output_path.spice"

* tank_impedance stands for the tank as seen at the harmonics, as in the output path bench
.param tank_impedance=20

vsupply vdd 0 {vdd}
vbiassupply vddbias 0 {vdd}
iref vddbias iref 100u

* core 1 swings swing about vdd on each side, cores 2 and 3 sit at vdd
vcorep1 drivep1 0 sin({vdd} {swing} 8g 0 0 0)
vcoren1 driven1 0 sin({vdd} {swing} 8g 0 0 180)
rcorep1 drivep1 p1 {tank_impedance}
rcoren1 driven1 n1 {tank_impedance}
rcorep2 vdd p2 {tank_impedance}
rcoren2 vdd n2 {tank_impedance}
rcorep3 vdd p3 {tank_impedance}
rcoren3 vdd n3 {tank_impedance}

xbias iref vtail_core vtail_core1 vtail_inj vtail_amp vinj vvar vbank vsink vddbias 0 bias_mirror
xpath p1 n1 p2 n2 p3 n3 out vtail_amp vsink vdd 0 output_path
rload out 0 50
cwire_out out 0 15f

.control
save p1 n1 out
tran 1p @STOP@ 0 @STEP@
let core1 = v(p1) - v(n1)
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata @DATA@ core1 out
.endc
.end
