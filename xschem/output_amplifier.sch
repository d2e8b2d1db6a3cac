v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -600 -220 0 0 {name=p3 lab=sum}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=vtail}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=vgate}
C {devices/iopin.sym} -600 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l2 sig_type=std_logic lab=gp}
T {0.94 pF, the gate keeps 0.26 V
of the 0.3 V tank swing} -360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l4 sig_type=std_logic lab=gn}
T {same as C1} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=R1 w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 70 0 0 {name=l5 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -400 130 0 0 {name=l6 sig_type=std_logic lab=vgate}
T {5 kohm, 0.2 mS on the tank,
5 ns time constant with C1} -360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R2 w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l7 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 400 130 0 0 {name=l8 sig_type=std_logic lab=vgate}
T {same as R1} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l9 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 0 330 0 0 {name=l10 sig_type=std_logic lab=vss}
T {0.6 pF, ac ground for R1 and R2} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l11 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -220 0 0 0 {name=l12 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -180 30 0 0 {name=l13 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -180 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {40u gives the most 24 GHz on sum:
wider adds drain cap, narrower
switches softer} -160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l15 sig_type=std_logic lab=dum}
C {devices/lab_pin.sym} 180 0 0 0 {name=l16 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l17 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 220 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {same as M1} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R3 w=15e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l20 sig_type=std_logic lab=dum}
T {33 ohm, not a 100 ohm copy: this drain
must stay as quiet at 8 GHz as sum,
so inp and inn load the tank alike} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.25u w=120u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {3 mA copy of the 100 uA master,
ng = 4 x 30} 40 240 0 0 0.2 0.2 {}
