v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbamp} -400 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -80 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=IB}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=VCC}
C {devices/iopin.sym} -400 80 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=E1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {low VBE for headroom} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=E2}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
T {low VBE for headroom} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=1e-6 l=2.573e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=E1}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=E2}
T {sets 6 dB, no DC drop} 680 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l11 lab=E1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 lab=VB}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=S1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=VSS}
T {emitter source} 1000 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l15 lab=E2}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 lab=VB}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=S2}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l18 lab=VSS}
T {emitter source} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=10e-6 l=3.714e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l19 lab=S1}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l20 lab=VSS}
T {source degeneration} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R3 w=10e-6 l=3.714e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l21 lab=S2}
C {devices/lab_pin.sym} 0 270 0 0 {name=l22 lab=VSS}
T {source degeneration} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=R4 w=1e-6 l=4.121e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l23 lab=VCC}
C {devices/lab_pin.sym} 320 270 0 0 {name=l24 lab=OUTP}
T {load to VCC} 360 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 240 0 0 {name=R5 w=1e-6 l=12.633e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 210 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 640 270 0 0 {name=l26 lab=VSS}
T {pulls CM to comparator range} 680 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=R6 w=1e-6 l=4.121e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 210 0 0 {name=l27 lab=VCC}
C {devices/lab_pin.sym} 960 270 0 0 {name=l28 lab=OUTN}
T {load to VCC} 1000 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 240 0 0 {name=R7 w=1e-6 l=12.633e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 210 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l30 lab=VSS}
T {pulls CM to comparator range} 1320 280 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 240 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l31 lab=IB}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l32 lab=IB}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l33 lab=ER}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l34 lab=VSS}
T {mirror input} 1640 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R8 w=1e-6 l=6.984e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l35 lab=ER}
C {devices/lab_pin.sym} 0 510 0 0 {name=l36 lab=VSS}
T {ratio ten} 40 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 480 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 0 {name=l37 lab=IB}
C {devices/lab_pin.sym} 320 510 0 0 {name=l38 lab=VSS}
T {bias bypass} 360 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 480 0 0 {name=R9 w=1e-6 l=3.734e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 450 0 0 {name=l39 lab=IB}
C {devices/lab_pin.sym} 640 510 0 0 {name=l40 lab=VB}
T {isolates source bases} 680 520 0 0 0.15 0.15 {}
C {devices/capa.sym} 960 480 0 0 {name=Cw1 value=6f m=1}
C {devices/lab_pin.sym} 960 450 0 0 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 960 510 0 0 {name=l42 lab=VSS}
T {wire load} 1000 520 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 480 0 0 {name=Cw2 value=6f m=1}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 1280 510 0 0 {name=l44 lab=VSS}
T {wire load} 1320 520 0 0 0.15 0.15 {}
