v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -30 200 -140 {}
N 200 30 200 120 {}
N 340 -30 340 -160 {}
N 340 30 340 100 {}
N 620 -30 620 -160 {}
N 620 30 620 140 {}
N 760 -30 760 -180 {}
N 760 30 760 100 {}
N 1040 -30 1040 -200 {}
N 1040 30 1040 160 {}
N 1180 -30 1180 -220 {}
N 1180 30 1180 180 {}
N 1440 0 1420 0 {}
N 1480 0 1500 0 {}
N 1480 -30 1480 -100 {}
N 1420 0 1420 -120 {}
N 1480 30 1480 200 {}
N 1500 0 1500 -100 {}
N 1600 -30 1600 -240 {}
N 1600 30 1600 220 {}
N 1880 -30 1880 -260 {}
N 1880 30 1880 180 {}
N 2000 0 1980 0 {}
N 2040 0 2060 0 {}
N 2040 -30 2040 -200 {}
N 1980 0 1980 -240 {}
N 2040 30 2040 240 {}
N 2060 0 2060 100 {}
N 2140 0 2120 0 {}
N 2180 0 2200 0 {}
N 2180 -30 2180 -100 {}
N 2120 0 2120 -120 {}
N 2180 30 2180 260 {}
N 2200 0 2200 -100 {}
N 2300 -30 2300 -280 {}
N 2300 30 2300 220 {}
N 2580 -30 2580 -300 {}
N 2580 30 2580 180 {}
N 2700 0 2680 0 {}
N 2740 0 2760 0 {}
N 2740 -30 2740 -200 {}
N 2680 0 2680 -280 {}
N 2740 30 2740 280 {}
N 2760 0 2760 100 {}
N 2860 -30 2860 -320 {}
N 2860 30 2860 300 {}
N 3140 -30 3140 -340 {}
N 3140 30 3140 320 {}
N 3420 -30 3420 -360 {}
N 3420 30 3420 340 {}
N 3700 -30 3700 -380 {}
N 3700 30 3700 100 {}
N 3840 -30 3840 -200 {}
N 3840 30 3840 360 {}
N 3980 -30 3980 -400 {}
N 3980 30 3980 380 {}
N 4100 0 4080 0 {}
N 4140 0 4160 0 {}
N 4140 -30 4140 -400 {}
N 4080 0 4080 -320 {}
N 4140 30 4140 380 {}
N 4160 0 4160 100 {}
N 4240 0 4220 0 {}
N 4280 0 4300 0 {}
N 4280 -30 4280 -400 {}
N 4220 0 4220 -340 {}
N 4280 30 4280 380 {}
N 4300 0 4300 100 {}
N 4380 0 4360 0 {}
N 4420 0 4440 0 {}
N 4420 -30 4420 -400 {}
N 4360 0 4360 -360 {}
N 4420 30 4420 380 {}
N 4440 0 4440 100 {}
N 4520 0 4500 0 {}
N 4560 0 4580 0 {}
N 4560 -30 4560 -400 {}
N 4500 0 4500 -380 {}
N 4560 30 4560 380 {}
N 4580 0 4580 100 {}
N 4800 0 4780 0 {}
N 4840 0 4860 0 {}
N 4840 -30 4840 -100 {}
N 4780 0 4780 -120 {}
N 4840 30 4840 400 {}
N 4860 0 4860 -100 {}
N 4960 -30 4960 -420 {}
N 4960 30 4960 420 {}
N 5240 -30 5240 -460 {}
N 5240 30 5240 180 {}
N 5360 0 5340 0 {}
N 5400 0 5420 0 {}
N 5400 -30 5400 -440 {}
N 5340 0 5340 -420 {}
N 5400 30 5400 440 {}
N 5420 0 5420 100 {}
N 5500 0 5480 0 {}
N 5540 0 5560 0 {}
N 5540 -30 5540 -100 {}
N 5480 0 5480 -120 {}
N 5540 30 5540 460 {}
N 5560 0 5560 -100 {}
N 5660 -30 5660 -480 {}
N 5660 30 5660 420 {}
N 5940 -30 5940 -500 {}
N 5940 30 5940 180 {}
N 6060 0 6040 0 {}
N 6100 0 6120 0 {}
N 6100 -30 6100 -440 {}
N 6040 0 6040 -480 {}
N 6100 30 6100 480 {}
N 6120 0 6120 100 {}
N 6220 -30 6220 -520 {}
N 6220 30 6220 500 {}
N 6500 -30 6500 -540 {}
N 6500 30 6500 520 {}
N 6780 -30 6780 -560 {}
N 6780 30 6780 540 {}
N 7060 -30 7060 -580 {}
N 7060 30 7060 100 {}
N 7200 -30 7200 -440 {}
N 7200 30 7200 560 {}
N 7340 -30 7340 -600 {}
N 7340 30 7340 380 {}
N 7460 0 7440 0 {}
N 7500 0 7520 0 {}
N 7500 -30 7500 -600 {}
N 7440 0 7440 -520 {}
N 7500 30 7500 380 {}
N 7520 0 7520 100 {}
N 7600 0 7580 0 {}
N 7640 0 7660 0 {}
N 7640 -30 7640 -600 {}
N 7580 0 7580 -540 {}
N 7640 30 7640 380 {}
N 7660 0 7660 100 {}
N 7740 0 7720 0 {}
N 7780 0 7800 0 {}
N 7780 -30 7780 -600 {}
N 7720 0 7720 -560 {}
N 7780 30 7780 380 {}
N 7800 0 7800 100 {}
N 7880 0 7860 0 {}
N 7920 0 7940 0 {}
N 7920 -30 7920 -600 {}
N 7860 0 7860 -580 {}
N 7920 30 7920 380 {}
N 7940 0 7940 100 {}
N 8180 -30 8180 -620 {}
N 8180 30 8180 100 {}
N 8320 -30 8320 -620 {}
N 8320 30 8320 100 {}
N 8460 -30 8460 -640 {}
N 8460 30 8460 100 {}
N 0 -140 8600 -140 {lab=REFL}
N 0 120 8610 120 {lab=N1}
N 0 -160 8620 -160 {lab=N1}
N 0 100 8630 100 {lab=VSS}
N 0 140 8640 140 {lab=CPL}
N 0 -180 8650 -180 {lab=CPL}
N 0 -200 8660 -200 {lab=THRU}
N 0 160 8670 160 {lab=ISO}
N 0 -220 8680 -220 {lab=ISO}
N 0 180 8690 180 {lab=VS}
N 0 -100 8700 -100 {lab=VDD}
N 0 -120 8710 -120 {lab=VBP}
N 1480 200 8720 200 {lab=gi0}
N 1600 -240 8730 -240 {lab=gi0}
N 0 220 8740 220 {lab=GI}
N 1880 240 8750 240 {lab=di0}
N 1880 -260 8760 -260 {lab=di0}
N 2180 260 8770 260 {lab=gi1}
N 2300 -280 8780 -280 {lab=gi1}
N 2580 280 8790 280 {lab=di1}
N 2580 -300 8800 -300 {lab=di1}
N 0 -320 8810 -320 {lab=GI}
N 2860 300 8820 300 {lab=gi3}
N 3000 -340 8830 -340 {lab=gi3}
N 3140 320 8840 320 {lab=gi4}
N 3280 -360 8850 -360 {lab=gi4}
N 3420 340 8860 340 {lab=gi5}
N 3560 -380 8870 -380 {lab=gi5}
N 3840 360 8880 360 {lab=ui}
N 3980 -400 8890 -400 {lab=ui}
N 0 380 8900 380 {lab=VSU}
N 4840 400 8910 400 {lab=gq0}
N 4960 -420 8920 -420 {lab=gq0}
N 0 420 8930 420 {lab=GQ}
N 0 -440 8940 -440 {lab=QT}
N 5240 440 8950 440 {lab=dq0}
N 5240 -460 8960 -460 {lab=dq0}
N 5540 460 8970 460 {lab=gq1}
N 5660 -480 8980 -480 {lab=gq1}
N 5940 480 8990 480 {lab=dq1}
N 5940 -500 9000 -500 {lab=dq1}
N 0 -520 9010 -520 {lab=GQ}
N 6220 500 9020 500 {lab=gq3}
N 6360 -540 9030 -540 {lab=gq3}
N 6500 520 9040 520 {lab=gq4}
N 6640 -560 9050 -560 {lab=gq4}
N 6780 540 9060 540 {lab=gq5}
N 6920 -580 9070 -580 {lab=gq5}
N 7200 560 9080 560 {lab=uq}
N 7340 -600 9090 -600 {lab=uq}
N 0 -620 9100 -620 {lab=VS}
N 0 -640 9110 -640 {lab=VSU}
N 8620 -160 8620 120 {}
N 200 120 8620 120 {lab=N1}
N 8650 -180 8650 140 {}
N 620 140 8650 140 {lab=CPL}
N 8680 -220 8680 160 {}
N 1040 160 8680 160 {lab=ISO}
N 8730 -240 8730 200 {}
N 1480 200 8730 200 {lab=gi0}
N 8760 -260 8760 240 {}
N 1880 240 8760 240 {lab=di0}
N 8780 -280 8780 260 {}
N 2180 260 8780 260 {lab=gi1}
N 8800 -300 8800 280 {}
N 2580 280 8800 280 {lab=di1}
N 8810 -320 8810 220 {}
N 2300 220 8810 220 {lab=GI}
N 8830 -340 8830 300 {}
N 2860 300 8830 300 {lab=gi3}
N 8850 -360 8850 320 {}
N 3140 320 8850 320 {lab=gi4}
N 8870 -380 8870 340 {}
N 3420 340 8870 340 {lab=gi5}
N 8890 -400 8890 360 {}
N 3840 360 8890 360 {lab=ui}
N 8920 -420 8920 400 {}
N 4840 400 8920 400 {lab=gq0}
N 8960 -460 8960 440 {}
N 5240 440 8960 440 {lab=dq0}
N 8980 -480 8980 460 {}
N 5540 460 8980 460 {lab=gq1}
N 9000 -500 9000 480 {}
N 5940 480 9000 480 {lab=dq1}
N 9010 -520 9010 420 {}
N 5660 420 9010 420 {lab=GQ}
N 9030 -540 9030 500 {}
N 6220 500 9030 500 {lab=gq3}
N 9050 -560 9050 520 {}
N 6500 520 9050 520 {lab=gq4}
N 9070 -580 9070 540 {}
N 6780 540 9070 540 {lab=gq5}
N 9090 -600 9090 560 {}
N 7200 560 9090 560 {lab=uq}
N 9100 -620 9100 180 {}
N 6200 180 9100 180 {lab=VS}
N 9110 -640 9110 380 {}
N 7920 380 9110 380 {lab=VSU}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cblk model=cap_cmim w=52.0e-6 l=52.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 0 0 0 {name=Cg1 model=cap_cmim w=3.50e-6 l=3.50e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=Cm1 model=cap_cmim w=10.33e-6 l=10.33e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=Cg3 model=cap_cmim w=10.23e-6 l=10.23e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=Cm2 model=cap_cmim w=4.55e-6 l=4.55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1180 0 0 0 {name=Riso w=7.25e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MPI0 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RlI0 w=0.5e-6 l=59.731e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 0 0 0 {name=RsI0 w=6e-6 l=2.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 0 {name=MI0 l=0.13u w=27.5u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MPI1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2300 0 0 0 {name=RlI1 w=0.5e-6 l=41.269e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2580 0 0 0 {name=RsI1 w=8e-6 l=1.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 0 0 0 {name=MI1 l=0.13u w=40.0u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2860 0 0 0 {name=RbI0 w=0.5e-6 l=3.696e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3140 0 0 0 {name=RbI1 w=0.5e-6 l=6.075e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3420 0 0 0 {name=RbI2 w=0.5e-6 l=6.075e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3700 0 0 0 {name=RbI3 w=0.5e-6 l=60.000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3840 0 0 0 {name=CcI model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3980 0 0 0 {name=RuI w=0.5e-6 l=38.192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 0 0 0 {name=MI2 l=0.13u w=20.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 0 0 0 {name=MI3 l=0.13u w=40.0u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MI4 l=0.13u w=60.0u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 0 0 0 {name=MI5 l=0.13u w=225.0u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4820 0 0 0 {name=MPQ0 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4960 0 0 0 {name=RlQ0 w=0.5e-6 l=59.731e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 5240 0 0 0 {name=RsQ0 w=6e-6 l=2.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5380 0 0 0 {name=MQ0 l=0.13u w=27.5u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 0 0 0 {name=MPQ1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5660 0 0 0 {name=RlQ1 w=0.5e-6 l=41.269e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 5940 0 0 0 {name=RsQ1 w=8e-6 l=1.885e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 6080 0 0 0 {name=MQ1 l=0.13u w=40.0u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6220 0 0 0 {name=RbQ0 w=0.5e-6 l=3.696e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6500 0 0 0 {name=RbQ1 w=0.5e-6 l=6.075e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6780 0 0 0 {name=RbQ2 w=0.5e-6 l=6.075e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7060 0 0 0 {name=RbQ3 w=0.5e-6 l=60.000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 7200 0 0 0 {name=CcQ model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7340 0 0 0 {name=RuQ w=0.5e-6 l=38.192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 7480 0 0 0 {name=MQ2 l=0.13u w=20.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7620 0 0 0 {name=MQ3 l=0.13u w=40.0u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7760 0 0 0 {name=MQ4 l=0.13u w=60.0u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7900 0 0 0 {name=MQ5 l=0.13u w=330.0u ng=132 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8180 0 0 0 {name=CvI model=cap_cmim w=115.42e-6 l=115.42e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8320 0 0 0 {name=CvQ model=cap_cmim w=115.42e-6 l=115.42e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8460 0 0 0 {name=CvU model=cap_cmim w=115.42e-6 l=115.42e-6 m=1 spiceprefix=X}
C {devices/iopin.sym} 0 -140 0 0 {name=p0 lab=REFL}
C {devices/ipin.sym} 0 -320 0 0 {name=p1 lab=GI}
C {devices/ipin.sym} 0 -520 0 0 {name=p2 lab=GQ}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=N1}
C {devices/iopin.sym} 0 -200 0 0 {name=p4 lab=THRU}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=CPL}
C {devices/iopin.sym} 0 -220 0 0 {name=p6 lab=ISO}
C {devices/iopin.sym} 0 -440 0 0 {name=p7 lab=QT}
C {devices/iopin.sym} 0 -620 0 0 {name=p8 lab=VS}
C {devices/iopin.sym} 0 -640 0 0 {name=p9 lab=VSU}
C {devices/ipin.sym} 0 -120 0 0 {name=p10 lab=VBP}
C {devices/iopin.sym} 0 -100 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} 0 100 0 0 {name=p12 lab=VSS}
T {DC block, 4 pF} 175 45 0 0 0.13 0.13 {}
T {port 1 shunt, less Cblk plate} 315 45 0 0 0.13 0.13 {}
T {coupling 1 to 3, tuned as drawn} 595 45 0 0 0.13 0.13 {}
T {port 3 shunt, tuned as drawn} 735 45 0 0 0.13 0.13 {}
T {coupling 2 to 4, tuned as drawn} 1015 45 0 0 0.13 0.13 {}
T {isolated port, 27.5 ohm: reach} 1155 45 0 0 0.13 0.13 {}
T {10 uA at 1.2 V} 1435 45 0 0 0.13 0.13 {}
T {31.2k, offset 0.31 V} 1575 45 0 0 0.13 0.13 {}
T {120 ohm, source side} 1855 45 0 0 0.13 0.13 {}
T {11 fingers, off at code 0} 1995 45 0 0 0.13 0.13 {}
T {10 uA at 1.2 V} 2135 45 0 0 0.13 0.13 {}
T {21.6k, offset 0.22 V} 2275 45 0 0 0.13 0.13 {}
T {70 ohm, source side} 2555 45 0 0 0.13 0.13 {}
T {16 fingers, off at code 0} 2695 45 0 0 0.13 0.13 {}
T {tap at 0.95 of the DAC} 2835 45 0 0 0.13 0.13 {}
T {tap at 0.87 of the DAC} 3115 45 0 0 0.13 0.13 {}
T {tap at 0.78 of the DAC} 3395 45 0 0 0.13 0.13 {}
T {string foot} 3675 45 0 0 0.13 0.13 {}
T {5.4 pF: 1.2 ohm at code 127} 3815 45 0 0 0.13 0.13 {}
T {20k, DC return} 3955 45 0 0 0.13 0.13 {}
T {8 fingers, off at code 64} 4095 45 0 0 0.13 0.13 {}
T {16 fingers, off at code 64} 4235 45 0 0 0.13 0.13 {}
T {24 fingers, off at code 64} 4375 45 0 0 0.13 0.13 {}
T {90 fingers: g of 6 at 127} 4515 45 0 0 0.13 0.13 {}
T {10 uA at 1.2 V} 4795 45 0 0 0.13 0.13 {}
T {31.2k, offset 0.31 V} 4935 45 0 0 0.13 0.13 {}
T {120 ohm, source side} 5215 45 0 0 0.13 0.13 {}
T {11 fingers, off at code 0} 5355 45 0 0 0.13 0.13 {}
T {10 uA at 1.2 V} 5495 45 0 0 0.13 0.13 {}
T {21.6k, offset 0.22 V} 5635 45 0 0 0.13 0.13 {}
T {70 ohm, source side} 5915 45 0 0 0.13 0.13 {}
T {16 fingers, off at code 0} 6055 45 0 0 0.13 0.13 {}
T {tap at 0.95 of the DAC} 6195 45 0 0 0.13 0.13 {}
T {tap at 0.87 of the DAC} 6475 45 0 0 0.13 0.13 {}
T {tap at 0.78 of the DAC} 6755 45 0 0 0.13 0.13 {}
T {string foot} 7035 45 0 0 0.13 0.13 {}
T {5.4 pF: 1.2 ohm at code 127} 7175 45 0 0 0.13 0.13 {}
T {20k, DC return} 7315 45 0 0 0.13 0.13 {}
T {8 fingers, off at code 64} 7455 45 0 0 0.13 0.13 {}
T {16 fingers, off at code 64} 7595 45 0 0 0.13 0.13 {}
T {24 fingers, off at code 64} 7735 45 0 0 0.13 0.13 {}
T {132 fingers: g of 6 behind line} 7875 45 0 0 0.13 0.13 {}
T {VS decoupling, 20 pF} 8155 45 0 0 0.13 0.13 {}
T {VS decoupling, 20 pF} 8295 45 0 0 0.13 0.13 {}
T {VSU decoupling, 20 pF} 8435 45 0 0 0.13 0.13 {}
T {reflector} 0 -740 0 0 0.4 0.4 {}
T {The hybrid's coupled windings, the 45 degree line and the tuning inductors are outside the cell, on N1, THRU, CPL, ISO and QT.} 0 620 0 0 0.15 0.15 {}
T {Ballasted segments sit at VS and turn on over the lower codes. Their rppd ballast sits between source and VS, so at code 0 the port sees their drains without the resistor, and at the centre code it still takes most of the swing.} 0 645 0 0 0.15 0.15 {}
T {Coupled segments sit at VSU behind Cc and stay off up to code 64, which keeps near-threshold channels away from the judged codes.} 0 670 0 0 0.15 0.15 {}
