v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -30 200 -100 {}
N 200 30 200 120 {}
N 340 -30 340 -140 {}
N 340 30 340 100 {}
N 460 0 440 0 {}
N 500 0 520 0 {}
N 500 -30 500 -160 {}
N 440 0 440 -200 {}
N 500 30 500 140 {}
N 520 0 520 100 {}
N 600 0 580 0 {}
N 640 0 660 0 {}
N 640 -30 640 -120 {}
N 580 0 580 -140 {}
N 640 30 640 140 {}
N 660 0 660 100 {}
N 760 -30 760 -180 {}
N 760 30 760 100 {}
N 880 0 860 0 {}
N 920 0 940 0 {}
N 920 -30 920 -100 {}
N 860 0 860 -160 {}
N 920 30 920 160 {}
N 940 0 940 -100 {}
N 1020 0 1000 0 {}
N 1060 0 1080 0 {}
N 1060 -30 1060 -100 {}
N 1000 0 1000 -160 {}
N 1060 30 1060 180 {}
N 1080 0 1080 -100 {}
N 1180 -30 1180 -100 {}
N 1180 30 1180 180 {}
N 1320 -30 1320 -120 {}
N 1320 30 1320 100 {}
N 1440 0 1420 0 {}
N 1480 0 1500 0 {}
N 1480 -30 1480 -100 {}
N 1420 0 1420 -120 {}
N 1480 30 1480 200 {}
N 1500 0 1500 -100 {}
N 1600 -30 1600 -200 {}
N 1600 30 1600 100 {}
N 1720 0 1700 0 {}
N 1760 0 1780 0 {}
N 1760 -30 1760 -100 {}
N 1700 0 1700 -120 {}
N 1760 30 1760 220 {}
N 1780 0 1780 -100 {}
N 1860 0 1840 0 {}
N 1900 0 1920 0 {}
N 1900 -30 1900 -220 {}
N 1840 0 1840 -220 {}
N 1900 30 1900 100 {}
N 1920 0 1920 100 {}
N 2020 -30 2020 -100 {}
N 2020 30 2020 240 {}
N 2160 -30 2160 -240 {}
N 2160 30 2160 100 {}
N 2300 -30 2300 -240 {}
N 2300 30 2300 100 {}
N 2420 0 2400 0 {}
N 2460 0 2480 0 {}
N 2460 -30 2460 -100 {}
N 2400 0 2400 -240 {}
N 2460 30 2460 260 {}
N 2480 0 2480 100 {}
N 2560 0 2540 0 {}
N 2600 0 2620 0 {}
N 2600 -30 2600 -260 {}
N 2540 0 2540 -220 {}
N 2600 30 2600 100 {}
N 2620 0 2620 100 {}
N 2720 -30 2720 -100 {}
N 2720 30 2720 280 {}
N 2860 -30 2860 -280 {}
N 2860 30 2860 100 {}
N 3000 -30 3000 -280 {}
N 3000 30 3000 100 {}
N 3120 0 3100 0 {}
N 3160 0 3180 0 {}
N 3160 -30 3160 -100 {}
N 3100 0 3100 -280 {}
N 3160 30 3160 300 {}
N 3180 0 3180 100 {}
N 3260 0 3240 0 {}
N 3300 0 3320 0 {}
N 3300 -30 3300 -300 {}
N 3240 0 3240 -220 {}
N 3300 30 3300 100 {}
N 3320 0 3320 100 {}
N 3420 -30 3420 -260 {}
N 3420 30 3420 100 {}
N 3560 -30 3560 -300 {}
N 3560 30 3560 100 {}
N 0 -100 3700 -100 {lab=VDD}
N 200 120 3710 120 {lab=vr}
N 340 -140 3720 -140 {lab=vr}
N 0 100 3730 100 {lab=VSS}
N 500 -160 3740 -160 {lab=o1}
N 440 -200 3750 -200 {lab=vt}
N 500 140 3760 140 {lab=tail}
N 0 -120 3770 -120 {lab=VBP}
N 760 -180 3780 -180 {lab=tail}
N 920 160 3790 160 {lab=o1}
N 0 180 3800 180 {lab=VBP}
N 1480 200 3810 200 {lab=vt}
N 1760 220 3820 220 {lab=ns}
N 1840 -220 3830 -220 {lab=ns}
N 2020 240 3840 240 {lab=x}
N 2160 -240 3850 -240 {lab=x}
N 0 260 3860 260 {lab=VS}
N 0 -260 3870 -260 {lab=VS}
N 2720 280 3880 280 {lab=xu}
N 2860 -280 3890 -280 {lab=xu}
N 0 300 3900 300 {lab=VSU}
N 0 -300 3910 -300 {lab=VSU}
N 3770 -120 3770 180 {}
N 1180 180 3770 180 {lab=VBP}
N 3720 -140 3720 120 {}
N 200 120 3720 120 {lab=vr}
N 3740 -160 3740 160 {}
N 920 160 3740 160 {lab=o1}
N 3780 -180 3780 140 {}
N 640 140 3780 140 {lab=tail}
N 3750 -200 3750 200 {}
N 1480 200 3750 200 {lab=vt}
N 3830 -220 3830 220 {}
N 1760 220 3830 220 {lab=ns}
N 3850 -240 3850 240 {}
N 2020 240 3850 240 {lab=x}
N 3870 -260 3870 260 {}
N 2460 260 3870 260 {lab=VS}
N 3890 -280 3890 280 {}
N 2720 280 3890 280 {lab=xu}
N 3910 -300 3910 300 {}
N 3160 300 3910 300 {lab=VSU}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rd1 w=0.5e-6 l=47.808e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=Rd2 w=0.5e-6 l=67.038e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=Rt w=0.5e-6 l=38.192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=Cbp model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {devices/capa.sym} 1320 0 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MPr l=1u w=8u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rr w=0.5e-6 l=67.038e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 0 0 0 {name=MPs l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MNd l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2020 0 0 0 {name=Rk1 w=0.5e-6 l=62.038e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=Rk2 w=0.5e-6 l=52.808e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=Cx model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 0 0 {name=MNf l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 0 0 0 {name=MNs l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2720 0 0 0 {name=Rk3 w=0.5e-6 l=45.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2860 0 0 0 {name=Rk4 w=0.5e-6 l=68.962e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=Cxu model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 0 0 0 {name=MNfu l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 0 0 0 {name=MNsu l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 3420 0 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 3560 0 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/iopin.sym} 0 -260 0 0 {name=p0 lab=VS}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VSU}
C {devices/opin.sym} 0 -120 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} 0 -100 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 100 0 0 {name=p4 lab=VSS}
T {7/12 of VDD} 175 45 0 0 0.13 0.13 {}
T {7/12 of VDD} 315 45 0 0 0.13 0.13 {}
T {input pair} 455 45 0 0 0.13 0.13 {}
T {input pair} 595 45 0 0 0.13 0.13 {}
T {tail, about 12 uA} 735 45 0 0 0.13 0.13 {}
T {mirror load} 875 45 0 0 0.13 0.13 {}
T {mirror load} 1015 45 0 0 0.13 0.13 {}
T {dominant pole} 1155 45 0 0 0.13 0.13 {}
T {wire load} 1295 45 0 0 0.13 0.13 {}
T {2 units, 20 uA at 1.2 V} 1435 45 0 0 0.13 0.13 {}
T {35k, 20 uA at 1.2 V} 1575 45 0 0 0.13 0.13 {}
T {1 unit, 10 uA} 1715 45 0 0 0.13 0.13 {}
T {sink mirror} 1855 45 0 0 0.13 0.13 {}
T {VS gate at 0.46 of VDD} 1995 45 0 0 0.13 0.13 {}
T {VS gate at 0.46 of VDD} 2135 45 0 0 0.13 0.13 {}
T {filter} 2275 45 0 0 0.13 0.13 {}
T {follower, the segments' unit} 2415 45 0 0 0.13 0.13 {}
T {4 units, 40 uA} 2555 45 0 0 0.13 0.13 {}
T {VSU gate at 0.60 of VDD} 2695 45 0 0 0.13 0.13 {}
T {VSU gate at 0.60 of VDD} 2835 45 0 0 0.13 0.13 {}
T {filter} 2975 45 0 0 0.13 0.13 {}
T {follower, the segments' unit} 3115 45 0 0 0.13 0.13 {}
T {4 units, 40 uA} 3255 45 0 0 0.13 0.13 {}
T {wire load} 3395 45 0 0 0.13 0.13 {}
T {wire load} 3535 45 0 0 0.13 0.13 {}
T {refbias} 0 -400 0 0 0.4 0.4 {}
T {The OTA holds 7/12 of VDD across Rr, so every offset current follows VDD over a resistor ratio.} 0 360 0 0 0.15 0.15 {}
T {MNf and MNfu copy the threshold of a segment finger onto VS and VSU, so each segment turns on at a fixed code over the corners.} 0 385 0 0 0.15 0.15 {}
