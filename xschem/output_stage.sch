v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=sum}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=trap}
C {devices/iopin.sym} -600 -220 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=vsink}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -100 0 0 {name=p6 lab=vss}
T {sum load: the spiral to vdd is outside this cell, so sum sits at vdd in DC} -200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=Rload w=1e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l2 sig_type=std_logic lab=sum}
T {533 ohm, with Rbase and the spiral's loss a loaded Q of 3.5 to 3.9,
so the cap corners move the 24 GHz gain by less than 1 dB} -160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=Ctrap model=cap_cmim w=3.75e-6 l=3.75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l3 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -200 30 0 0 {name=l4 sig_type=std_logic lab=trap}
T {22 fF, 16 GHz with the 4.5 nH spiral on trap. a smaller spiral
would sink 16 GHz deeper but pulls the trap's parallel resonance
with the load spiral down towards 8 GHz} -160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=Ccouple model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l5 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l6 sig_type=std_logic lab=coupled}
T {0.94 pF against about 30 fF at the base} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -250 0 0 {name=Rbase w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l8 sig_type=std_logic lab=coupled}
T {1 kohm, base within 15 mV of vdd, because every mV
under the follower is sink headroom at slow_cold} 240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=Rstop w=6e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l9 sig_type=std_logic lab=coupled}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l10 sig_type=std_logic lab=base}
T {55 ohm stopper. the follower's input conductance is then
negative only below about 40 GHz (-0.6 mS at 24 GHz, fast_hot),
which the load covers, and -3.8 mS at 70 GHz without it} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 320 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {nx=6 at 4.5 mA, near the ft peak. nx=10 loaded sum with
its input capacitance and lowered the follower's gain} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=Msink l=0.25u w=336u ng=168 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 0 {name=l15 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 300 200 0 0 {name=l16 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 340 230 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {42 x the sink diode in bias_mirror, 3.6 mA at slow_cold
with 15 mV of drain margin and 5.2 mA at fast_hot} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=Csink model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l19 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 600 230 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1.35 pF holds the sink gate still
against the 24 GHz on emit} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=Cout model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l21 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l22 sig_type=std_logic lab=out}
T {0.6 pF dc block, 11 ohm at 24 GHz} 540 -60 0 0 0.2 0.2 {}
