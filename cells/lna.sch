v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna} -400 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -80 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=VCC}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=VSS}
C {ind_q15.sym} 0 0 0 0 {name=L6 l=3.45n}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=RFIN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=LT}
T {open at 24 GHz} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R11 w=20e-6 l=1.020e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=LT}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 lab=VSS}
T {terminates below band for mu} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C1 model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=RFIN}
C {devices/lab_pin.sym} 640 30 0 0 {name=l6 lab=IN}
T {input block} 680 40 0 0 0.15 0.15 {}
C {ind_q15.sym} 960 0 0 0 {name=L1 l=384p}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 960 30 0 0 {name=l8 lab=B1}
T {base match, centred between the slow and fast corners for S11} 1000 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l9 lab=X1}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l10 lab=B1}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l11 lab=E1}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l12 lab=VSS}
T {noise match density} 1320 40 0 0 0.15 0.15 {}
C {ind_q15.sym} 1600 0 0 0 {name=L2 l=76.5p}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 lab=E1}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 lab=VSS}
T {real part 50 ohm} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=C6 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l15 lab=B1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l16 lab=E1}
T {lowers current gain for P1dB} 40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 320 240 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 340 210 0 0 {name=l17 lab=C2}
C {devices/lab_pin.sym} 300 240 0 0 {name=l18 lab=CAS}
C {devices/lab_pin.sym} 340 270 0 0 {name=l19 lab=X1}
C {devices/lab_pin.sym} 340 240 0 0 {name=l20 lab=VSS}
T {cascode} 360 280 0 0 0.15 0.15 {}
C {ind_q15.sym} 640 240 0 0 {name=L3 l=600p}
C {devices/lab_pin.sym} 640 210 0 0 {name=l21 lab=VCC}
C {devices/lab_pin.sym} 640 270 0 0 {name=l22 lab=C2}
T {tunes node C2 above the band, so the resistor corner offsets part of the HBT corner} 680 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=R1 w=5e-6 l=2.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 210 0 0 {name=l23 lab=VCC}
C {devices/lab_pin.sym} 960 270 0 0 {name=l24 lab=C2}
T {sets stage gain, high enough for the noise figure} 1000 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 240 0 0 {name=C2 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 210 0 0 {name=l25 lab=C2}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l26 lab=B3}
T {interstage block} 1320 280 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 240 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l27 lab=X3}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l28 lab=B3}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l29 lab=E3}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l30 lab=VSS}
T {linearity current} 1640 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R2 w=20e-6 l=3.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l31 lab=E3}
C {devices/lab_pin.sym} 0 510 0 0 {name=l32 lab=E4}
T {degeneration, holds stage 2 near 1.6 mA} 40 520 0 0 0.15 0.15 {}
C {ind_q15.sym} 320 480 0 0 {name=L5 l=1000p}
C {devices/lab_pin.sym} 320 450 0 0 {name=l33 lab=E4}
C {devices/lab_pin.sym} 320 510 0 0 {name=l34 lab=VSS}
T {degeneration without drop, sets LNA gain} 360 520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 640 480 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 660 450 0 0 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 620 480 0 0 {name=l36 lab=CAS}
C {devices/lab_pin.sym} 660 510 0 0 {name=l37 lab=X3}
C {devices/lab_pin.sym} 660 480 0 0 {name=l38 lab=VSS}
T {cascode, small for less output capacitance} 680 520 0 0 0.15 0.15 {}
C {ind_q15.sym} 960 480 0 0 {name=L4 l=1200p}
C {devices/lab_pin.sym} 960 450 0 0 {name=l39 lab=VCC}
C {devices/lab_pin.sym} 960 510 0 0 {name=l40 lab=OUT}
T {resonates mixer inputs, above the band like L3} 1000 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 480 0 0 {name=R3 w=2e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l41 lab=VCC}
C {devices/lab_pin.sym} 1280 510 0 0 {name=l42 lab=OUT}
T {low Q, so the HBT corner turns the phase less} 1320 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 480 0 0 {name=R4 w=2e-6 l=4.880e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l43 lab=IB}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l44 lab=VR1}
T {second stage offset} 1640 520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 720 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 690 0 0 {name=l45 lab=VR1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l46 lab=VR1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l47 lab=ER}
C {devices/lab_pin.sym} 20 720 0 0 {name=l48 lab=VSS}
T {bias replica} 40 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 720 0 0 {name=R5 w=1e-6 l=2.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 690 0 0 {name=l49 lab=ER}
C {devices/lab_pin.sym} 320 750 0 0 {name=l50 lab=VSS}
T {sets mirror ratio, 5.9 mA at tt} 360 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 720 0 0 {name=R6 w=1e-6 l=3.734e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 690 0 0 {name=l51 lab=VR1}
C {devices/lab_pin.sym} 640 750 0 0 {name=l52 lab=IN}
T {base feed} 680 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 720 0 0 {name=R7 w=1e-6 l=7.603e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 690 0 0 {name=l53 lab=IB}
C {devices/lab_pin.sym} 960 750 0 0 {name=l54 lab=B3}
T {base feed} 1000 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 720 0 0 {name=C3 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l55 lab=VR1}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l56 lab=VSS}
T {bias bypass} 1320 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 720 0 0 {name=C4 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l57 lab=IB}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l58 lab=VSS}
T {bias bypass} 1640 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R8 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l59 lab=VCC}
C {devices/lab_pin.sym} 0 990 0 0 {name=l60 lab=CAS}
T {cascode base at 1.58 V keeps Q1 and Q3 out of saturation} 40 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 960 0 0 {name=R9 w=1e-6 l=104.334e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 930 0 0 {name=l61 lab=CAS}
C {devices/lab_pin.sym} 320 990 0 0 {name=l62 lab=VSS}
T {cascode divider} 360 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 960 0 0 {name=C5 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 930 0 0 {name=l63 lab=CAS}
C {devices/lab_pin.sym} 640 990 0 0 {name=l64 lab=VSS}
T {cascode base bypass} 680 1000 0 0 0.15 0.15 {}
C {devices/capa.sym} 960 960 0 0 {name=Cw1 value=8f m=1}
C {devices/lab_pin.sym} 960 930 0 0 {name=l65 lab=OUT}
C {devices/lab_pin.sym} 960 990 0 0 {name=l66 lab=VSS}
T {wire load} 1000 1000 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 960 0 0 {name=Cw2 value=5f m=1}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l67 lab=C2}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l68 lab=VSS}
T {wire load} 1320 1000 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 960 0 0 {name=Cw3 value=5f m=1}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l69 lab=B1}
C {devices/lab_pin.sym} 1600 990 0 0 {name=l70 lab=VSS}
T {wire load} 1640 1000 0 0 0.15 0.15 {}
