v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 1 {name=p1 lab=p}
C {iopin.sym} -400 -320 0 1 {name=p2 lab=n}
C {iopin.sym} -400 -280 0 1 {name=p3 lab=vtail}
C {iopin.sym} -400 -240 0 1 {name=p4 lab=vphase}
C {iopin.sym} -400 -200 0 1 {name=p5 lab=vcoarse}
C {iopin.sym} -400 -160 0 1 {name=p6 lab=vvar}
C {iopin.sym} -400 -120 0 1 {name=p7 lab=vbank}
C {iopin.sym} -400 -80 0 1 {name=p8 lab=vss}
T {pair and tail} -20 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=p}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=n}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=source}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {gm 16 mS at 2.2 mA, 1.6x the 120-degree loss and 0.45x the in-phase loss} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=n}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=p}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=source}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {as M1, own instance for mismatch} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M3 l=0.25u w=176u ng=176 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l9 sig_type=std_logic lab=source}
C {lab_pin.sym} 180 300 0 1 {name=l10 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {44x the master, 176 unit fingers (1u/0.25u) for 4.4 mA} 250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=p}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=n}
T {2.4 um square across the tank keeps vcoarse near mid-range under the wide injection pair and fine bank} 850 -60 0 0 0.2 0.2 {}
T {fine bank} -20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C2 model=cap_cmim w=6.7e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l15 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 730 0 0 {name=l16 sig_type=std_logic lab=fine_gate_p}
T {143 fF, 4.4x the varactor, so the gate sees most of the swing} 50 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=R1 w=1e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=l17 sig_type=std_logic lab=fine_gate_p}
C {lab_pin.sym} 200 730 0 0 {name=l18 sig_type=std_logic lab=vvar}
T {4.7 k costs 0.17 mS at the tank} 250 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M4 l=0.25u w=10.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l19 sig_type=std_logic lab=vphase}
C {lab_pin.sym} 380 700 0 1 {name=l20 sig_type=std_logic lab=fine_gate_p}
C {lab_pin.sym} 420 730 0 0 {name=l21 sig_type=std_logic lab=vphase}
C {lab_pin.sym} 420 700 0 0 {name=l22 sig_type=std_logic lab=vss}
T {10.5 um for about +-61 MHz over vphase, so the +-130 degree ends of the widest lock range lie inside with 5 MHz to spare; l=0.25u to limit channel loss} 450 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=C3 model=cap_cmim w=6.7e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l23 sig_type=std_logic lab=n}
C {lab_pin.sym} 800 730 0 0 {name=l24 sig_type=std_logic lab=fine_gate_n}
T {as C2} 850 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=R2 w=1e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 670 0 0 {name=l25 sig_type=std_logic lab=fine_gate_n}
C {lab_pin.sym} 1000 730 0 0 {name=l26 sig_type=std_logic lab=vvar}
T {as R1} 1050 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M5 l=0.25u w=10.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l27 sig_type=std_logic lab=vphase}
C {lab_pin.sym} 1180 700 0 1 {name=l28 sig_type=std_logic lab=fine_gate_n}
C {lab_pin.sym} 1220 730 0 0 {name=l29 sig_type=std_logic lab=vphase}
C {lab_pin.sym} 1220 700 0 0 {name=l30 sig_type=std_logic lab=vss}
T {as M4} 1250 640 0 0 0.2 0.2 {}
T {coarse bank} -20 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C4 model=cap_cmim w=27.0e-6 l=27.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l31 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 1130 0 0 {name=l32 sig_type=std_logic lab=coarse_gate_p}
T {1.1 pF, 3x the varactor} 50 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=R3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 0 {name=l33 sig_type=std_logic lab=coarse_gate_p}
C {lab_pin.sym} 200 1130 0 0 {name=l34 sig_type=std_logic lab=vbank}
T {2 k so the gate recovers from the supply step in 3 ns, 0.3 mS at the tank} 250 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M6 l=0.25u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l35 sig_type=std_logic lab=vcoarse}
C {lab_pin.sym} 380 1100 0 1 {name=l36 sig_type=std_logic lab=coarse_gate_p}
C {lab_pin.sym} 420 1130 0 0 {name=l37 sig_type=std_logic lab=vcoarse}
C {lab_pin.sym} 420 1100 0 0 {name=l38 sig_type=std_logic lab=vss}
T {7.2 to 8.8 GHz over vcoarse} 450 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1100 0 0 {name=C5 model=cap_cmim w=27.0e-6 l=27.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l39 sig_type=std_logic lab=n}
C {lab_pin.sym} 800 1130 0 0 {name=l40 sig_type=std_logic lab=coarse_gate_n}
T {as C4} 850 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1100 0 0 {name=R4 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l41 sig_type=std_logic lab=coarse_gate_n}
C {lab_pin.sym} 1000 1130 0 0 {name=l42 sig_type=std_logic lab=vbank}
T {as R3} 1050 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M7 l=0.25u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l43 sig_type=std_logic lab=vcoarse}
C {lab_pin.sym} 1180 1100 0 1 {name=l44 sig_type=std_logic lab=coarse_gate_n}
C {lab_pin.sym} 1220 1130 0 0 {name=l45 sig_type=std_logic lab=vcoarse}
C {lab_pin.sym} 1220 1100 0 0 {name=l46 sig_type=std_logic lab=vss}
T {as M6} 1250 1040 0 0 0.2 0.2 {}
