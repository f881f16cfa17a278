v {xschem version=3.4.7 file_version=1.2
* load_mirror, written by 'hodemir schematic --kit sky130' from the sizing result
}
G {}
K {}
V {}
S {}
E {}
T {load_mirror} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=c}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=casc}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=0.5 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=na}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
N 320 0 400 0 {lab=vss}
C {devices/lab_pin.sym} 400 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=MN4 L=0.5 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l5 lab=nc}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 560 30 0 1 {name=l7 lab=vss}
N 560 0 640 0 {lab=vss}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN1C L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 lab=casc}
C {devices/lab_pin.sym} 800 30 0 1 {name=l11 lab=na}
N 800 0 880 0 {lab=vss}
C {devices/lab_pin.sym} 880 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MN4C L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=c}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 lab=casc}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l15 lab=nc}
N 1040 0 1120 0 {lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 L=0.5 W=155 nf=31 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l19 lab=b}
N 1280 0 1360 0 {lab=vss}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN3 L=0.5 W=150 nf=30 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=b}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
N 1520 0 1600 0 {lab=vss}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=DN1 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 320 230 0 1 {name=l27 lab=vss}
N 320 200 400 200 {lab=vss}
C {devices/lab_pin.sym} 400 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=DN2 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 560 230 0 1 {name=l31 lab=vss}
N 560 200 640 200 {lab=vss}
C {devices/lab_pin.sym} 640 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C1_1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 300 430 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 400 0 0 {name=C1_2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l35 lab=a}
C {devices/lab_pin.sym} 540 430 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 400 0 0 {name=C1_3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 370 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 780 430 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 400 0 0 {name=C1_4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l39 lab=a}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 400 0 0 {name=C1_5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l41 lab=a}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C1_6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l43 lab=a}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C2_1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l45 lab=b}
C {devices/lab_pin.sym} 300 630 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 600 0 0 {name=C2_2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l47 lab=b}
C {devices/lab_pin.sym} 540 630 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 600 0 0 {name=C2_3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 0 {name=l49 lab=b}
C {devices/lab_pin.sym} 780 630 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 600 0 0 {name=C2_4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l51 lab=b}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l52 lab=vss}
