v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master, 100 uA, the unit every tail copies (1u/0.25u fingers, 25 uA each)} -120 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -280 0 0 {name=Mmaster l=0.25u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -310 0 0 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} -120 -280 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} -80 -250 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -280 0 0 {name=l4 sig_type=std_logic lab=vss}
T {start-up: iref alone would charge the tail gates and their lines in tens of ns} 80 -380 0 0 0.25 0.25 {}
T {pull-up onto the master gate while kick is high} 80 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -280 0 0 {name=Mstart l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -310 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -280 0 0 {name=l6 sig_type=std_logic lab=kick}
C {lab_pin.sym} 120 -250 0 0 {name=l7 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 -280 0 0 {name=l8 sig_type=std_logic lab=vss}
T {47 kohm, 25 uA at most} 200 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 220 -280 0 0 {name=Rkick w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -310 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -250 0 0 {name=l10 sig_type=std_logic lab=kick}
T {sense, weak so that kick stays high until the master gate is close to its final value} 300 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -280 0 0 {name=Msense l=0.25u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -310 0 0 {name=l11 sig_type=std_logic lab=kick}
C {lab_pin.sym} 300 -280 0 0 {name=l12 sig_type=std_logic lab=bias}
C {lab_pin.sym} 340 -250 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -280 0 0 {name=l14 sig_type=std_logic lab=vss}
T {one gate line per block, 100 ohm and 0.15 pF, so that 16 GHz on one block's tail gate stays off the others} -120 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=Rcore w=4e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 0 {name=l15 sig_type=std_logic lab=bias}
C {lab_pin.sym} -100 -70 0 0 {name=l16 sig_type=std_logic lab=vtail_core}
C {sg13g2_pr/cap_cmim.sym} -20 -100 0 0 {name=Ccore model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -130 0 0 {name=l17 sig_type=std_logic lab=vtail_core}
C {lab_pin.sym} -20 -70 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 80 -100 0 0 {name=Rinj w=4e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -130 0 0 {name=l19 sig_type=std_logic lab=bias}
C {lab_pin.sym} 80 -70 0 0 {name=l20 sig_type=std_logic lab=vtail_inj}
C {sg13g2_pr/cap_cmim.sym} 160 -100 0 0 {name=Cinj model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -130 0 0 {name=l21 sig_type=std_logic lab=vtail_inj}
C {lab_pin.sym} 160 -70 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 -100 0 0 {name=Ramp w=4e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -130 0 0 {name=l23 sig_type=std_logic lab=bias}
C {lab_pin.sym} 260 -70 0 0 {name=l24 sig_type=std_logic lab=vtail_amp}
C {sg13g2_pr/cap_cmim.sym} 340 -100 0 0 {name=Camp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 0 {name=l25 sig_type=std_logic lab=vtail_amp}
C {lab_pin.sym} 340 -70 0 0 {name=l26 sig_type=std_logic lab=vss}
T {injection gate bias, 0.8 V from a 2 kohm feed, keeps 0.15 V on the injection tail at slow_cold} -120 20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 100 0 0 {name=Rinjtop w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 70 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 130 0 0 {name=l28 sig_type=std_logic lab=vinj}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Minjdiode l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l29 sig_type=std_logic lab=vinj}
C {lab_pin.sym} -20 100 0 0 {name=l30 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 20 130 0 0 {name=l31 sig_type=std_logic lab=injfoot}
C {lab_pin.sym} 20 100 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=Rinjfoot w=2e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l33 sig_type=std_logic lab=injfoot}
C {lab_pin.sym} 100 130 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 100 0 0 {name=Cvinj model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 70 0 0 {name=l35 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 180 130 0 0 {name=l36 sig_type=std_logic lab=vss}
T {fine varactor gate bias: iref through 4.2 kohm lifts the master gate by 0.42 V, so vvar follows the threshold} -120 380 0 0 0.25 0.25 {}
T {and the fine C-V step sits near vphase = 0.55 V at every corner. The iref pin sits at vvar.} -120 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 480 0 0 {name=Rshift w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 450 0 0 {name=l47 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 510 0 0 {name=l48 sig_type=std_logic lab=bias}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=Rvar w=4e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l51 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 510 0 0 {name=l52 sig_type=std_logic lab=vvar}
C {sg13g2_pr/cap_cmim.sym} 100 480 0 0 {name=Cvvar model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 450 0 0 {name=l53 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 100 510 0 0 {name=l54 sig_type=std_logic lab=vss}
T {coarse bank gate bias, 0.82 vdd from a 1 kohm divider. The supply ramp couples 6.6 pF of bank onto it, which iref could} -120 580 0 0 0.25 0.25 {}
T {not drain in under 50 ns. The coarse tune is trimmed per corner, so the supply dependence of its step is taken up there.} -120 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 680 0 0 {name=Rbanktop w=4e-6 l=18.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 650 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 710 0 0 {name=l62 sig_type=std_logic lab=vbank}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=Rbankfoot w=1e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 650 0 0 {name=l63 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 0 710 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 680 0 0 {name=Cvbank model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 650 0 0 {name=l65 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 100 710 0 0 {name=l66 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=vtail_core}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vtail_inj}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=vtail_amp}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vinj}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vvar}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=vbank}
C {iopin.sym} -400 -180 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=vss}
