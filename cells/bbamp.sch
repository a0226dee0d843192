v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbamp} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 400 400 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 400 760 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 1400 370 0 1 {name=p3 lab=OUTP}
C {devices/iopin.sym} 1800 370 0 1 {name=p4 lab=OUTN}
C {devices/iopin.sym} 60 640 0 0 {name=p5 lab=IB}
C {devices/iopin.sym} 60 -120 0 0 {name=p6 lab=VCC}
C {devices/iopin.sym} 60 -80 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 700 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
T {mirror input, 50 uA} 230 740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 760 0 0 {name=R10 w=2e-6 l=29.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.2 V drop, sets the sink ratios} 250 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=C10 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
T {bias bypass} 10 740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 290 640 1 0 {name=R11 w=1e-6 l=3.734e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {isolates sink bases} 260 620 0 0 0.15 0.15 {}
N 60 640 220 640 {}
N 220 640 220 670 {}
N 180 700 160 700 {}
N 160 700 160 640 {}
N 100 640 100 670 {}
N 220 640 260 640 {}
N 320 640 350 640 {}
C {devices/lab_pin.sym} 350 640 0 0 {name=l1 lab=VB}
N 220 700 240 700 {}
C {devices/lab_pin.sym} 240 700 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 220 790 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 100 730 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M0 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference, long L for matching} 30 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
T {reference sink, 42 uA} 30 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 460 0 0 {name=RT9 w=2e-6 l=36.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.2 V drop, sets the pMOS reference} 250 500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l5 lab=VCC}
N 220 100 240 100 {}
C {devices/lab_pin.sym} 240 100 0 0 {name=l6 lab=VCC}
N 180 100 160 100 {}
N 160 100 160 160 {}
N 160 160 220 160 {}
C {devices/lab_pin.sym} 160 100 0 0 {name=l7 lab=PG}
N 220 130 220 160 {}
N 220 160 220 370 {}
C {devices/lab_pin.sym} 180 400 0 0 {name=l8 lab=VB}
N 220 400 240 400 {}
C {devices/lab_pin.sym} 240 400 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 220 490 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
T {input pair, 82 uA each} 530 460 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 900 400 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
T {input pair} 800 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 610 500 1 0 {name=RE1 w=1e-6 l=15.682e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4.1k, gain with RF1} 570 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 790 500 1 0 {name=RE2 w=1e-6 l=15.682e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4.1k, gain with RF2} 750 520 0 0 0.15 0.15 {}
N 400 400 480 400 {}
N 400 760 960 760 {}
N 960 760 960 400 {}
N 960 400 920 400 {}
N 520 400 540 400 {}
C {devices/lab_pin.sym} 540 400 0 0 {name=l11 lab=VSS}
N 880 400 860 400 {}
C {devices/lab_pin.sym} 860 400 0 0 {name=l12 lab=VSS}
N 520 500 580 500 {}
N 640 500 700 500 {}
N 700 500 760 500 {}
N 820 500 880 500 {}
C {devices/lab_pin.sym} 700 500 0 0 {name=l13 lab=EC}
C {sg13g2_pr/npn13G2.sym} 500 580 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
T {tail sink} 390 590 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 900 580 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
T {tail sink} 930 620 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 640 0 0 {name=RT1 w=2e-6 l=18.48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.2 V drop for matching} 350 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 880 640 0 0 {name=RT2 w=2e-6 l=18.48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.2 V drop for matching} 910 680 0 0 0.15 0.15 {}
N 520 430 520 550 {}
N 880 430 880 550 {}
C {devices/lab_pin.sym} 480 580 0 0 {name=l14 lab=VB}
C {devices/lab_pin.sym} 920 580 0 0 {name=l15 lab=VB}
N 520 580 540 580 {}
C {devices/lab_pin.sym} 540 580 0 0 {name=l16 lab=VSS}
N 880 580 860 580 {}
C {devices/lab_pin.sym} 860 580 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 520 670 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 880 670 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M1 l=1u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {4x reference, 170 uA} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 1 {name=M2 l=1u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {4x reference} 940 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 250 0 0 {name=M3 l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fold, wide for a low source impedance} 560 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 250 0 1 {name=M4 l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l20 lab=VCC}
C {devices/lab_pin.sym} 880 70 0 0 {name=l21 lab=VCC}
N 520 100 540 100 {}
C {devices/lab_pin.sym} 540 100 0 0 {name=l22 lab=VCC}
N 880 100 860 100 {}
C {devices/lab_pin.sym} 860 100 0 0 {name=l23 lab=VCC}
C {devices/lab_pin.sym} 480 100 0 0 {name=l24 lab=PG}
C {devices/lab_pin.sym} 920 100 0 0 {name=l25 lab=PG}
N 520 130 520 370 {}
N 880 130 880 370 {}
N 520 180 660 180 {}
N 640 180 640 220 {}
N 640 250 660 250 {}
N 660 250 660 180 {}
N 880 180 740 180 {}
N 760 180 760 220 {}
N 760 250 740 250 {}
N 740 250 740 180 {}
C {devices/lab_pin.sym} 600 250 0 0 {name=l26 lab=EC}
C {devices/lab_pin.sym} 800 250 0 0 {name=l27 lab=EC}
N 640 280 640 320 {}
N 640 320 1140 320 {}
N 760 280 760 340 {}
N 760 340 1660 340 {}
C {sg13g2_pr/npn13G2.sym} 1200 420 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {grounded emitter, 0.3 mA} 1230 490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1220 300 0 0 {name=RC1 w=1e-6 l=11.364e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {3k pull-up} 1130 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 230 1 0 {name=RF1 w=1e-6 l=34.091e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {9k feedback} 1210 210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 170 1 0 {name=CF1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
T {20 fF, flattens a 1.4 dB peak} 1210 150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1120 540 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
T {takes the fold current} 1150 600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 600 0 0 {name=RT7 w=2e-6 l=16.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {a little above the fold, sets output CM} 1170 645 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l28 lab=VCC}
N 1220 330 1220 390 {}
N 1220 420 1240 420 {}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l29 lab=VSS}
N 1220 450 1220 480 {}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l30 lab=VSS}
N 1140 170 1140 320 {}
N 1140 320 1140 510 {}
N 1140 420 1180 420 {}
N 1220 370 1340 370 {}
N 1340 370 1400 370 {}
N 1320 370 1320 230 {}
N 1320 230 1270 230 {}
N 1210 230 1140 230 {}
N 1320 230 1320 170 {}
N 1320 170 1270 170 {}
N 1210 170 1140 170 {}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l31 lab=VB}
N 1140 540 1160 540 {}
C {devices/lab_pin.sym} 1160 540 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 420 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
T {grounded emitter} 1460 490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1580 300 0 0 {name=RC2 w=1e-6 l=11.364e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {3k pull-up} 1590 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1570 230 1 0 {name=RF2 w=1e-6 l=34.091e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {9k feedback} 1540 210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1570 170 1 0 {name=CF2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
T {20 fF} 1540 150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1680 540 0 1 {name=Q8 model=npn13G2 spiceprefix=X Nx=2}
T {takes the fold current} 1710 600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1660 600 0 0 {name=RT8 w=2e-6 l=16.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets output CM} 1690 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l34 lab=VCC}
N 1580 330 1580 390 {}
N 1580 420 1560 420 {}
C {devices/lab_pin.sym} 1560 420 0 0 {name=l35 lab=VSS}
N 1580 450 1580 480 {}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l36 lab=VSS}
N 1660 170 1660 340 {}
N 1660 340 1660 510 {}
N 1660 420 1620 420 {}
N 1480 370 1580 370 {}
N 1580 370 1800 370 {}
N 1480 370 1480 230 {}
N 1480 230 1540 230 {}
N 1600 230 1660 230 {}
N 1480 230 1480 170 {}
N 1480 170 1540 170 {}
N 1600 170 1660 170 {}
C {devices/lab_pin.sym} 1700 540 0 0 {name=l37 lab=VB}
N 1660 540 1640 540 {}
C {devices/lab_pin.sym} 1640 540 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l39 lab=VSS}
C {devices/capa.sym} 1360 400 0 0 {name=Cw1 value=6f m=1}
T {wire load} 1390 450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l40 lab=VSS}
C {devices/capa.sym} 1760 400 0 0 {name=Cw2 value=6f m=1}
T {wire load} 1790 450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1760 430 0 0 {name=l41 lab=VSS}
C {devices/capa.sym} 580 210 0 0 {name=Cw3 value=4f m=1}
T {wire load} 500 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 240 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 820 210 0 0 {name=Cw4 value=4f m=1}
T {wire load} 830 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 240 0 0 {name=l43 lab=VSS}
C {devices/capa.sym} 1060 410 0 0 {name=Cw5 value=3f m=1}
T {wire load} 980 450 0 0 0.15 0.15 {}
N 1140 380 1060 380 {}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l44 lab=VSS}
C {devices/capa.sym} 1720 490 0 0 {name=Cw6 value=3f m=1}
T {wire load} 1740 490 0 0 0.15 0.15 {}
N 1660 460 1720 460 {}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l45 lab=VSS}
