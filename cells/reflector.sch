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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI1 l=0.13u w=74u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l23 lab=P2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l24 lab=gi_fine}
C {devices/lab_pin.sym} 20 430 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l26 lab=VSS}
T {fine segment, turns on first} 25 435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MI2 l=0.13u w=196u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l27 lab=P2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l28 lab=gi_coarse}
C {devices/lab_pin.sym} 220 430 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 0 {name=l30 lab=VSS}
T {coarse segment, reach below 4 ohm} 225 435 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RI1 w=0.5e-6 l=5.41e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l31 lab=GI}
C {devices/lab_pin.sym} 400 430 0 0 {name=l32 lab=gi_fine}
T {fine gate, 2.92k} 425 435 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RI2 w=0.5e-6 l=45.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 600 430 0 0 {name=l34 lab=gi_fine}
T {fine offset, 23.4k} 625 435 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RI3 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l35 lab=GI}
C {devices/lab_pin.sym} 800 430 0 0 {name=l36 lab=gi_coarse}
T {coarse gate, 455 ohm} 825 435 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RI4 w=0.5e-6 l=90.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l37 lab=gi_coarse}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l38 lab=VSS}
T {coarse divider, 46.8k} 1025 435 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RI5 w=0.5e-6 l=262.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l39 lab=gi_fine}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l40 lab=VSS}
T {fine divider, 135k} 1825 435 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 400 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l41 lab=gi_fine}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l42 lab=VSS}
T {wire load} 1225 435 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 400 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l43 lab=gi_coarse}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l44 lab=VSS}
T {wire load} 1425 435 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 400 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l45 lab=GI}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l46 lab=VSS}
T {wire load} 1625 435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MQ1 l=0.13u w=74u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l47 lab=P5}
C {devices/lab_pin.sym} -20 700 0 0 {name=l48 lab=gq_fine}
C {devices/lab_pin.sym} 20 730 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 0 {name=l50 lab=VSS}
T {fine segment, turns on first} 25 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MQ2 l=0.13u w=196u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l51 lab=P5}
C {devices/lab_pin.sym} 180 700 0 0 {name=l52 lab=gq_coarse}
C {devices/lab_pin.sym} 220 730 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 220 700 0 0 {name=l54 lab=VSS}
T {coarse segment, reach below 4 ohm} 225 735 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=RQ1 w=0.5e-6 l=5.41e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l55 lab=GQ}
C {devices/lab_pin.sym} 400 730 0 0 {name=l56 lab=gq_fine}
T {fine gate, 2.92k} 425 735 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=RQ2 w=0.5e-6 l=45.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 600 730 0 0 {name=l58 lab=gq_fine}
T {fine offset, 23.4k} 625 735 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 700 0 0 {name=RQ3 w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l59 lab=GQ}
C {devices/lab_pin.sym} 800 730 0 0 {name=l60 lab=gq_coarse}
T {coarse gate, 455 ohm} 825 735 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=RQ4 w=0.5e-6 l=90.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l61 lab=gq_coarse}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l62 lab=VSS}
T {coarse divider, 46.8k} 1025 735 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 700 0 0 {name=RQ5 w=0.5e-6 l=262.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l63 lab=gq_fine}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l64 lab=VSS}
T {fine divider, 135k} 1825 735 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 700 0 0 {name=Cw9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l65 lab=gq_fine}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l66 lab=VSS}
T {wire load} 1225 735 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 700 0 0 {name=Cw10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l67 lab=gq_coarse}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l68 lab=VSS}
T {wire load} 1425 735 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 700 0 0 {name=Cw11 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l69 lab=GQ}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l70 lab=VSS}
T {wire load} 1625 735 0 0 0.15 0.15 {}
T {Gate drives of both segments stay behind rppd so that the gate follows the drain at 24 GHz.} 0 950 0 0 0.15 0.15 {}
T {The fine gate idles near 0.13 V at code 0. A higher offset gives finer steps, but a 0 dBm swing then turns the segment on.} 0 970 0 0 0.15 0.15 {}
