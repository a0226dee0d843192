v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=CLKI}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=CLKQ}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input stage} 45 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=clkn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {input stage} 245 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=CLKQ}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=clkn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {drives tail and resets} 445 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=CLKQ}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=clkn}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {drives tail and resets} 645 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=clki_pre}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=clkn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {restores polarity} 845 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=clki_pre}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=clkn}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
T {restores polarity} 1045 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=CLKI}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=clki_pre}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {drives tail and resets} 45 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l29 lab=CLKI}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 lab=clki_pre}
C {devices/lab_pin.sym} 220 170 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
T {drives tail and resets} 245 235 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 200 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 170 0 0 {name=l33 lab=CLKQ}
C {devices/lab_pin.sym} 400 230 0 0 {name=l34 lab=VSS}
T {wire load to Q comparator} 445 235 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 200 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 170 0 0 {name=l35 lab=CLKI}
C {devices/lab_pin.sym} 600 230 0 0 {name=l36 lab=VSS}
T {wire load to I comparator} 645 235 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 200 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l37 lab=clkn}
C {devices/lab_pin.sym} 800 230 0 0 {name=l38 lab=VSS}
T {wire load} 845 235 0 0 0.15 0.15 {}
T {Clock buffer, CLKQ true and CLKI inverted} -400 -120 0 0 0.2 0.2 {}
