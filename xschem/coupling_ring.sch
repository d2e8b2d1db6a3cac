v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 1 {name=p1 lab=p1}
C {iopin.sym} -400 -320 0 1 {name=p2 lab=n1}
C {iopin.sym} -400 -280 0 1 {name=p3 lab=p2}
C {iopin.sym} -400 -240 0 1 {name=p4 lab=n2}
C {iopin.sym} -400 -200 0 1 {name=p5 lab=p3}
C {iopin.sym} -400 -160 0 1 {name=p6 lab=n3}
C {iopin.sym} -400 -120 0 1 {name=p7 lab=vss}
T {each core drives the opposite-polarity node of the next core, which makes the in-phase mode the lossier one} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=2e-6 l=35e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=n2}
T {125 ohm gives 8 mS per node in the 120-degree mode and 32 mS in phase, 2 um wide for the 2.4 mA peak} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=R2 w=2e-6 l=35e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=p2}
T {as R1} 350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=R3 w=2e-6 l=35e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=p2}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=n3}
T {as R1} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 0 0 0 {name=R4 w=2e-6 l=35e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=p3}
T {as R1} 950 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=R5 w=2e-6 l=35e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=n1}
T {as R1} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 0 0 0 {name=R6 w=2e-6 l=35e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=p1}
T {as R1} 1550 -60 0 0 0.2 0.2 {}
