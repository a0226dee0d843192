v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=REFL}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=GI}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=GQ}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=P2}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=P3}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=P4}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=P5}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {reflector} -400 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.84e-6 l=8.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=REFL}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=P4}
T {branch 1-4, 50 ohm high-pass} 25 35 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=8.84e-6 l=8.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=P2}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=P3}
T {branch 2-3, 50 ohm high-pass} 225 35 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=5.23e-6 l=5.23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=REFL}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=VSS}
T {port 1 shunt, less wire} 425 35 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=6.16e-6 l=6.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=P4}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=VSS}
T {port 4 shunt, less wire} 625 35 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5 model=cap_cmim w=8.66e-6 l=8.66e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=P3}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=VSS}
T {port 3 and line end} 825 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=4e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l11 lab=P4}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l12 lab=VSS}
T {isolated port load, 50 ohm} 1025 35 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 200 0 0 {name=Cw1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l13 lab=REFL}
C {devices/lab_pin.sym} 0 230 0 0 {name=l14 lab=VSS}
T {wire load} 25 235 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 200 0 0 {name=Cw2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 170 0 0 {name=l15 lab=P2}
C {devices/lab_pin.sym} 200 230 0 0 {name=l16 lab=VSS}
T {wire load} 225 235 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 200 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 170 0 0 {name=l17 lab=P3}
C {devices/lab_pin.sym} 400 230 0 0 {name=l18 lab=VSS}
T {wire load} 425 235 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 200 0 0 {name=Cw4 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 170 0 0 {name=l19 lab=P4}
C {devices/lab_pin.sym} 600 230 0 0 {name=l20 lab=VSS}
T {wire load} 625 235 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 200 0 0 {name=Cw5 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l21 lab=P5}
C {devices/lab_pin.sym} 800 230 0 0 {name=l22 lab=VSS}
T {wire load} 825 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI1 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l23 lab=P2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l24 lab=gi_gate}
C {devices/lab_pin.sym} 20 430 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l26 lab=VSS}
T {termination, 270 um for 4 ohm} 25 435 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RI1 w=1e-6 l=2.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l27 lab=GI}
C {devices/lab_pin.sym} 200 430 0 0 {name=l28 lab=gi_gate}
T {gate resistor, 700 ohm} 225 435 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 400 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 370 0 0 {name=l29 lab=gi_gate}
C {devices/lab_pin.sym} 400 430 0 0 {name=l30 lab=VSS}
T {wire load} 425 435 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 400 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l31 lab=GI}
C {devices/lab_pin.sym} 600 430 0 0 {name=l32 lab=VSS}
T {wire load} 625 435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MQ1 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l33 lab=P5}
C {devices/lab_pin.sym} -20 700 0 0 {name=l34 lab=gq_gate}
C {devices/lab_pin.sym} 20 730 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 0 {name=l36 lab=VSS}
T {termination, mirrors I} 25 735 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RQ1 w=1e-6 l=2.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l37 lab=GQ}
C {devices/lab_pin.sym} 200 730 0 0 {name=l38 lab=gq_gate}
C {devices/capa.sym} 400 700 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 670 0 0 {name=l39 lab=gq_gate}
C {devices/lab_pin.sym} 400 730 0 0 {name=l40 lab=VSS}
T {wire load} 425 735 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 700 0 0 {name=Cw9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 670 0 0 {name=l41 lab=GQ}
C {devices/lab_pin.sym} 600 730 0 0 {name=l42 lab=VSS}
T {wire load} 625 735 0 0 0.15 0.15 {}
T {The gate resistor lets the gate follow the drain at 24 GHz through Cgd, which keeps the triode linear at 0 dBm.} 0 950 0 0 0.15 0.15 {}
