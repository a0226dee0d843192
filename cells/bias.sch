v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=IB_LNA}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=IB_MIXI}
C {devices/iopin.sym} -400 -80 0 0 {name=p3 lab=IB_MIXQ}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=IB_BBI}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=IB_BBQ}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=BIAS_OK}
C {devices/iopin.sym} -400 80 0 0 {name=p7 lab=VCC}
C {devices/iopin.sym} -400 120 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {unit emitter} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=E2}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
T {eight units} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=1e-6 l=8.222e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=E2}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=VSS}
T {Vt ln8 over R, 25 uA} 680 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l11 lab=VCC}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 lab=B}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=VCC}
T {core mirror} 1000 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l15 lab=VCC}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 lab=B}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=B}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l18 lab=VCC}
T {core mirror} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 lab=B}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l20 lab=SU}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l21 lab=A}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l22 lab=VSS}
T {kicks the core} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M4 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l23 lab=VCC}
C {devices/lab_pin.sym} -20 240 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=SU}
C {devices/lab_pin.sym} 20 240 0 0 {name=l26 lab=VCC}
T {weak pull-up} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 320 240 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 210 0 0 {name=l27 lab=SU}
C {devices/lab_pin.sym} 300 240 0 0 {name=l28 lab=A}
C {devices/lab_pin.sym} 340 270 0 0 {name=l29 lab=EK}
C {devices/lab_pin.sym} 340 240 0 0 {name=l30 lab=VSS}
T {senses a running core} 360 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 240 0 0 {name=R2 w=1e-6 l=32.366e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 210 0 0 {name=l31 lab=EK}
C {devices/lab_pin.sym} 640 270 0 0 {name=l32 lab=VSS}
T {holds sense current low} 680 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 240 0 0 {name=M5 l=1u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 0 {name=l33 lab=VCC}
C {devices/lab_pin.sym} 940 240 0 0 {name=l34 lab=B}
C {devices/lab_pin.sym} 980 270 0 0 {name=l35 lab=IB_LNA}
C {devices/lab_pin.sym} 980 240 0 0 {name=l36 lab=VCC}
T {100 uA against base current} 1000 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 240 0 0 {name=M6 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l37 lab=VCC}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l38 lab=B}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l39 lab=IB_MIXI}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l40 lab=VCC}
T {50 uA} 1320 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=M7 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l41 lab=VCC}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l42 lab=B}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 lab=IB_MIXQ}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l44 lab=VCC}
T {50 uA} 1640 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M8 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l45 lab=VCC}
C {devices/lab_pin.sym} -20 480 0 0 {name=l46 lab=B}
C {devices/lab_pin.sym} 20 510 0 0 {name=l47 lab=IB_BBI}
C {devices/lab_pin.sym} 20 480 0 0 {name=l48 lab=VCC}
T {50 uA} 40 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 480 0 0 {name=M9 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 450 0 0 {name=l49 lab=VCC}
C {devices/lab_pin.sym} 300 480 0 0 {name=l50 lab=B}
C {devices/lab_pin.sym} 340 510 0 0 {name=l51 lab=IB_BBQ}
C {devices/lab_pin.sym} 340 480 0 0 {name=l52 lab=VCC}
T {50 uA} 360 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 480 0 0 {name=M10 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 450 0 0 {name=l53 lab=VCC}
C {devices/lab_pin.sym} 620 480 0 0 {name=l54 lab=B}
C {devices/lab_pin.sym} 660 510 0 0 {name=l55 lab=VD}
C {devices/lab_pin.sym} 660 480 0 0 {name=l56 lab=VCC}
T {half copy} 680 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 480 0 0 {name=R3 w=1e-6 l=293.926e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 450 0 0 {name=l57 lab=VD}
C {devices/lab_pin.sym} 960 510 0 0 {name=l58 lab=VSS}
T {PTAT level} 1000 520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1280 480 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l59 lab=N1}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l60 lab=VD}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l62 lab=VSS}
T {trips below final current} 1320 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 480 0 0 {name=M11 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l63 lab=VCC}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l65 lab=N1}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l66 lab=VCC}
T {weak pull-up} 1640 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R4 w=0.5e-6 l=256.756e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l67 lab=VCC}
C {devices/lab_pin.sym} 0 750 0 0 {name=l68 lab=VQ}
T {VCC divider} 40 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 720 0 0 {name=R5 w=0.5e-6 l=811.410e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 690 0 0 {name=l69 lab=VQ}
C {devices/lab_pin.sym} 320 750 0 0 {name=l70 lab=VSS}
T {trips near 1.5 V} 360 760 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 640 720 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 690 0 0 {name=l71 lab=N4}
C {devices/lab_pin.sym} 620 720 0 0 {name=l72 lab=VQ}
C {devices/lab_pin.sym} 660 750 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 660 720 0 0 {name=l74 lab=VSS}
T {VCC high enough} 680 760 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 960 720 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 690 0 0 {name=l75 lab=VQ}
C {devices/lab_pin.sym} 940 720 0 0 {name=l76 lab=A}
C {devices/lab_pin.sym} 980 750 0 0 {name=l77 lab=EM}
C {devices/lab_pin.sym} 980 720 0 0 {name=l78 lab=VSS}
T {PTAT pull on divider} 1000 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 720 0 0 {name=R6 w=1e-6 l=32.366e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l79 lab=EM}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l80 lab=VSS}
T {VBE plus PTAT, flat} 1320 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 720 0 0 {name=R7 w=0.5e-6 l=389.095e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l81 lab=VCC}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l82 lab=N4}
T {fast recovery after start} 1640 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C5 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 0 {name=l83 lab=VCC}
C {devices/lab_pin.sym} 0 990 0 0 {name=l84 lab=N4}
T {follows fast VCC ramps} 40 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 960 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 930 0 0 {name=l85 lab=CT}
C {devices/lab_pin.sym} 300 960 0 0 {name=l86 lab=N4}
C {devices/lab_pin.sym} 340 990 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 340 960 0 0 {name=l88 lab=VSS}
T {holds delay reset} 360 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 960 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 930 0 0 {name=l89 lab=VCC}
C {devices/lab_pin.sym} 620 960 0 0 {name=l90 lab=B}
C {devices/lab_pin.sym} 660 990 0 0 {name=l91 lab=CT}
C {devices/lab_pin.sym} 660 960 0 0 {name=l92 lab=VCC}
T {charges delay} 680 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 960 0 0 {name=C1 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 930 0 0 {name=l93 lab=CT}
C {devices/lab_pin.sym} 960 990 0 0 {name=l94 lab=VSS}
T {delay} 1000 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 960 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l95 lab=CT}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l96 lab=N1}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l98 lab=VSS}
T {holds delay reset} 1320 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 960 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l99 lab=N2}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l100 lab=CT}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l102 lab=VSS}
T {delay threshold} 1640 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M15 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l103 lab=VCC}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l105 lab=N2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l106 lab=VCC}
T {weak pull-up} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1200 0 0 {name=M16 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 0 {name=l107 lab=VCC}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l108 lab=N2}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l109 lab=NOK}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l110 lab=VCC}
T {restores polarity} 360 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1200 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l111 lab=NOK}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l112 lab=N2}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l114 lab=VSS}
T {restores polarity} 680 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1200 0 0 {name=M18 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l116 lab=NOK}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l117 lab=N3}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l118 lab=VDD}
T {off at 1.8 V gate} 1000 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1200 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 0 {name=l119 lab=N3}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l120 lab=NOK}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l122 lab=VSS}
T {thick gate input} 1320 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l124 lab=N3}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l125 lab=BIAS_OK}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l126 lab=VDD}
T {output driver} 1640 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l127 lab=BIAS_OK}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l128 lab=N3}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l130 lab=VSS}
T {output driver} 40 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 1440 0 0 {name=C2 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l131 lab=VCC}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l132 lab=B}
T {mirror gate filter} 360 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 1440 0 0 {name=C3 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l133 lab=VCC}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l134 lab=N1}
T {follows fast VCC ramps} 680 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 1440 0 0 {name=C4 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1410 0 0 {name=l135 lab=VCC}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l136 lab=N2}
T {no BIAS_OK glitch on ramps} 1000 1480 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2600 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2570 0 0 {name=lw1a lab=IB_LNA}
C {devices/lab_pin.sym} 0 2630 0 0 {name=lw1b lab=VSS}
T {wire load, route to the block} 25 2635 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2600 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2570 0 0 {name=lw2a lab=IB_MIXI}
C {devices/lab_pin.sym} 200 2630 0 0 {name=lw2b lab=VSS}
T {wire load, route to the block} 225 2635 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 2600 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 2570 0 0 {name=lw3a lab=IB_MIXQ}
C {devices/lab_pin.sym} 400 2630 0 0 {name=lw3b lab=VSS}
T {wire load, route to the block} 425 2635 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 2600 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2570 0 0 {name=lw4a lab=IB_BBI}
C {devices/lab_pin.sym} 600 2630 0 0 {name=lw4b lab=VSS}
T {wire load, route to the block} 625 2635 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 2600 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 2570 0 0 {name=lw5a lab=IB_BBQ}
C {devices/lab_pin.sym} 800 2630 0 0 {name=lw5b lab=VSS}
T {wire load, route to the block} 825 2635 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 2600 0 0 {name=Cw6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 2570 0 0 {name=lw6a lab=BIAS_OK}
C {devices/lab_pin.sym} 1000 2630 0 0 {name=lw6b lab=VSS}
T {wire load, route to the block} 1025 2635 0 0 0.15 0.15 {}
