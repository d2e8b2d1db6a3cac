v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {termination, 50 ohm within 1 % at tt} -120 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} -100 -200 0 0 {name=Rterm w=4e-6 l=27.3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l1 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} -100 -170 0 0 {name=l2 sig_type=std_logic lab=vss}
T {ac coupling, 0.6 pF (33 ohm at 8 GHz) against the wide pair's gate} 20 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 40 -200 0 0 {name=Cin model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -230 0 0 {name=l3 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 40 -170 0 0 {name=l4 sig_type=std_logic lab=g1}
T {gate bias feeds, 3.3 kohm, 2 ns with the 0.6 pF capacitors} 160 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 180 -200 0 0 {name=Rbias1 w=0.5e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -230 0 0 {name=l5 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 180 -170 0 0 {name=l6 sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} 260 -200 0 0 {name=Rbias2 w=0.5e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -230 0 0 {name=l7 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 260 -170 0 0 {name=l8 sig_type=std_logic lab=g2}
C {sg13g2_pr/cap_cmim.sym} 340 -200 0 0 {name=Cgnd1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l9 sig_type=std_logic lab=g2}
C {lab_pin.sym} 340 -170 0 0 {name=l10 sig_type=std_logic lab=vss}
T {injecting pair, about 0.28 mA per node at 8 GHz from -5 dBm} -120 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=Minp l=0.13u w=28u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} -120 0 0 0 {name=l12 sig_type=std_logic lab=g1}
C {lab_pin.sym} -80 30 0 0 {name=l13 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -80 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Minn l=0.13u w=28u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 20 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {tail 0.7 mA, 28 fingers of the mirror unit, for a ring lock range of 70 MHz or more at slow_hot} 100 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=Mtail1 l=0.25u w=28u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l19 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 80 0 0 0 {name=l20 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 120 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {dummy pair on core 2, same loading and current as core 1} -120 140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 240 0 0 {name=Rbias3 w=0.5e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 210 0 0 {name=l23 sig_type=std_logic lab=vinj}
C {lab_pin.sym} -100 270 0 0 {name=l24 sig_type=std_logic lab=gd2}
C {sg13g2_pr/cap_cmim.sym} -20 240 0 0 {name=Cgnd2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 210 0 0 {name=l25 sig_type=std_logic lab=gd2}
C {lab_pin.sym} -20 270 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=Mdum2p l=0.13u w=28u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 0 {name=l27 sig_type=std_logic lab=p2}
C {lab_pin.sym} 80 240 0 0 {name=l28 sig_type=std_logic lab=gd2}
C {lab_pin.sym} 120 270 0 0 {name=l29 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 120 240 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=Mdum2n l=0.13u w=28u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 180 240 0 0 {name=l32 sig_type=std_logic lab=gd2}
C {lab_pin.sym} 220 270 0 0 {name=l33 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 220 240 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=Mtail2 l=0.25u w=28u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l35 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 280 240 0 0 {name=l36 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 320 270 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l38 sig_type=std_logic lab=vss}
T {dummy pair on core 3} -120 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 480 0 0 {name=Rbias4 w=0.5e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 450 0 0 {name=l39 sig_type=std_logic lab=vinj}
C {lab_pin.sym} -100 510 0 0 {name=l40 sig_type=std_logic lab=gd3}
C {sg13g2_pr/cap_cmim.sym} -20 480 0 0 {name=Cgnd3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l41 sig_type=std_logic lab=gd3}
C {lab_pin.sym} -20 510 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=Mdum3p l=0.13u w=28u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 0 {name=l43 sig_type=std_logic lab=p3}
C {lab_pin.sym} 80 480 0 0 {name=l44 sig_type=std_logic lab=gd3}
C {lab_pin.sym} 120 510 0 0 {name=l45 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 120 480 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=Mdum3n l=0.13u w=28u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l47 sig_type=std_logic lab=n3}
C {lab_pin.sym} 180 480 0 0 {name=l48 sig_type=std_logic lab=gd3}
C {lab_pin.sym} 220 510 0 0 {name=l49 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 220 480 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=Mtail3 l=0.25u w=28u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l51 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 280 480 0 0 {name=l52 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 320 510 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 480 0 0 {name=l54 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=ref_in}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=p1}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=n1}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=p2}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=n2}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=p3}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=n3}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vtail}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vinj}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=vss}
