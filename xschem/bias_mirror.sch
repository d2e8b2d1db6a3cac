v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference: iref into a long diode keeps the pin at 0.39 to 0.47 V, 0.6 V under vdd at slow_cold} -120 -360 0 0 0.25 0.25 {}
T {the feeds copy it at the same size, so the pin pair adds little to the tail sigma} -120 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -240 0 0 {name=Mpin l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -270 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -120 -240 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 -210 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -240 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -240 0 0 {name=Mtailfeed l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -270 0 0 {name=l5 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} 40 -240 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 -210 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -240 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -240 0 0 {name=Mbiasfeed l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -270 0 0 {name=l9 sig_type=std_logic lab=biasdiode}
C {lab_pin.sym} 200 -240 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 240 -210 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -240 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tail master: 36 unit fingers (1u/0.25u) at 0.9 mA, the density of the 4.4 mA core tails} -120 -120 0 0 0.25 0.25 {}
T {9 um2 of gate holds the common tail sigma near 0.8 %, in four instances so that their length draws average} -120 -100 0 0 0.25 0.25 {}
T {the cap holds the feed gate low at the ramp, so the diode settles it from below in a few ns} -120 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 20 0 0 {name=Mtaildiode l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -10 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 20 0 0 {name=l14 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} -80 50 0 0 {name=l15 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} -80 20 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 20 0 0 {name=Mtailsource l=1u w=288u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -10 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 20 0 0 {name=l18 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} 80 50 0 0 {name=l19 sig_type=std_logic lab=bias}
C {lab_pin.sym} 80 20 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 220 20 0 0 {name=Ctaildiode model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l21 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} 220 50 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 20 0 0 {name=Mmaster1 l=0.25u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -10 0 0 {name=l23 sig_type=std_logic lab=bias}
C {lab_pin.sym} 360 20 0 0 {name=l24 sig_type=std_logic lab=bias}
C {lab_pin.sym} 400 50 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 20 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 20 0 0 {name=Mmaster2 l=0.25u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -10 0 0 {name=l27 sig_type=std_logic lab=bias}
C {lab_pin.sym} 520 20 0 0 {name=l28 sig_type=std_logic lab=bias}
C {lab_pin.sym} 560 50 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 20 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=Mmaster3 l=0.25u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -10 0 0 {name=l31 sig_type=std_logic lab=bias}
C {lab_pin.sym} 680 20 0 0 {name=l32 sig_type=std_logic lab=bias}
C {lab_pin.sym} 720 50 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 20 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 20 0 0 {name=Mmaster4 l=0.25u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -10 0 0 {name=l35 sig_type=std_logic lab=bias}
C {lab_pin.sym} 840 20 0 0 {name=l36 sig_type=std_logic lab=bias}
C {lab_pin.sym} 880 50 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 20 0 0 {name=l38 sig_type=std_logic lab=vss}
T {core 1 tail: 25 uA through Rtrim drops its gate line about 5 mV for 0.95 of the other tails} -120 140 0 0 0.25 0.25 {}
T {Mtrim width sets the ratio, the core-1 line keeps the master's own matching} -120 160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 260 0 0 {name=Rtrim w=4e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 230 0 0 {name=l39 sig_type=std_logic lab=bias}
C {lab_pin.sym} -100 290 0 0 {name=l40 sig_type=std_logic lab=bias1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 260 0 0 {name=Mtrim l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 230 0 0 {name=l41 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 40 260 0 0 {name=l42 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 290 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {one gate line per output, 100 ohm and 0.15 pF, so that 16 GHz on one tail gate stays off the others} -120 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 480 0 0 {name=Rcore w=4e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 450 0 0 {name=l45 sig_type=std_logic lab=bias}
C {lab_pin.sym} -100 510 0 0 {name=l46 sig_type=std_logic lab=vtail_core}
C {sg13g2_pr/cap_cmim.sym} 60 480 0 0 {name=Ccore model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 450 0 0 {name=l47 sig_type=std_logic lab=vtail_core}
C {lab_pin.sym} 60 510 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 480 0 0 {name=Rcore1 w=4e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 450 0 0 {name=l49 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 220 510 0 0 {name=l50 sig_type=std_logic lab=vtail_core1}
C {sg13g2_pr/cap_cmim.sym} 380 480 0 0 {name=Ccore1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l51 sig_type=std_logic lab=vtail_core1}
C {lab_pin.sym} 380 510 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 540 480 0 0 {name=Rinj w=4e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 450 0 0 {name=l53 sig_type=std_logic lab=bias}
C {lab_pin.sym} 540 510 0 0 {name=l54 sig_type=std_logic lab=vtail_inj}
C {sg13g2_pr/cap_cmim.sym} 700 480 0 0 {name=Cinj model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 450 0 0 {name=l55 sig_type=std_logic lab=vtail_inj}
C {lab_pin.sym} 700 510 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 860 480 0 0 {name=Ramp w=4e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 450 0 0 {name=l57 sig_type=std_logic lab=bias}
C {lab_pin.sym} 860 510 0 0 {name=l58 sig_type=std_logic lab=vtail_amp}
C {sg13g2_pr/cap_cmim.sym} 1020 480 0 0 {name=Camp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l59 sig_type=std_logic lab=vtail_amp}
C {lab_pin.sym} 1020 510 0 0 {name=l60 sig_type=std_logic lab=vss}
T {bias copies: 100 uA at low overdrive, so that every copy works with 0.12 V at slow_cold} -120 600 0 0 0.25 0.25 {}
T {short channels keep the diode node near 0.5 pF, it settles in under 10 ns} -120 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 720 0 0 {name=Mbiasdiode l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 690 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 720 0 0 {name=l62 sig_type=std_logic lab=biasdiode}
C {lab_pin.sym} -80 750 0 0 {name=l63 sig_type=std_logic lab=biasdiode}
C {lab_pin.sym} -80 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {injection gate bias, 50 uA into a diode and 4 kohm, 0.71 to 0.83 V over the corners} -120 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 940 0 0 {name=Minjsource l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 910 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 940 0 0 {name=l66 sig_type=std_logic lab=biasdiode}
C {lab_pin.sym} -80 970 0 0 {name=l67 sig_type=std_logic lab=vinj}
C {lab_pin.sym} -80 940 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 940 0 0 {name=Minjdiode l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 910 0 0 {name=l69 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 40 940 0 0 {name=l70 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 80 970 0 0 {name=l71 sig_type=std_logic lab=injfoot}
C {lab_pin.sym} 80 940 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 940 0 0 {name=Rinjfoot w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 910 0 0 {name=l73 sig_type=std_logic lab=injfoot}
C {lab_pin.sym} 220 970 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 380 940 0 0 {name=Cvinj model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 910 0 0 {name=l75 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 380 970 0 0 {name=l76 sig_type=std_logic lab=vss}
T {varactor gate reference, shared by vvar and vbank} -120 1060 0 0 0.25 0.25 {}
T {Rvarfoot degenerates the feed, so a 1 mV error of the iref pin moves the reference by 0.4 % instead of 0.9 %} -120 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1160 0 0 {name=Mvarfeed1 l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1130 0 0 {name=l77 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} -120 1160 0 0 {name=l78 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 1190 0 0 {name=l79 sig_type=std_logic lab=varfoot}
C {lab_pin.sym} -80 1160 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1160 0 0 {name=Mvarfeed2 l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1130 0 0 {name=l81 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} 40 1160 0 0 {name=l82 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 1190 0 0 {name=l83 sig_type=std_logic lab=varfoot}
C {lab_pin.sym} 80 1160 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 1160 0 0 {name=Rvarfoot w=8e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1130 0 0 {name=l85 sig_type=std_logic lab=varfoot}
C {lab_pin.sym} 220 1190 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1160 0 0 {name=Mvardiode l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1130 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1160 0 0 {name=l88 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} 400 1190 0 0 {name=l89 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} 400 1160 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1160 0 0 {name=Mvarsource l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1130 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1160 0 0 {name=l92 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} 560 1190 0 0 {name=l93 sig_type=std_logic lab=varref}
C {lab_pin.sym} 560 1160 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1160 0 0 {name=Mvarreplica1 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1130 0 0 {name=l95 sig_type=std_logic lab=varref}
C {lab_pin.sym} 680 1160 0 0 {name=l96 sig_type=std_logic lab=varref}
C {lab_pin.sym} 720 1190 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1160 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1160 0 0 {name=Mvarreplica2 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1130 0 0 {name=l99 sig_type=std_logic lab=varref}
C {lab_pin.sym} 840 1160 0 0 {name=l100 sig_type=std_logic lab=varref}
C {lab_pin.sym} 880 1190 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1160 0 0 {name=l102 sig_type=std_logic lab=vss}
T {each output is one Vsg above the replica, from a follower in its own well, so that vdd reaches it through no body effect} -120 1240 0 0 0.25 0.25 {}
T {the bank follower takes 0.4 mA, because the 9 pF bank behind its 2 kohm gate feeds must settle within 30 ns of the ramp} -120 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1360 0 0 {name=Mbankpull l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1330 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 1360 0 0 {name=l104 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} -80 1390 0 0 {name=l105 sig_type=std_logic lab=vbank}
C {lab_pin.sym} -80 1360 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1360 0 0 {name=Mbankfollow1 l=1u w=208u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1330 0 0 {name=l107 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 40 1360 0 0 {name=l108 sig_type=std_logic lab=varref}
C {lab_pin.sym} 80 1390 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1360 0 0 {name=l110 sig_type=std_logic lab=vbank}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1360 0 0 {name=Mbankfollow2 l=1u w=208u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1330 0 0 {name=l111 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 200 1360 0 0 {name=l112 sig_type=std_logic lab=varref}
C {lab_pin.sym} 240 1390 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1360 0 0 {name=l114 sig_type=std_logic lab=vbank}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1360 0 0 {name=Mvarpull l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1330 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1360 0 0 {name=l116 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} 400 1390 0 0 {name=l117 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 400 1360 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1360 0 0 {name=Mvarfollow l=1u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1330 0 0 {name=l119 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 520 1360 0 0 {name=l120 sig_type=std_logic lab=varref}
C {lab_pin.sym} 560 1390 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1360 0 0 {name=l122 sig_type=std_logic lab=vvar}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=vtail_core}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vtail_core1}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=vtail_inj}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vtail_amp}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=vinj}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vvar}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=vbank}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p10 lab=vss}
