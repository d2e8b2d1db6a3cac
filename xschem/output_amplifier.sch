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
C {devices/iopin.sym} -600 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -60 0 0 {name=p7 lab=vss}
T {bases biased from vdd, because a base at 0.9 V would leave the tail
about 20 mV at slow_cold} -560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l2 sig_type=std_logic lab=bp}
T {0.94 pF, the base keeps 98 % of the
tank swing, 4.7 ns with R1} -360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l4 sig_type=std_logic lab=bn}
T {same as C1} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=R1 w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 70 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 130 0 0 {name=l6 sig_type=std_logic lab=bp}
T {5 kohm to vdd, 0.2 mS on the tank,
base about 15 mV below vdd} -360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R2 w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 130 0 0 {name=l8 sig_type=std_logic lab=bn}
T {same as R1} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l9 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -220 0 0 0 {name=l10 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -180 30 0 0 {name=l11 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -180 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {nx=1, because the kit draws 10 % of area mismatch per npn whatever its size and
nx=4 moved the cores 8 MHz sigma together, nx=2 4 MHz. 0.55 mA per device suits nx=1} -160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 sig_type=std_logic lab=dum}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {same as Q1} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -200 0 0 {name=R3 w=4e-6 l=6.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l18 sig_type=std_logic lab=dum}
T {14 ohm keeps dum about as quiet as sum
at 8 GHz, so inp and inn load the tank alike} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.25u w=46u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {1.15 mA, 46 unit fingers of the mirror, for 0.18 V of 24 GHz on the tuned sum
load at tt and -12 dBm out at slow_hot 180 degrees from mid-range, where the follower passes 0.63} 40 240 0 0 0.2 0.2 {}
