v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
T {gatedrive} -400 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=replica}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {replica, one termination finger} 25 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RA w=0.5e-6 l=125.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=replica}
T {reference divider, 64.8k} 225 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB w=0.5e-6 l=5.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=replica}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=VSS}
T {2.82k, 50 mV behind 2.7k} 425 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RI w=0.5e-6 l=50.34e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=IN}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=target}
T {code slope, 26k} 625 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RO w=0.5e-6 l=666.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 lab=target}
T {code offset, 343k} 825 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RG w=0.5e-6 l=1.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 lab=target}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l14 lab=VSS}
T {target divider, 1.04k} 1025 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 lab=bias}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 lab=bias}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l18 lab=VDD}
T {bias diode, 10 uA} 25 335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RS w=0.5e-6 l=135.91e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l19 lab=bias}
C {devices/lab_pin.sym} 200 330 0 0 {name=l20 lab=VSS}
T {bias resistor, 70k} 225 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MT l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=bias}
C {devices/lab_pin.sym} 420 270 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=VDD}
T {tail} 425 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l25 lab=mirror}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=target}
C {devices/lab_pin.sym} 20 570 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 600 0 0 {name=l28 lab=VDD}
T {pair, target side} 25 635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l29 lab=first}
C {devices/lab_pin.sym} 180 600 0 0 {name=l30 lab=replica}
C {devices/lab_pin.sym} 220 570 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 220 600 0 0 {name=l32 lab=VDD}
T {pair, replica side} 225 635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l33 lab=mirror}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 420 630 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l36 lab=VSS}
T {mirror load} 425 635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l37 lab=first}
C {devices/lab_pin.sym} 580 600 0 0 {name=l38 lab=mirror}
C {devices/lab_pin.sym} 620 630 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l41 lab=GATE}
C {devices/lab_pin.sym} -20 900 0 0 {name=l42 lab=first}
C {devices/lab_pin.sym} 20 930 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l44 lab=VSS}
T {output sink} 25 935 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M6 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 0 {name=l45 lab=GATE}
C {devices/lab_pin.sym} 180 900 0 0 {name=l46 lab=bias}
C {devices/lab_pin.sym} 220 870 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 220 900 0 0 {name=l48 lab=VDD}
T {output source} 225 935 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RZ w=1e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l49 lab=first}
C {devices/lab_pin.sym} 400 930 0 0 {name=l50 lab=zero}
T {zero nulling, 1000 ohm} 425 935 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CC model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l51 lab=zero}
C {devices/lab_pin.sym} 600 930 0 0 {name=l52 lab=GATE}
T {Miller, 100 fF} 625 935 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 900 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 870 0 0 {name=l53 lab=GATE}
C {devices/lab_pin.sym} 800 930 0 0 {name=l54 lab=VSS}
T {wire load} 825 935 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 900 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l55 lab=replica}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l56 lab=VSS}
T {wire load} 1025 935 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 900 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l57 lab=target}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l58 lab=VSS}
T {wire load} 1225 935 0 0 0.15 0.15 {}
