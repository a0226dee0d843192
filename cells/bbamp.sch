v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbamp} 0 -60 0 0 0.4 0.4 {}
C {devices/iopin.sym} 100 400 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 100 460 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 1400 400 0 1 {name=p3 lab=OUTP}
C {devices/iopin.sym} 1400 500 0 1 {name=p4 lab=OUTN}
C {devices/iopin.sym} 100 600 0 0 {name=p5 lab=IB}
C {devices/iopin.sym} 100 20 0 0 {name=p6 lab=VCC}
C {devices/iopin.sym} 100 60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 660 0 0 {name=M0 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror input, takes the bias cell's 50 uA, thick oxide like the sinks} 120 720 0 0 0.15 0.15 {}
N 100 600 240 600 {}
N 240 600 280 600 {}
N 240 600 240 660 {}
N 280 600 280 630 {}
C {devices/lab_pin.sym} 280 690 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 280 660 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, 40 um2 a side for 0.9 mV of offset} 330 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair} 760 440 0 0 0.15 0.15 {}
N 100 400 460 400 {}
N 100 460 600 460 {}
N 600 460 600 400 {}
N 600 400 700 400 {}
C {devices/lab_pin.sym} 500 400 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 520 0 0 {name=RS1 w=4e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration, sets the gain} 330 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 520 0 0 {name=RS2 w=4e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration} 770 540 0 0 0.15 0.15 {}
N 500 430 500 490 {}
N 740 430 740 490 {}
N 500 550 500 580 {}
N 500 580 620 580 {}
N 620 580 740 580 {}
N 740 580 740 550 {}
N 620 580 620 630 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 660 0 0 {name=M5 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, eight times the mirror} 640 720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 660 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} 620 690 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 620 660 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 250 0 0 {name=RL1 w=4e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load, 120 um2 for matching} 330 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 250 0 0 {name=RL2 w=4e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load} 770 230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 220 0 0 {name=l8 lab=VCC}
C {devices/lab_pin.sym} 740 220 0 0 {name=l9 lab=VCC}
N 500 280 500 340 {}
N 500 340 500 370 {}
N 740 280 740 320 {}
N 740 320 740 370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower into 0.5 pF and the comparator} 940 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M4 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower} 1140 150 0 0 0.15 0.15 {}
N 740 320 860 320 {}
N 860 320 860 200 {}
N 860 200 880 200 {}
N 500 340 1060 340 {}
N 1060 340 1060 200 {}
N 1060 200 1080 200 {}
C {devices/lab_pin.sym} 920 170 0 0 {name=l10 lab=VCC}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l11 lab=VCC}
C {devices/lab_pin.sym} 920 200 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 560 0 0 {name=M6 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink, four times the mirror, thick oxide for the whole VCC before the bias starts} 940 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 560 0 0 {name=M7 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink} 1140 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 560 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l15 lab=IB}
C {devices/lab_pin.sym} 920 590 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1120 590 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 920 560 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1120 560 0 1 {name=l19 lab=VSS}
N 920 230 920 400 {}
N 920 400 920 530 {}
N 1120 230 1120 500 {}
N 1120 500 1120 530 {}
N 920 400 1340 400 {}
N 1340 400 1400 400 {}
N 1120 500 1380 500 {}
N 1380 500 1400 500 {}
C {devices/capa.sym} 1340 430 0 0 {name=Cw1 value=6f m=1}
C {devices/lab_pin.sym} 1340 460 0 0 {name=l20 lab=VSS}
T {wire load} 1350 440 0 0 0.15 0.15 {}
C {devices/capa.sym} 1380 530 0 0 {name=Cw2 value=6f m=1}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l21 lab=VSS}
T {wire load} 1390 540 0 0 0.15 0.15 {}
