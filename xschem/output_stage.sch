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
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=R1 w=15e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l2 sig_type=std_logic lab=sum}
T {100 ohm, drops 0.45 V at 4.5 mA} -160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l4 sig_type=std_logic lab=base}
T {0.94 pF against 30 fF at the base} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -250 0 0 {name=R2 w=1e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l6 sig_type=std_logic lab=base}
T {3 kohm, base 10 mV below vdd} 240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {nx=10 cuts the emitter resistance
to 2.9 ohm against a 27 ohm load} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 200 0 0 {name=R3 w=6e-6 l=51e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l11 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 320 230 0 0 {name=l12 sig_type=std_logic lab=vss}
T {60 ohm, 3 mA at slow_cold where the
emitter sits near 0.19 V} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 500 30 0 0 {name=l14 sig_type=std_logic lab=out}
T {1.9 pF, 3.5 ohm at 24 GHz} 540 40 0 0 0.2 0.2 {}
