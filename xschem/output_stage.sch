v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=sum}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -220 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=R1 w=15e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l2 sig_type=std_logic lab=sum}
T {57 ohm, drops 0.33 V at 5.8 mA so the pair
sees at most 0.62 V forward base-collector} -160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l4 sig_type=std_logic lab=base}
T {0.94 pF against about 30 fF at the base} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -250 0 0 {name=R2 w=1e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l6 sig_type=std_logic lab=base}
T {3 kohm, base about 30 mV below vdd} 240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {nx=10, 2.9 ohm emitter resistance
against the 50 ohm load} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M1 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 0 {name=l11 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 300 200 0 0 {name=l12 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 340 230 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 200 0 0 {name=l14 sig_type=std_logic lab=vss}
T {30 x M2, 3.4 mA at slow_cold with 0.19 V on emit.
unlike the 60 ohm pull-down it replaces, it does not
load out (1.1 dB more at slow_hot)} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l15 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 780 200 0 0 {name=l16 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 820 230 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {diode for M1, same 2 um fingers} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=sink}
T {2 kohm, 0.24 mA into M2 at tt} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l21 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l22 sig_type=std_logic lab=vss}
T {1.35 pF holds the sink gate still
against the 24 GHz on emit} 1140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l23 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l24 sig_type=std_logic lab=out}
T {0.25 pF on purpose. with the 50 ohm load it is a
13 GHz high-pass that buys 2.7 dB of 8 GHz rejection
for 0.8 dB of 24 GHz} 540 -60 0 0 0.2 0.2 {}
