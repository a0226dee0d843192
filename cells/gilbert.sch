v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilbert} -400 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=RFP}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=RFN}
C {devices/iopin.sym} -400 -80 0 0 {name=p3 lab=LOP}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=LON}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -400 80 0 0 {name=p7 lab=IB}
C {devices/iopin.sym} -400 120 0 0 {name=p8 lab=VCC}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=RFP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=BP}
T {RF block} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=RFN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 lab=BN}
T {RF block} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=1e-6 l=19.211e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=VRF}
C {devices/lab_pin.sym} 640 30 0 0 {name=l6 lab=BP}
T {base feed} 680 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=1e-6 l=19.211e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l7 lab=VRF}
C {devices/lab_pin.sym} 960 30 0 0 {name=l8 lab=BN}
T {base feed} 1000 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l9 lab=CP}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l10 lab=BP}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l11 lab=EP}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l12 lab=VSS}
T {RF pair, one finger for a short transit} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 lab=CN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=BN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 lab=VSS}
T {RF pair, one finger for a short transit} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R3 w=5e-6 l=3.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l17 lab=EP}
C {devices/lab_pin.sym} 0 270 0 0 {name=l18 lab=TAIL}
T {degeneration for P1dB, less for the one-finger emitter resistance} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=R4 w=5e-6 l=3.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 320 270 0 0 {name=l20 lab=TAIL}
T {degeneration for P1dB, less for the one-finger emitter resistance} 360 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 240 0 0 {name=R5 w=5e-6 l=2.484e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 210 0 0 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 640 270 0 0 {name=l22 lab=VSS}
T {tail} 680 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=R6 w=1e-6 l=3.037e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 210 0 0 {name=l23 lab=VCC}
C {devices/lab_pin.sym} 960 270 0 0 {name=l24 lab=CP}
T {folded collector feed} 1000 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 240 0 0 {name=R7 w=1e-6 l=3.037e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 210 0 0 {name=l25 lab=VCC}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l26 lab=CN}
T {folded collector feed} 1320 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 240 0 0 {name=C3 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 210 0 0 {name=l27 lab=CP}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l28 lab=EA}
T {fold coupling} 1640 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C4 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l29 lab=CN}
C {devices/lab_pin.sym} 0 510 0 0 {name=l30 lab=EB}
T {fold coupling} 40 520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 320 480 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 450 0 0 {name=l31 lab=OUTP}
C {devices/lab_pin.sym} 300 480 0 0 {name=l32 lab=LOQP}
C {devices/lab_pin.sym} 340 510 0 0 {name=l33 lab=EA}
C {devices/lab_pin.sym} 340 480 0 0 {name=l34 lab=VSS}
T {switch} 360 520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 640 480 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 450 0 0 {name=l35 lab=OUTN}
C {devices/lab_pin.sym} 620 480 0 0 {name=l36 lab=LOQN}
C {devices/lab_pin.sym} 660 510 0 0 {name=l37 lab=EA}
C {devices/lab_pin.sym} 660 480 0 0 {name=l38 lab=VSS}
T {switch} 680 520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 960 480 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 450 0 0 {name=l39 lab=OUTN}
C {devices/lab_pin.sym} 940 480 0 0 {name=l40 lab=LOQP}
C {devices/lab_pin.sym} 980 510 0 0 {name=l41 lab=EB}
C {devices/lab_pin.sym} 980 480 0 0 {name=l42 lab=VSS}
T {switch} 1000 520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1280 480 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l43 lab=OUTP}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l44 lab=LOQN}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l45 lab=EB}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l46 lab=VSS}
T {switch} 1320 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 480 0 0 {name=R8 w=2e-6 l=10.378e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l47 lab=EA}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l48 lab=VSS}
T {quad current, halved to halve its switching offset} 1640 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R9 w=2e-6 l=10.378e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l49 lab=EB}
C {devices/lab_pin.sym} 0 750 0 0 {name=l50 lab=VSS}
T {quad current, halved to halve its switching offset} 40 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 720 0 0 {name=R10 w=4e-6 l=23.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 690 0 0 {name=l51 lab=VCC}
C {devices/lab_pin.sym} 320 750 0 0 {name=l52 lab=OUTP}
T {load, sets output CM, 95 um2 for matching} 360 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 720 0 0 {name=R11 w=4e-6 l=23.76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 690 0 0 {name=l53 lab=VCC}
C {devices/lab_pin.sym} 640 750 0 0 {name=l54 lab=OUTN}
T {load, sets output CM, 95 um2 for matching} 680 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 720 0 0 {name=C5 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 690 0 0 {name=l55 lab=LOP}
C {devices/lab_pin.sym} 960 750 0 0 {name=l56 lab=LOBP}
T {LO block} 1000 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 720 0 0 {name=C6 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l57 lab=LON}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l58 lab=LOBN}
T {LO block} 1320 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 720 0 0 {name=R12 w=10e-6 l=1.790e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l59 lab=IB}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l60 lab=LOBP}
T {LO termination} 1640 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R13 w=10e-6 l=1.790e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l61 lab=IB}
C {devices/lab_pin.sym} 0 990 0 0 {name=l62 lab=LOBN}
T {LO termination} 40 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 960 0 0 {name=R14 w=1e-6 l=5.282e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 930 0 0 {name=l63 lab=IB}
C {devices/lab_pin.sym} 320 990 0 0 {name=l64 lab=VRF}
T {LO level above RF} 360 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 640 960 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 930 0 0 {name=l65 lab=VRF}
C {devices/lab_pin.sym} 620 960 0 0 {name=l66 lab=VRF}
C {devices/lab_pin.sym} 660 990 0 0 {name=l67 lab=ER}
C {devices/lab_pin.sym} 660 960 0 0 {name=l68 lab=VSS}
T {bias replica} 680 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 960 0 0 {name=R15 w=1e-6 l=26.949e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 930 0 0 {name=l69 lab=ER}
C {devices/lab_pin.sym} 960 990 0 0 {name=l70 lab=VSS}
T {sets RF current} 1000 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 960 0 0 {name=C7 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l71 lab=IB}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l72 lab=VSS}
T {LO common bypass} 1320 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 960 0 0 {name=C8 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l73 lab=VRF}
C {devices/lab_pin.sym} 1600 990 0 0 {name=l74 lab=VSS}
T {bias bypass} 1640 1000 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l76 lab=VSS}
T {wire load} 40 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 320 1200 0 0 {name=Cw2 value=5f m=1}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l78 lab=VSS}
T {wire load} 360 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 1200 0 0 {name=Cw3 value=4f m=1}
C {devices/lab_pin.sym} 640 1170 0 0 {name=l79 lab=EA}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l80 lab=VSS}
T {wire load} 680 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 960 1200 0 0 {name=Cw4 value=4f m=1}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l81 lab=EB}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l82 lab=VSS}
T {wire load} 1000 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 1200 0 0 {name=R16 w=1e-6 l=2.26e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l83 lab=LOBP}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l84 lab=LOQP}
T {LO lag tracks the RF path's} 1320 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R17 w=1e-6 l=2.26e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l85 lab=LOBN}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l86 lab=LOQN}
T {LO lag tracks the RF path's} 1640 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1440 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l87 lab=LOQP}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l88 lab=VSS}
T {wire load} 40 1480 0 0 0.15 0.15 {}
C {devices/capa.sym} 320 1440 0 0 {name=Cw6 value=2f m=1}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l89 lab=LOQN}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l90 lab=VSS}
T {wire load} 360 1480 0 0 0.15 0.15 {}
