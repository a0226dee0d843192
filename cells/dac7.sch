v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=D0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=D1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=D2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=D3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=D4}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=D5}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=D6}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=OUT}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
T {dac7} -400 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP01 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=drive0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {predriver} 25 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN01 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver pull-down} 25 135 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=drive0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=D0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP02 l=0.13u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=leg0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=drive0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
T {pull-up, Ron near pull-down} 225 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN02 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 lab=leg0}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 lab=drive0}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
T {leg switch, under 1 % of 2R} 225 135 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R01 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l17 lab=leg0}
C {devices/lab_pin.sym} 400 30 0 0 {name=l18 lab=half0}
T {2R leg, two units} 425 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R02 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2R leg, second unit} 625 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=half0}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=node0}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R03 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l21 lab=node0}
C {devices/lab_pin.sym} 800 30 0 0 {name=l22 lab=node1}
T {R, 2k unit} 825 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 25 335 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=drive1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 lab=D1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 25 435 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l27 lab=drive1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l28 lab=D1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP12 l=0.13u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 225 335 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 330 0 0 {name=l31 lab=leg1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l32 lab=drive1}
C {devices/lab_pin.sym} 220 270 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 220 300 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN12 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 225 435 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 370 0 0 {name=l35 lab=leg1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l36 lab=drive1}
C {devices/lab_pin.sym} 220 430 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R11 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 425 335 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 270 0 0 {name=l39 lab=leg1}
C {devices/lab_pin.sym} 400 330 0 0 {name=l40 lab=half1}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R12 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 625 335 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 270 0 0 {name=l41 lab=half1}
C {devices/lab_pin.sym} 600 330 0 0 {name=l42 lab=node1}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R13 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 825 335 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l43 lab=node1}
C {devices/lab_pin.sym} 800 330 0 0 {name=l44 lab=node2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP21 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 25 635 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 630 0 0 {name=l45 lab=drive2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=D2}
C {devices/lab_pin.sym} 20 570 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 25 735 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 670 0 0 {name=l49 lab=drive2}
C {devices/lab_pin.sym} -20 700 0 0 {name=l50 lab=D2}
C {devices/lab_pin.sym} 20 730 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP22 l=0.13u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 225 635 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 630 0 0 {name=l53 lab=leg2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l54 lab=drive2}
C {devices/lab_pin.sym} 220 570 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 220 600 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MN22 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 225 735 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 670 0 0 {name=l57 lab=leg2}
C {devices/lab_pin.sym} 180 700 0 0 {name=l58 lab=drive2}
C {devices/lab_pin.sym} 220 730 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 220 700 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R21 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 425 635 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 570 0 0 {name=l61 lab=leg2}
C {devices/lab_pin.sym} 400 630 0 0 {name=l62 lab=half2}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R22 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 625 635 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 570 0 0 {name=l63 lab=half2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l64 lab=node2}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R23 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 825 635 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l65 lab=node2}
C {devices/lab_pin.sym} 800 630 0 0 {name=l66 lab=node3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP31 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 25 935 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 930 0 0 {name=l67 lab=drive3}
C {devices/lab_pin.sym} -20 900 0 0 {name=l68 lab=D3}
C {devices/lab_pin.sym} 20 870 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 20 900 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 25 1035 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l71 lab=drive3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l72 lab=D3}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MP32 l=0.13u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 225 935 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 930 0 0 {name=l75 lab=leg3}
C {devices/lab_pin.sym} 180 900 0 0 {name=l76 lab=drive3}
C {devices/lab_pin.sym} 220 870 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 220 900 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MN32 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 225 1035 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 970 0 0 {name=l79 lab=leg3}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l80 lab=drive3}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R31 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 425 935 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 870 0 0 {name=l83 lab=leg3}
C {devices/lab_pin.sym} 400 930 0 0 {name=l84 lab=half3}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R32 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 625 935 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 870 0 0 {name=l85 lab=half3}
C {devices/lab_pin.sym} 600 930 0 0 {name=l86 lab=node3}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R33 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 825 935 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 870 0 0 {name=l87 lab=node3}
C {devices/lab_pin.sym} 800 930 0 0 {name=l88 lab=node4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP41 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 25 1235 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l89 lab=drive4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=D4}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 25 1335 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l93 lab=drive4}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l94 lab=D4}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MP42 l=0.13u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 225 1235 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l97 lab=leg4}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l98 lab=drive4}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MN42 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 225 1335 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l101 lab=leg4}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l102 lab=drive4}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R41 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 425 1235 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l105 lab=leg4}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l106 lab=half4}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R42 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 625 1235 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l107 lab=half4}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l108 lab=node4}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R43 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 825 1235 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l109 lab=node4}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l110 lab=node5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP51 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 25 1535 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l111 lab=drive5}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l112 lab=D5}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 25 1635 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l115 lab=drive5}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l116 lab=D5}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MP52 l=0.13u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 225 1535 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l119 lab=leg5}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l120 lab=drive5}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MN52 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 225 1635 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l123 lab=leg5}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l124 lab=drive5}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R51 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 425 1535 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l127 lab=leg5}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l128 lab=half5}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=R52 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 625 1535 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l129 lab=half5}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l130 lab=node5}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=R53 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 825 1535 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l131 lab=node5}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l132 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP61 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 25 1835 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l133 lab=drive6}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l134 lab=D6}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MN61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 25 1935 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l137 lab=drive6}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l138 lab=D6}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MP62 l=0.13u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bit 0} 225 1835 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l141 lab=leg6}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l142 lab=drive6}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MN62 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bit 0} 225 1935 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1870 0 0 {name=l145 lab=leg6}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l146 lab=drive6}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=R61 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 425 1835 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l149 lab=leg6}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l150 lab=half6}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=R62 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as bit 0} 625 1835 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l151 lab=half6}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l152 lab=OUT}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RT1 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l153 lab=node0}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l154 lab=halft}
T {termination 2R} 25 2135 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 2100 0 0 {name=RT2 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {termination, second unit} 225 2135 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 2070 0 0 {name=l155 lab=halft}
C {devices/lab_pin.sym} 200 2130 0 0 {name=l156 lab=legt}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MNT l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l157 lab=legt}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l160 lab=VSS}
T {always on, same drop as a leg} 425 2135 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 2100 0 0 {name=RD1 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l162 lab=VSS}
T {dummy unit} 625 2135 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=RD2 w=1e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l164 lab=VSS}
T {dummy unit} 825 2135 0 0 0.15 0.15 {}
