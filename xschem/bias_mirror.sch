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
C {lab_pin.sym} 80 -270 0 0 {name=l5 sig_type=std_logic lab=tailfeeddrain}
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
T {20 by 20 um: at 30 by 30 the tails overshot at the ramp and left vvar 0.66 mV off at 30 ns at slow_cold} -120 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 20 0 0 {name=Mtaildiode l=0.5u w=29.1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -10 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 20 0 0 {name=l14 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} -80 50 0 0 {name=l15 sig_type=std_logic lab=taildiodetop}
C {lab_pin.sym} -80 20 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 20 0 0 {name=Mtailsource l=0.5u w=288u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -10 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 20 0 0 {name=l18 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} 80 50 0 0 {name=l19 sig_type=std_logic lab=tailsourcetop}
C {lab_pin.sym} 80 20 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 220 20 0 0 {name=Ctaildiode model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l21 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} 220 50 0 0 {name=l22 sig_type=std_logic lab=vss}
T {tail feed and pmos mirror cascoded, so no tail device sees a drain that follows vdd} 1000 -180 0 0 0.25 0.25 {}
T {Mtaildiode is 29.1u against 32u because the feed drain sits near 0.25 V and the pin near 0.43 V, this keeps 4.29 mA at tt} 1000 -160 0 0 0.25 0.25 {}
T {the mirror is 0.5u long so that it stays saturated under the cascodes at slow_hot, and its gates load taildiode less} 1000 -140 0 0 0.25 0.25 {}
T {Mtailstart keeps the feed conducting while bias is still low, so the loop through Mtailfeedcascode has no zero-current state} 1000 -120 0 0 0.25 0.25 {}
T {Mtailfeedcascode at 160 um keeps Mtailfeed 37 mV or more into saturation at ff, 85 C and 1.08 V, where 80 um left it at the edge} 1000 -60 0 0 0.25 0.25 {}
T {tailcascode: one Vsg and 100 uA through Rcascode below vdd, a current that lets it settle with the tail line} 1000 -100 0 0 0.25 0.25 {}
T {Ccascode holds the cascode gates low at the ramp, so the mirror starts fully on as before} 1000 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 20 0 0 {name=Mtailfeedcascode l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -10 0 0 {name=l195 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} 1000 20 0 0 {name=l196 sig_type=std_logic lab=feedcascodegate}
C {lab_pin.sym} 1040 50 0 0 {name=l197 sig_type=std_logic lab=tailfeeddrain}
C {lab_pin.sym} 1040 20 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 20 0 0 {name=Mtailstart l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -10 0 0 {name=l199 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} 1160 20 0 0 {name=l200 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1200 50 0 0 {name=l201 sig_type=std_logic lab=tailfeeddrain}
C {lab_pin.sym} 1200 20 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 20 0 0 {name=Mtaildiodecascode l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -10 0 0 {name=l203 sig_type=std_logic lab=taildiodetop}
C {lab_pin.sym} 1320 20 0 0 {name=l204 sig_type=std_logic lab=tailcascode}
C {lab_pin.sym} 1360 50 0 0 {name=l205 sig_type=std_logic lab=taildiode}
C {lab_pin.sym} 1360 20 0 0 {name=l206 sig_type=std_logic lab=taildiodetop}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 20 0 0 {name=Mtailcascode l=0.5u w=288u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -10 0 0 {name=l207 sig_type=std_logic lab=tailsourcetop}
C {lab_pin.sym} 1480 20 0 0 {name=l208 sig_type=std_logic lab=tailcascode}
C {lab_pin.sym} 1520 50 0 0 {name=l209 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1520 20 0 0 {name=l210 sig_type=std_logic lab=tailsourcetop}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 20 0 0 {name=Mcascodefeed l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -10 0 0 {name=l211 sig_type=std_logic lab=tailcascode}
C {lab_pin.sym} 1640 20 0 0 {name=l212 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1680 50 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 20 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1820 20 0 0 {name=Rcascode w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -10 0 0 {name=l215 sig_type=std_logic lab=cascodegate}
C {lab_pin.sym} 1820 50 0 0 {name=l216 sig_type=std_logic lab=tailcascode}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 20 0 0 {name=Mcascodediode l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -10 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 20 0 0 {name=l218 sig_type=std_logic lab=cascodegate}
C {lab_pin.sym} 2000 50 0 0 {name=l219 sig_type=std_logic lab=cascodegate}
C {lab_pin.sym} 2000 20 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2140 20 0 0 {name=Ccascode model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 -10 0 0 {name=l230 sig_type=std_logic lab=tailcascode}
C {lab_pin.sym} 2140 50 0 0 {name=l231 sig_type=std_logic lab=vss}
T {loop-break probe at 0 V} 2260 -60 0 0 0.25 0.25 {}
C {vsource.sym} 2300 20 0 0 {name=Vtailloop value=0 savecurrent=false}
C {lab_pin.sym} 2300 -10 0 0 {name=l244 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2300 50 0 0 {name=l245 sig_type=std_logic lab=feedcascodegate}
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
T {core 1 tail: 25 uA through Rtrim lowers its gate line against the swing that the injection adds to core 1; at 6.5 um, since 9.5 um kept core 1 from starting in the 120 degree mode at slow_cold} -120 140 0 0 0.25 0.25 {}
T {Mtrim width sets the ratio, the core-1 line keeps the master's own matching} -120 160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 260 0 0 {name=Rtrim w=4e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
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
T {Mrefdiode is a copy of the bank followers at their Vsg, so the replica takes a fixed part of the follower current from vbank} -120 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1160 0 0 {name=Mvarreplica1 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1130 0 0 {name=l123 sig_type=std_logic lab=varref}
C {lab_pin.sym} -120 1160 0 0 {name=l124 sig_type=std_logic lab=varref}
C {lab_pin.sym} -80 1190 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1160 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1160 0 0 {name=Mvarreplica2 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1130 0 0 {name=l127 sig_type=std_logic lab=varref}
C {lab_pin.sym} 40 1160 0 0 {name=l128 sig_type=std_logic lab=varref}
C {lab_pin.sym} 80 1190 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1160 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1160 0 0 {name=Mrefdiode l=1u w=121.5u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1130 0 0 {name=l131 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 200 1160 0 0 {name=l132 sig_type=std_logic lab=varref}
C {lab_pin.sym} 240 1190 0 0 {name=l133 sig_type=std_logic lab=varref}
C {lab_pin.sym} 240 1160 0 0 {name=l134 sig_type=std_logic lab=vbank}
T {pull-up gate line} -120 1280 0 0 0.25 0.25 {}
T {Mvarcascode holds the feed drain from bias, so the line takes no supply step through the feed} -120 1300 0 0 0.25 0.25 {}
T {Cvardiode holds the line low at the ramp, so the pull-ups start fully on and the diode settles it from below} -120 1320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1400 0 0 {name=Mvarfeed1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1370 0 0 {name=l135 sig_type=std_logic lab=feeddrain}
C {lab_pin.sym} -120 1400 0 0 {name=l136 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 1430 0 0 {name=l137 sig_type=std_logic lab=varfoot}
C {lab_pin.sym} -80 1400 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1400 0 0 {name=Mvarfeed2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1370 0 0 {name=l139 sig_type=std_logic lab=feeddrain}
C {lab_pin.sym} 40 1400 0 0 {name=l140 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 1430 0 0 {name=l141 sig_type=std_logic lab=varfoot}
C {lab_pin.sym} 80 1400 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 1400 0 0 {name=Rvarfoot w=8e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1370 0 0 {name=l143 sig_type=std_logic lab=varfoot}
C {lab_pin.sym} 220 1430 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1400 0 0 {name=Mvarcascode l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l145 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} 360 1400 0 0 {name=l146 sig_type=std_logic lab=bias}
C {lab_pin.sym} 400 1430 0 0 {name=l147 sig_type=std_logic lab=feeddrain}
C {lab_pin.sym} 400 1400 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1400 0 0 {name=Mvardiode l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1370 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1400 0 0 {name=l150 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} 560 1430 0 0 {name=l151 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} 560 1400 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 700 1400 0 0 {name=Cvardiode model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1370 0 0 {name=l153 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} 700 1430 0 0 {name=l154 sig_type=std_logic lab=vss}
T {each output is one Vsg above the replica, from a follower in its own well, so that vdd reaches it through no body effect} -120 1520 0 0 0.25 0.25 {}
T {the follower current is set by a degenerated sink at its drain and the shunt takes the rest of the pull-up current,} -120 1540 0 0 0.25 0.25 {}
T {so a supply step reaches the follower only through the drain node, which moves about 0.4 mV for 10 mV at tt} -120 1560 0 0 0.25 0.25 {}
T {the bank follower takes 0.37 mA, because the 9 pF bank behind its 2 kohm gate feeds must settle within 30 ns of the ramp} -120 1580 0 0 0.25 0.25 {}
T {the sinks are small because their gates load the iref pin, and twice the width left vbank 0.38 mV off at 30 ns at slow_hot} -120 1600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1660 0 0 {name=Mbankpull l=0.5u w=448u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1630 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 1660 0 0 {name=l156 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} -80 1690 0 0 {name=l157 sig_type=std_logic lab=vbank}
C {lab_pin.sym} -80 1660 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1660 0 0 {name=Mbankfollow1 l=1u w=208u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1630 0 0 {name=l159 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 40 1660 0 0 {name=l160 sig_type=std_logic lab=varref}
C {lab_pin.sym} 80 1690 0 0 {name=l161 sig_type=std_logic lab=bankdrain}
C {lab_pin.sym} 80 1660 0 0 {name=l162 sig_type=std_logic lab=vbank}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1660 0 0 {name=Mbankfollow2 l=1u w=208u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1630 0 0 {name=l163 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 200 1660 0 0 {name=l164 sig_type=std_logic lab=varref}
C {lab_pin.sym} 240 1690 0 0 {name=l165 sig_type=std_logic lab=bankdrain}
C {lab_pin.sym} 240 1660 0 0 {name=l166 sig_type=std_logic lab=vbank}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1660 0 0 {name=Mbanksink l=0.5u w=288u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1630 0 0 {name=l167 sig_type=std_logic lab=bankdrain}
C {lab_pin.sym} 360 1660 0 0 {name=l168 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 1690 0 0 {name=l169 sig_type=std_logic lab=bankfoot}
C {lab_pin.sym} 400 1660 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 540 1660 0 0 {name=Rbankfoot w=8e-6 l=10.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 1630 0 0 {name=l171 sig_type=std_logic lab=bankfoot}
C {lab_pin.sym} 540 1690 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1660 0 0 {name=Mbankshunt l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1630 0 0 {name=l173 sig_type=std_logic lab=vbank}
C {lab_pin.sym} 680 1660 0 0 {name=l174 sig_type=std_logic lab=bankshuntgate}
C {lab_pin.sym} 720 1690 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1660 0 0 {name=l176 sig_type=std_logic lab=vss}
T {loop-break probe at 0 V} 820 1580 0 0 0.25 0.25 {}
C {vsource.sym} 860 1660 0 0 {name=Vbankloop value=0 savecurrent=false}
C {lab_pin.sym} 860 1630 0 0 {name=l246 sig_type=std_logic lab=bankdrain}
C {lab_pin.sym} 860 1690 0 0 {name=l247 sig_type=std_logic lab=bankshuntgate}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1860 0 0 {name=Mvarpull l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1830 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 1860 0 0 {name=l178 sig_type=std_logic lab=vardiode}
C {lab_pin.sym} -80 1890 0 0 {name=l179 sig_type=std_logic lab=varnode}
C {lab_pin.sym} -80 1860 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1860 0 0 {name=Mvarfollow l=1u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1830 0 0 {name=l181 sig_type=std_logic lab=varnode}
C {lab_pin.sym} 40 1860 0 0 {name=l182 sig_type=std_logic lab=varref}
C {lab_pin.sym} 80 1890 0 0 {name=l183 sig_type=std_logic lab=vardrain}
C {lab_pin.sym} 80 1860 0 0 {name=l184 sig_type=std_logic lab=varnode}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1860 0 0 {name=Mvarsink l=0.5u w=54u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1830 0 0 {name=l185 sig_type=std_logic lab=vardrain}
C {lab_pin.sym} 200 1860 0 0 {name=l186 sig_type=std_logic lab=iref}
C {lab_pin.sym} 240 1890 0 0 {name=l187 sig_type=std_logic lab=varsinkfoot}
C {lab_pin.sym} 240 1860 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 380 1860 0 0 {name=Rvarsinkfoot w=2e-6 l=33.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1830 0 0 {name=l189 sig_type=std_logic lab=varsinkfoot}
C {lab_pin.sym} 380 1890 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1860 0 0 {name=Mvarshunt l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1830 0 0 {name=l191 sig_type=std_logic lab=varnode}
C {lab_pin.sym} 520 1860 0 0 {name=l192 sig_type=std_logic lab=varshuntgate}
C {lab_pin.sym} 560 1890 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1860 0 0 {name=l194 sig_type=std_logic lab=vss}
T {loop-break probe at 0 V} 660 1780 0 0 0.25 0.25 {}
C {vsource.sym} 700 1860 0 0 {name=Vvarloop value=0 savecurrent=false}
C {lab_pin.sym} 700 1830 0 0 {name=l248 sig_type=std_logic lab=vardrain}
C {lab_pin.sym} 700 1890 0 0 {name=l249 sig_type=std_logic lab=varshuntgate}
T {follower sink gate: 100 uA into 8 unit fingers, 12.5 uA per um, a third below the tail density so that the sink saturates at 0.15 V at slow_cold} -120 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2100 0 0 {name=Msinksource l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 2070 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 2100 0 0 {name=l233 sig_type=std_logic lab=biasdiode}
C {lab_pin.sym} -80 2130 0 0 {name=l234 sig_type=std_logic lab=sinkdiode}
C {lab_pin.sym} -80 2100 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2100 0 0 {name=Msinkdiode l=0.25u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2070 0 0 {name=l236 sig_type=std_logic lab=sinkdiode}
C {lab_pin.sym} 40 2100 0 0 {name=l237 sig_type=std_logic lab=sinkdiode}
C {lab_pin.sym} 80 2130 0 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 2100 0 0 {name=l239 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 2100 0 0 {name=Rsink w=4e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 2070 0 0 {name=l240 sig_type=std_logic lab=sinkdiode}
C {lab_pin.sym} 220 2130 0 0 {name=l241 sig_type=std_logic lab=vsink}
C {sg13g2_pr/cap_cmim.sym} 380 2100 0 0 {name=Csink model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 2070 0 0 {name=l242 sig_type=std_logic lab=vsink}
C {lab_pin.sym} 380 2130 0 0 {name=l243 sig_type=std_logic lab=vss}
T {Rvariso keeps the fine gate feeds out of the vvar loop and Cvardrain sets its dominant pole,} 820 1760 0 0 0.25 0.25 {}
T {50 to 61 degrees of phase margin over the corners against 33 to 46 without them} 820 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 860 1860 0 0 {name=Rvariso w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1830 0 0 {name=l250 sig_type=std_logic lab=varnode}
C {lab_pin.sym} 860 1890 0 0 {name=l251 sig_type=std_logic lab=vvar}
C {sg13g2_pr/cap_cmim.sym} 1020 1860 0 0 {name=Cvardrain model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 0 {name=l252 sig_type=std_logic lab=vardrain}
C {lab_pin.sym} 1020 1890 0 0 {name=l253 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=vtail_core}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vtail_core1}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=vtail_inj}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vtail_amp}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=vinj}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vvar}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=vbank}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vsink}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p10 lab=vss}
