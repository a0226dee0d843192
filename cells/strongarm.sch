v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {tail, 0.6 ns for 1 mV at tt} 45 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=dn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {Pelgrom 3.9 mV um, 16 um2 gives 1.4 mV pair sigma} 245 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=dp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {Pelgrom 3.9 mV um, 16 um2 gives 1.4 mV pair sigma} 445 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=latn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=latp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=dn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {latch nMOS, offset divided by pair gain} 645 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=latp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=latn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=dp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {latch nMOS, offset divided by pair gain} 845 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=latn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=latp}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
T {latch pMOS} 1045 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=latp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=latn}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
T {latch pMOS} 45 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l29 lab=latn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 220 170 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
T {reset} 245 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l33 lab=latp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 420 170 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 420 200 0 0 {name=l36 lab=VDD}
T {reset} 445 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l37 lab=dn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 620 170 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 0 {name=l40 lab=VDD}
T {reset} 645 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l41 lab=dp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 820 170 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l44 lab=VDD}
T {reset} 845 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l45 lab=setp}
C {devices/lab_pin.sym} 980 200 0 0 {name=l46 lab=latn}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l48 lab=VSS}
T {equal reset load on latch nodes} 1045 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 lab=setp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=latn}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=VDD}
T {equal reset load on latch nodes} 45 435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l53 lab=set}
C {devices/lab_pin.sym} 180 400 0 0 {name=l54 lab=setp}
C {devices/lab_pin.sym} 220 430 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 0 {name=l56 lab=VSS}
T {buffer} 245 435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l57 lab=set}
C {devices/lab_pin.sym} 380 400 0 0 {name=l58 lab=setp}
C {devices/lab_pin.sym} 420 370 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 420 400 0 0 {name=l60 lab=VDD}
T {buffer} 445 435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l61 lab=resetp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l62 lab=latp}
C {devices/lab_pin.sym} 620 430 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l64 lab=VSS}
T {equal reset load on latch nodes} 645 435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l65 lab=resetp}
C {devices/lab_pin.sym} 780 400 0 0 {name=l66 lab=latp}
C {devices/lab_pin.sym} 820 370 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l68 lab=VDD}
T {equal reset load on latch nodes} 845 435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l69 lab=reset}
C {devices/lab_pin.sym} 980 400 0 0 {name=l70 lab=resetp}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l72 lab=VSS}
T {buffer} 1045 435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 lab=reset}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=resetp}
C {devices/lab_pin.sym} 20 570 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=VDD}
T {buffer} 45 635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l77 lab=Q}
C {devices/lab_pin.sym} 180 600 0 0 {name=l78 lab=set}
C {devices/lab_pin.sym} 220 630 0 0 {name=l79 lab=setn}
C {devices/lab_pin.sym} 220 600 0 0 {name=l80 lab=VSS}
T {NAND latch} 245 635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l81 lab=setn}
C {devices/lab_pin.sym} 380 600 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 420 630 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l84 lab=VSS}
T {NAND latch} 445 635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l85 lab=Q}
C {devices/lab_pin.sym} 580 600 0 0 {name=l86 lab=set}
C {devices/lab_pin.sym} 620 570 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 0 {name=l88 lab=VDD}
T {NAND latch} 645 635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l89 lab=Q}
C {devices/lab_pin.sym} 780 600 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 820 570 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l92 lab=VDD}
T {NAND latch} 845 635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l93 lab=QB}
C {devices/lab_pin.sym} 980 600 0 0 {name=l94 lab=reset}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l95 lab=resetn}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l96 lab=VSS}
T {NAND latch} 1045 635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 lab=resetn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=VSS}
T {NAND latch} 45 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 0 {name=l101 lab=QB}
C {devices/lab_pin.sym} 180 800 0 0 {name=l102 lab=reset}
C {devices/lab_pin.sym} 220 770 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 220 800 0 0 {name=l104 lab=VDD}
T {NAND latch} 245 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l105 lab=QB}
C {devices/lab_pin.sym} 380 800 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 420 770 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 420 800 0 0 {name=l108 lab=VDD}
T {NAND latch} 445 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M20 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l109 lab=qload}
C {devices/lab_pin.sym} 580 800 0 0 {name=l110 lab=Q}
C {devices/lab_pin.sym} 620 830 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l112 lab=VSS}
T {logic input load} 645 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M21 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l113 lab=qload}
C {devices/lab_pin.sym} 780 800 0 0 {name=l114 lab=Q}
C {devices/lab_pin.sym} 820 770 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 820 800 0 0 {name=l116 lab=VDD}
T {logic input load} 845 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M22 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l117 lab=qbload}
C {devices/lab_pin.sym} 980 800 0 0 {name=l118 lab=QB}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l120 lab=VSS}
T {logic input load} 1045 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M23 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l121 lab=qbload}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=QB}
C {devices/lab_pin.sym} 20 970 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 lab=VDD}
T {logic input load} 45 1035 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1000 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 970 0 0 {name=l125 lab=latp}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l126 lab=VSS}
T {wire load} 245 1035 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1000 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 970 0 0 {name=l127 lab=latn}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l128 lab=VSS}
T {wire load} 445 1035 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1000 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 970 0 0 {name=l129 lab=Q}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l130 lab=VSS}
T {wire load to logic} 645 1035 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1000 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 970 0 0 {name=l131 lab=QB}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l132 lab=VSS}
T {wire load to logic} 845 1035 0 0 0.15 0.15 {}
T {StrongARM latch, evaluates with CLK high} -400 -120 0 0 0.2 0.2 {}
